`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;                           // unknown until the supply is up
  logic        start = 1'b0;
  logic        cmp;                             // unknown until the latch first evaluates
  logic [9:0]  win_start = 10'd500;
  logic [10:0] win_len = 11'd8;
  logic [29:0] response;

  lc_logic logic_top (
      .stimulus ({clk, rst_n, start, cmp, win_start, win_len}),
      .response (response)
  );

  logic       rs, ss, rr, sr, azp, azn, azo, tx, conv, valid;
  logic [9:0] code, cnt;

  assign {rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, code, cnt} = response;

  // PHASE CLOCKS
  int tx_rise   = logic_top.digital.TX_RISE;
  int conv_rise = logic_top.digital.CONV_RISE;
  int inside_tx;                                // clock of the reset in the sampling phase
  int inside_conv;                              // clock of the reset in the conversion

  // COUNTS
  int unknowns = 0;
  int failures = 0;

  // Every output that holds an x or z bit at a checkpoint counts once, and so does every
  // output whose value is not its reset value.
  task automatic check_reset(input string point);
    string names [12] = '{"rs", "ss", "rr", "sr", "azp", "azn", "azo", "tx", "conv", "valid",
                          "code", "cnt"};
    logic [9:0] values [12];
    logic [9:0] expected [12] = '{1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0};
    int widths [12] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 10, 10};
    logic [9:0] value;

    values = '{rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, code, cnt};
    for (int i = 0; i < 12; i++) begin
      value = widths[i] == 1 ? {9'd0, values[i][0]} : values[i];
      if ($isunknown(value)) begin
        unknowns++;
        if (widths[i] == 1) $display("UNKNOWN %s: %s = %b", point, names[i], values[i][0]);
        else $display("UNKNOWN %s: %s = %b", point, names[i], values[i]);
      end else if (value !== expected[i]) begin
        failures++;
        $display("FAIL %s: %s = %0d, expected %0d", point, names[i], value, expected[i]);
      end
    end
  endtask

  always #5 clk = ~clk;

  initial begin
    inside_tx   = tx_rise + 2;
    inside_conv = conv_rise + 5;

    // POWER-UP
    // rst_n falls before the first clock edge, so the reset must act without a clock.
    #1 rst_n = 1'b0;
    #2 check_reset("power-up before a clock edge");

    repeat (4) @(posedge clk);
    #3 check_reset("reset with the clock running");

    // RELEASE
    // cmp is still unknown, and the register must not take it in while idle.
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #3 check_reset("idle after release");

    // RESET INSIDE THE SAMPLING PHASE
    // start is seen at the next edge, which is clock 0. Two clocks after tx rises, tx is
    // high and azo, azn and rs are open. rst_n falls 3 ns after the edge and is checked
    // 1 ns later.
    cmp = 1'b0;
    start = 1'b1;
    @(posedge clk);
    #3 start = 1'b0;
    repeat (inside_tx) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check_reset($sformatf("reset at clock %0d", inside_tx));

    // RESET INSIDE THE CONVERSION
    // After a clean restart cmp rises one clock after conv, so the register holds that
    // clock's count (522) when the reset comes four clocks later with conv, rr and sr high.
    @(posedge clk);
    #3 rst_n = 1'b1;
    start = 1'b1;
    @(posedge clk);
    #3 start = 1'b0;
    repeat (conv_rise + 1) @(posedge clk);
    #2 cmp = 1'b1;
    repeat (inside_conv - conv_rise - 1) @(posedge clk);
    #3 if (!(conv === 1'b1 && rr === 1'b1 && sr === 1'b1 && valid === 1'b1 && code === 10'd522)) begin
      failures++;
      $display("FAIL restart after reset: conv %b rr %b sr %b valid %b code %0d at clock %0d, expected 1 1 1 1 522",
               conv, rr, sr, valid, code, inside_conv);
    end
    rst_n = 1'b0;
    #1 check_reset($sformatf("reset at clock %0d", inside_conv));

    repeat (3) @(posedge clk);
    #3 check_reset($sformatf("reset held after clock %0d", inside_conv));

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
