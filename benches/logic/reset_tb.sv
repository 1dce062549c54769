`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;                           // unknown until the supply is up
  logic        start = 1'b0;
  logic        cmp;                             // unknown until the latch first evaluates
  logic [9:0]  win_start = 10'd500;
  logic [10:0] win_len = 11'd8;
  logic        daz = 1'b0;
  logic [5:0]  ref_first = 6'd50;
  logic [5:0]  ref_len = 6'd4;
  logic [30:0] response;

  lc_logic logic_top (
      .stimulus ({clk, rst_n, start, cmp, win_start, win_len}),
      .mode     ({daz, ref_first, ref_len}),
      .response (response)
  );

  logic       rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, flag;
  logic [9:0] code, cnt;

  assign {rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, flag, code, cnt} = response;

  // PHASE CLOCKS
  int azn_open   = logic_top.digital.AZN_OPEN;
  int tx_rise    = logic_top.digital.TX_RISE;
  int ramp_close = logic_top.digital.RAMP_CLOSE;
  int conv_rise  = logic_top.digital.CONV_RISE;
  int inside_tx;                                // clock of the reset in the sampling phase
  int inside_conv;                              // clock of the reset in the conversion
  int inside_ref;                               // clock of the reset in the reference window
  int flagged;                                  // clock of the reset in a flagged conversion

  // COUNTS
  int unknowns = 0;
  int failures = 0;

  // Every output that holds an x or z bit at a checkpoint counts once, and so does every
  // output whose value is not its reset value.
  task automatic check_reset(input string point);
    string names [13] = '{"rs", "ss", "rr", "sr", "azp", "azn", "azo", "tx", "conv", "valid",
                          "flag", "code", "cnt"};
    logic [9:0] values [13];
    logic [9:0] expected [13] = '{1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0};
    int widths [13] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 10, 10};
    logic [9:0] value;

    values = '{rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, flag, code, cnt};
    for (int i = 0; i < 13; i++) begin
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
    inside_ref  = azn_open + 2 + conv_rise - ramp_close + 2;
    flagged     = conv_rise + 23 + ref_len + 2;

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

    // RESET INSIDE THE REFERENCE CONVERSION
    // In digital auto-zero the reference window from count 50 runs two clocks when the
    // reset comes, with azp, rs and ss open and the ramps on the bottom plates.
    @(posedge clk);
    #3 rst_n = 1'b1;
    daz = 1'b1;
    cmp = 1'b0;
    start = 1'b1;
    @(posedge clk);
    #3 start = 1'b0;
    repeat (inside_ref) @(posedge clk);
    #3 if (!(conv === 1'b1 && azp === 1'b0 && rs === 1'b0 && ss === 1'b0 && rr === 1'b1 &&
             sr === 1'b1 && cnt === 10'd48 && valid === 1'b0)) begin
      failures++;
      $display("FAIL reference conversion: conv %b azp %b rs %b ss %b rr %b sr %b cnt %0d valid %b at clock %0d, expected 1 0 0 0 1 1 48 0",
               conv, azp, rs, ss, rr, sr, cnt, valid, inside_ref);
    end
    rst_n = 1'b0;
    #1 check_reset($sformatf("reset at clock %0d in digital auto-zero", inside_ref));

    // RESET WITH THE FLAG RAISED
    // cmp stays low through the reference window, so the signal conversion starts flagged.
    @(posedge clk);
    #3 rst_n = 1'b1;
    start = 1'b1;
    @(posedge clk);
    #3 start = 1'b0;
    repeat (flagged) @(posedge clk);
    #3 if (!(conv === 1'b1 && flag === 1'b1 && valid === 1'b0)) begin
      failures++;
      $display("FAIL flagged conversion: conv %b flag %b valid %b at clock %0d, expected 1 1 0",
               conv, flag, valid, flagged);
    end
    rst_n = 1'b0;
    #1 check_reset($sformatf("reset at clock %0d with the flag raised", flagged));

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
