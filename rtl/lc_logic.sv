// Sequencer and column register behind packed input and output vectors for d_cosim.

`timescale 1ns / 1ps

// The ports of a cosimulated top are reordered by vlnggen, and its shim sets and reads bits
// with a 32-bit shift, so every signal travels in a packed vector of at most 31 bits. The
// first net of a d_cosim port list is the most significant bit of the first vector in the
// shim's order (mode, then stimulus), so the bench lists the nets in the order of the
// concatenations below.
//
//   stimulus[24]     clk          response[30]     rs
//   stimulus[23]     rst_n        response[29]     ss
//   stimulus[22]     start        response[28]     rr
//   stimulus[21]     cmp          response[27]     sr
//   stimulus[20:11]  win_start    response[26]     azp
//   stimulus[10:0]   win_len      response[25]     azn
//   mode[12]         daz          response[24]     azo
//   mode[11:6]       ref_first    response[23]     tx
//   mode[5:0]        ref_len      response[22]     conv
//                                 response[21]     valid
//                                 response[20]     flag
//                                 response[19:10]  code
//                                 response[9:0]    cnt

module lc_logic (
    input  logic [24:0] stimulus,
    input  logic [12:0] mode,
    output logic [30:0] response
);

  logic        clk, rst_n, start, cmp, daz;
  logic [9:0]  win_start;
  logic [10:0] win_len;
  logic [5:0]  ref_first, ref_len;
  logic        rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, flag;
  logic [9:0]  cnt, code;

  assign {clk, rst_n, start, cmp, win_start, win_len} = stimulus;
  assign {daz, ref_first, ref_len} = mode;
  assign response = {rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, flag, code, cnt};

  lc_digital digital (.*);

endmodule
