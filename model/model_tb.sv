// Converts each line of a stimulus file on the model: level, window, mode and reference window.

`timescale 1ns / 1ps

module model_tb;

  parameter real G            = 14.0;
  parameter real TAU1_NS      = 18.0;
  parameter real SHIFT_MV     = 0.0;
  parameter real REF_SHIFT_MV = 0.0;
  parameter real A2           = 5.0;
  parameter real TAU2_NS      = 2.0;
  parameter real OFFSET_MV    = 0.0;
  parameter real GAIN         = 1.0;
  parameter int  LAST         = 15;

  localparam real TCLK_NS = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [9:0]  win_start = '0;
  logic [10:0] win_len = 11'd1024;
  logic        daz = 1'b0;
  logic [5:0]  ref_first = '0;
  logic [5:0]  ref_len = '0;
  real         level_lsb = 0.0;
  logic        cmp, rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, flag;
  logic [9:0]  cnt, code;

  lc_column #(
      .G            (G),
      .TAU1_NS      (TAU1_NS),
      .SHIFT_MV     (SHIFT_MV),
      .REF_SHIFT_MV (REF_SHIFT_MV),
      .A2           (A2),
      .TAU2_NS      (TAU2_NS),
      .OFFSET_MV    (OFFSET_MV),
      .GAIN         (GAIN),
      .LAST         (LAST)
  ) column (.*);

  always #(TCLK_NS / 2.0) clk = ~clk;

  // CONVERSIONS
  // Inputs change on falling edges, as the ngspice testbenches change them between rising
  // edges. Each conversion is read 2 falling edges after its last conv falls, which in
  // digital auto-zero is the second one.
  string  path;
  integer file, fields, index;
  real    level;
  integer first, length, mode, reference_first, reference_len;

  initial begin
    if (!$value$plusargs("stimuli=%s", path)) begin
      $display("error: no +stimuli=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot read %s", path);
      $finish;
    end
    $display("parameters G=%g TAU1_NS=%g SHIFT_MV=%g REF_SHIFT_MV=%g A2=%g TAU2_NS=%g OFFSET_MV=%g GAIN=%g LAST=%0d",
             G, TAU1_NS, SHIFT_MV, REF_SHIFT_MV, A2, TAU2_NS, OFFSET_MV, GAIN, LAST);

    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    index = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, " %f %d %d %d %d %d ", level, first, length, mode,
                       reference_first, reference_len);
      if (fields != 6 || (mode != 0 && mode != 1) || first < 0 || first > 1023 || length < 1 ||
          length > 2047 || reference_first < 0 || reference_first > 63 || reference_len < 0 ||
          reference_len > 63) begin
        $display("error: stimulus line %0d is not a level, a start, a length, a mode, a reference start and a reference length",
                 index + 1);
        $finish;
      end
      index = index + 1;
      level_lsb = level;
      win_start = first[9:0];
      win_len   = length[10:0];
      daz       = mode[0];
      ref_first = reference_first[5:0];
      ref_len   = reference_len[5:0];
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(negedge conv);
      if (daz) @(negedge conv);
      repeat (2) @(negedge clk);
      $display("conversion %0d level %.4f start %0d length %0d daz %0d ref_first %0d ref_len %0d code %0d valid %0d flag %0d",
               index, level, first, length, mode, reference_first, reference_len, code, valid, flag);
      @(posedge azo);
      @(negedge clk);
    end
    $fclose(file);
    $display("done %0d", index);
    $finish;
  end

endmodule
