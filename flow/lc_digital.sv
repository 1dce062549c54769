// Sequencer and column register of one column with plain ports, the top that the flow hardens.

module lc_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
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
    output logic        valid,
    output logic [9:0]  code,
    output logic [9:0]  cnt
);

  lc_seq sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .win_start (win_start),
      .win_len   (win_len),
      .rs        (rs),
      .ss        (ss),
      .rr        (rr),
      .sr        (sr),
      .azp       (azp),
      .azn       (azn),
      .azo       (azo),
      .tx        (tx),
      .conv      (conv),
      .cnt       (cnt)
  );

  lc_reg column_register (
      .clk   (clk),
      .rst_n (rst_n),
      .conv  (conv),
      .cmp   (cmp),
      .cnt   (cnt),
      .code  (code),
      .valid (valid)
  );

endmodule
