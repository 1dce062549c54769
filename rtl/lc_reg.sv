// Column register that keeps the count of the first decision inside the compare phase.

module lc_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       conv,
    input  logic       cmp,
    input  logic [9:0] cnt,
    output logic [9:0] code,
    output logic       valid
);

  logic conv_seen;                              // conv at the previous edge
  logic armed;                                  // cmp low at the previous edge

  // cmp settles half a clock before this edge, after the latch's falling-edge evaluation,
  // so the cnt stored is the one that the decision was made against. A decision is only
  // taken where cmp was seen low at the edge before, so that a cmp left high from before
  // the compare phase never becomes a code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      conv_seen <= 1'b0;
      armed     <= 1'b0;
      code      <= 10'd0;
      valid     <= 1'b0;
    end else begin
      conv_seen <= conv;
      armed     <= !cmp;

      if (conv && !conv_seen) begin
        code  <= cmp && armed ? cnt : 10'd0;
        valid <= cmp && armed;
      end else if (conv && cmp && armed && !valid) begin
        code  <= cnt;
        valid <= 1'b1;
      end else if (!conv && conv_seen && !valid) begin
        code  <= 10'd0;
        valid <= 1'b1;
      end
    end
  end

endmodule
