// Conversion sequencer and down counter of one liftcolumn column.

module lc_seq #(
    // PHASE CLOCKS
    // Clocks after the start edge at which each phase begins.
    parameter logic [11:0] AZO_OPEN   = 12'd16,
    parameter logic [11:0] AZN_OPEN   = 12'd17,
    parameter logic [11:0] RS_OPEN    = 12'd18,
    parameter logic [11:0] TX_RISE    = 12'd19,
    parameter logic [11:0] TX_FALL    = 12'd23,
    parameter logic [11:0] AZP_OPEN   = 12'd39,
    parameter logic [11:0] SS_OPEN    = 12'd40,
    parameter logic [11:0] RAMP_CLOSE = 12'd41,
    parameter logic [11:0] CONV_RISE  = 12'd55,   // compare phase, latch out of precharge
    parameter logic [11:0] TAIL       = 12'd4     // clocks of held count after the window
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  win_start,
    input  logic [10:0] win_len,
    input  logic        daz,                      // digital auto-zero
    input  logic [5:0]  ref_first,                // first count of the reference window
    input  logic [5:0]  ref_len,                  // reference window, counts
    output logic        rs,
    output logic        ss,
    output logic        rr,
    output logic        sr,
    output logic        azp,
    output logic        azn,
    output logic        azo,
    output logic        tx,
    output logic        conv,
    output logic [9:0]  cnt,
    output logic        daz_on,                   // mode latched at the start edge
    output logic        ref_on,                   // reference conversion, up to its return
    output logic        held                      // count held after the window
);

  // REFERENCE CONVERSION CLOCKS
  // Counted from the clock on which azn opens. The ramps reach both bottom plates two clocks
  // later and get the base mode's compare phase before the first count.
  localparam logic [7:0] REF_FLOAT = 8'd1;
  localparam logic [7:0] REF_RAMP  = 8'd2;
  localparam logic [7:0] REF_CONV  = REF_RAMP + 8'(CONV_RISE - RAMP_CLOSE);

  // PHASE ORDER
  // The release runs to conv_fall + 2, which must fit the 12-bit step with the longest
  // window of 2047 counts, and the reference conversion must fit its 8-bit step.
  if (!(AZO_OPEN > 0 && AZO_OPEN < AZN_OPEN && AZN_OPEN < RS_OPEN && RS_OPEN < TX_RISE &&
        TX_RISE < TX_FALL && TX_FALL <= AZP_OPEN && AZP_OPEN < SS_OPEN &&
        SS_OPEN < RAMP_CLOSE && RAMP_CLOSE < CONV_RISE &&
        int'(CONV_RISE) + 2047 + int'(TAIL) + 2 < 4096 &&
        int'(CONV_RISE) - int'(RAMP_CLOSE) + 2 + 63 + int'(TAIL) + 3 < 256)) begin : order_check
    $error("lc_seq: phase clocks out of order or past the step counters");
  end

  // AUTO-ZERO SWITCHES
  // Every flop here resets to 0, so the auto-zero switches are held by flags that record
  // an opening. A two-state simulator that powers up with rst_n already low sees no reset
  // edge, and its all-zero start must still be the auto-zero state.
  logic        rs_open, ss_open, azp_open, azn_open, azo_open;

  logic        busy;
  logic [11:0] step;                            // clocks since the start edge
  logic [11:0] next_step;
  logic [9:0]  first_count;
  logic [11:0] count_end;                       // first clock that holds the count
  logic [11:0] conv_fall;

  // The main step stands still through the reference conversion, so every phase of the
  // base mode from rs's opening on follows it unchanged.
  logic [7:0]  ref_step;                        // clocks since azn opened
  logic [7:0]  next_ref;
  logic [7:0]  ref_end;                         // first clock that holds the count
  logic [7:0]  ref_fall;

  // WINDOW
  // Latched at the start edge so that a change of the inputs cannot cut a conversion short.
  logic [9:0]  start_latched;
  logic [10:0] length_latched;
  logic [5:0]  ref_first_latched;
  logic [5:0]  ref_len_latched;

  assign rs  = ~rs_open;
  assign ss  = ~ss_open;
  assign azp = ~azp_open;
  assign azn = ~azn_open;
  assign azo = ~azo_open;

  assign next_step   = step + 12'd1;
  assign first_count = 10'd1023 - start_latched;
  assign count_end   = CONV_RISE + {1'b0, length_latched};
  assign conv_fall   = count_end + TAIL;

  assign next_ref = ref_step + 8'd1;
  assign ref_end  = REF_CONV + {2'b0, ref_len_latched};
  assign ref_fall = ref_end + TAIL[7:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy              <= 1'b0;
      step              <= 12'd0;
      ref_step          <= 8'd0;
      start_latched     <= 10'd0;
      length_latched    <= 11'd0;
      ref_first_latched <= 6'd0;
      ref_len_latched   <= 6'd0;
      cnt               <= 10'd0;
      rs_open           <= 1'b0;
      ss_open           <= 1'b0;
      azp_open          <= 1'b0;
      azn_open          <= 1'b0;
      azo_open          <= 1'b0;
      rr                <= 1'b0;
      sr                <= 1'b0;
      tx                <= 1'b0;
      conv              <= 1'b0;
      daz_on            <= 1'b0;
      ref_on            <= 1'b0;
      held              <= 1'b0;
    end else if (!busy) begin
      // The count shows the first window's first step from the start, so a ramp
      // generator driven by it sits at its start level when the ramps reach the plates.
      if (start) begin
        busy              <= 1'b1;
        step              <= 12'd0;
        start_latched     <= win_start;
        length_latched    <= win_len;
        ref_first_latched <= ref_first;
        ref_len_latched   <= ref_len;
        daz_on            <= daz;
        cnt               <= daz ? {4'd0, ref_first} : 10'd1023 - win_start;
      end
    end else if (ref_on) begin
      ref_step <= next_ref;

      // REFERENCE CONVERSION
      // Both top plates are open on the reset level. The bottom plates float for a clock
      // and then take the ramps, and the column converts its own zero.
      if (next_ref == REF_FLOAT) begin
        rs_open <= 1'b1;
        ss_open <= 1'b1;
      end
      if (next_ref == REF_RAMP) begin
        rr <= 1'b1;
        sr <= 1'b1;
      end
      if (next_ref == REF_CONV) begin
        conv <= 1'b1;
        cnt  <= {4'd0, ref_first_latched};
      end else if (conv && next_ref < ref_end && cnt != 10'd0) begin
        cnt <= cnt - 10'd1;
      end
      if (next_ref == ref_end)  held <= 1'b1;
      if (next_ref == ref_fall) conv <= 1'b0;

      // RETURN
      // Both bottom plates go back to col while it still holds the reset level, which
      // gives the top plates back their auto-zero charge, and azp closes again until the
      // pixel has transferred.
      if (next_ref == ref_fall + 8'd1) begin
        rr <= 1'b0;
        sr <= 1'b0;
      end
      if (next_ref == ref_fall + 8'd2) begin
        rs_open <= 1'b0;
        ss_open <= 1'b0;
        held    <= 1'b0;
        cnt     <= first_count;
      end
      if (next_ref == ref_fall + 8'd3) begin
        azp_open <= 1'b0;
        ref_on   <= 1'b0;
      end
    end else begin
      step <= next_step;

      // AUTO-ZERO AND SAMPLING
      if (next_step == AZO_OPEN)   azo_open <= 1'b1;
      if (next_step == AZN_OPEN) begin
        azn_open <= 1'b1;
        if (daz_on) begin
          azp_open <= 1'b1;
          ref_on   <= 1'b1;
          ref_step <= 8'd0;
        end
      end
      if (next_step == RS_OPEN)    rs_open  <= 1'b1;
      if (next_step == TX_RISE)    tx       <= 1'b1;
      if (next_step == TX_FALL)    tx       <= 1'b0;
      if (next_step == AZP_OPEN)   azp_open <= 1'b1;
      if (next_step == SS_OPEN)    ss_open  <= 1'b1;
      if (next_step == RAMP_CLOSE) begin
        rr <= 1'b1;
        sr <= 1'b1;
      end

      // CONVERSION
      if (next_step == CONV_RISE) begin
        conv <= 1'b1;
        cnt  <= first_count;
      end else if (conv && next_step < count_end && cnt != 10'd0) begin
        cnt <= cnt - 10'd1;
      end
      if (next_step == count_end) held <= 1'b1;
      if (next_step == conv_fall) conv <= 1'b0;

      // RELEASE
      // The ramp switches open one clock before the auto-zero switches close again.
      if (next_step == conv_fall + 12'd1) begin
        rr <= 1'b0;
        sr <= 1'b0;
      end
      if (next_step == conv_fall + 12'd2) begin
        busy     <= 1'b0;
        rs_open  <= 1'b0;
        ss_open  <= 1'b0;
        azp_open <= 1'b0;
        azn_open <= 1'b0;
        azo_open <= 1'b0;
        held     <= 1'b0;
      end
    end
  end

endmodule
