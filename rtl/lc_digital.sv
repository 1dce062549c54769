// Sequencer and column register of one column with plain ports.

module lc_digital #(
    parameter logic [11:0] AZO_OPEN   = 12'd16,
    parameter logic [11:0] AZN_OPEN   = 12'd17,
    parameter logic [11:0] RS_OPEN    = 12'd18,
    parameter logic [11:0] TX_RISE    = 12'd19,
    parameter logic [11:0] TX_FALL    = 12'd23,
    parameter logic [11:0] AZP_OPEN   = 12'd39,
    parameter logic [11:0] SS_OPEN    = 12'd40,
    parameter logic [11:0] RAMP_CLOSE = 12'd41,
    parameter logic [11:0] CONV_RISE  = 12'd55,
    parameter logic [11:0] TAIL       = 12'd4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp,
    input  logic [9:0]  win_start,
    input  logic [10:0] win_len,
    input  logic        daz,
    input  logic [5:0]  ref_first,
    input  logic [5:0]  ref_len,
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
    output logic        flag,
    output logic [9:0]  code,
    output logic [9:0]  cnt
);

  logic daz_on, ref_on, held;

  lc_seq #(
      .AZO_OPEN   (AZO_OPEN),
      .AZN_OPEN   (AZN_OPEN),
      .RS_OPEN    (RS_OPEN),
      .TX_RISE    (TX_RISE),
      .TX_FALL    (TX_FALL),
      .AZP_OPEN   (AZP_OPEN),
      .SS_OPEN    (SS_OPEN),
      .RAMP_CLOSE (RAMP_CLOSE),
      .CONV_RISE  (CONV_RISE),
      .TAIL       (TAIL)
  ) sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .win_start (win_start),
      .win_len   (win_len),
      .daz       (daz),
      .ref_first (ref_first),
      .ref_len   (ref_len),
      .rs        (rs),
      .ss        (ss),
      .rr        (rr),
      .sr        (sr),
      .azp       (azp),
      .azn       (azn),
      .azo       (azo),
      .tx        (tx),
      .conv      (conv),
      .cnt       (cnt),
      .daz_on    (daz_on),
      .ref_on    (ref_on),
      .held      (held)
  );

  lc_reg column_register (
      .clk    (clk),
      .rst_n  (rst_n),
      .conv   (conv),
      .cmp    (cmp),
      .cnt    (cnt),
      .daz_on (daz_on),
      .ref_on (ref_on),
      .held   (held),
      .code   (code),
      .valid  (valid),
      .flag   (flag)
  );

endmodule
