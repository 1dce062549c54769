// Sequencer and column register behind one input and one output vector for d_cosim.

`timescale 1ns / 1ps

// The ports of a cosimulated top are reordered by vlnggen, so every signal travels in one
// of two packed vectors. The first net of a d_cosim port list is the most significant
// bit, so the bench lists the nets in the order of the concatenations below.
//
//   stimulus[24]     clk          response[29]     rs
//   stimulus[23]     rst_n        response[28]     ss
//   stimulus[22]     start        response[27]     rr
//   stimulus[21]     cmp          response[26]     sr
//   stimulus[20:11]  win_start    response[25]     azp
//   stimulus[10:0]   win_len      response[24]     azn
//                                 response[23]     azo
//                                 response[22]     tx
//                                 response[21]     conv
//                                 response[20]     valid
//                                 response[19:10]  code
//                                 response[9:0]    cnt

module lc_logic (
    input  logic [24:0] stimulus,
    output logic [29:0] response
);

  logic        clk, rst_n, start, cmp;
  logic [9:0]  win_start;
  logic [10:0] win_len;
  logic        rs, ss, rr, sr, azp, azn, azo, tx, conv, valid;
  logic [9:0]  cnt, code;

  assign {clk, rst_n, start, cmp, win_start, win_len} = stimulus;
  assign response = {rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, code, cnt};

  lc_digital digital (.*);

endmodule
