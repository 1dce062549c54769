// Column register that keeps the count of the first decision inside the compare phase.

module lc_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       conv,
    input  logic       cmp,
    input  logic [9:0] cnt,
    input  logic       daz_on,                  // digital auto-zero
    input  logic       ref_on,                  // reference conversion
    input  logic       held,                    // count held after the window
    output logic [9:0] code,
    output logic       valid,
    output logic       flag                     // reference decision outside its window
);

  // DIGITAL AUTO-ZERO
  // code = signal count - reference count + 16, saturated rather than wrapped, so that a
  // pixel just above its reset level still reads dark and one past the ramp's start still
  // reads white.
  localparam logic signed [11:0] PEDESTAL = 12'sd16;

  logic       conv_seen;                        // conv at the previous edge
  logic       armed;                            // cmp low at the previous edge
  logic [9:0] ref_count;
  logic       ref_decided;
  logic       ref_outside;                      // decision on the first count, in the tail, or none
  logic [9:0] signal_code;

  function automatic logic [9:0] corrected(input logic [9:0] signal, input logic [9:0] zero);
    logic signed [11:0] difference;
    difference = $signed({2'b0, signal}) - $signed({2'b0, zero}) + PEDESTAL;
    if (difference < 0)
      return 10'd0;
    else if (difference > 12'sd1023)
      return 10'd1023;
    else
      return difference[9:0];
  endfunction

  assign signal_code = daz_on ? corrected(cnt, ref_count) : cnt;

  // cmp settles half a clock before this edge, after the latch's falling-edge evaluation,
  // so the cnt stored is the one that the decision was made against. A decision is only
  // taken where cmp was seen low at the edge before, so that a cmp left high from before
  // the compare phase never becomes a code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      conv_seen   <= 1'b0;
      armed       <= 1'b0;
      code        <= 10'd0;
      valid       <= 1'b0;
      flag        <= 1'b0;
      ref_count   <= 10'd0;
      ref_decided <= 1'b0;
      ref_outside <= 1'b0;
    end else begin
      conv_seen <= conv;
      armed     <= !cmp;

      if (ref_on) begin
        // REFERENCE CONVERSION
        // A decision on the window's first count may have come from anywhere before it, and
        // one in the tail from anywhere after it, so both are flagged like a missing one.
        if (conv && !conv_seen) begin
          code        <= 10'd0;
          valid       <= 1'b0;
          flag        <= 1'b0;
          ref_count   <= cnt;
          ref_decided <= cmp && armed;
          ref_outside <= cmp && armed;
        end else if (conv && cmp && armed && !ref_decided) begin
          ref_count   <= cnt;
          ref_decided <= 1'b1;
          ref_outside <= held;
        end else if (!conv && conv_seen && !ref_decided) begin
          ref_count   <= cnt;
          ref_decided <= 1'b1;
          ref_outside <= 1'b1;
        end
      end else begin
        // SIGNAL CONVERSION
        if (conv && !conv_seen) begin
          code  <= cmp && armed ? signal_code : 10'd0;
          valid <= cmp && armed;
          flag  <= daz_on && ref_outside;
        end else if (conv && cmp && armed && !valid) begin
          code  <= signal_code;
          valid <= 1'b1;
        end else if (!conv && conv_seen && !valid) begin
          code  <= 10'd0;
          valid <= 1'b1;
        end
      end
    end
  end

endmodule
