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
    output logic        rs,
    output logic        ss,
    output logic        rr,
    output logic        sr,
    output logic        azp,
    output logic        azn,
    output logic        azo,
    output logic        tx,
    output logic        conv,
    output logic [9:0]  cnt
);

  // PHASE ORDER
  // The release runs to conv_fall + 2, which must fit the 12-bit step with the longest
  // window of 2047 counts.
  if (!(AZO_OPEN > 0 && AZO_OPEN < AZN_OPEN && AZN_OPEN < RS_OPEN && RS_OPEN < TX_RISE &&
        TX_RISE < TX_FALL && TX_FALL <= AZP_OPEN && AZP_OPEN < SS_OPEN &&
        SS_OPEN < RAMP_CLOSE && RAMP_CLOSE < CONV_RISE &&
        int'(CONV_RISE) + 2047 + int'(TAIL) + 2 < 4096)) begin : order_check
    $error("lc_seq: phase clocks out of order or past the step counter");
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

  // WINDOW
  // Latched at the start edge so that a change of the inputs cannot cut a conversion short.
  logic [9:0]  start_latched;
  logic [10:0] length_latched;

  assign rs  = ~rs_open;
  assign ss  = ~ss_open;
  assign azp = ~azp_open;
  assign azn = ~azn_open;
  assign azo = ~azo_open;

  assign next_step   = step + 12'd1;
  assign first_count = 10'd1023 - start_latched;
  assign count_end   = CONV_RISE + {1'b0, length_latched};
  assign conv_fall   = count_end + TAIL;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy           <= 1'b0;
      step           <= 12'd0;
      start_latched  <= 10'd0;
      length_latched <= 11'd0;
      cnt            <= 10'd0;
      rs_open        <= 1'b0;
      ss_open        <= 1'b0;
      azp_open       <= 1'b0;
      azn_open       <= 1'b0;
      azo_open       <= 1'b0;
      rr             <= 1'b0;
      sr             <= 1'b0;
      tx             <= 1'b0;
      conv           <= 1'b0;
    end else if (!busy) begin
      // The count shows the window's first step from the start, so a ramp
      // generator driven by it sits at its start level when sr closes.
      if (start) begin
        busy           <= 1'b1;
        step           <= 12'd0;
        start_latched  <= win_start;
        length_latched <= win_len;
        cnt            <= 10'd1023 - win_start;
      end
    end else begin
      step <= next_step;

      // AUTO-ZERO AND SAMPLING
      if (next_step == AZO_OPEN)   azo_open <= 1'b1;
      if (next_step == AZN_OPEN)   azn_open <= 1'b1;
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
      end
    end
  end

endmodule
