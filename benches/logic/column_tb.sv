`timescale 1ns / 1ps

module column_tb;

  localparam int LAST_CLOCK = 8000;             // watchdog, in clocks
  localparam int DEPTH      = 1200;             // samples kept of one conversion
  localparam int IDLE       = 3;                // idle clocks checked after a conversion

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [9:0]  win_start = '0;
  logic [10:0] win_len = 11'd128;
  real         level_lsb = 0.0;
  logic        cmp, rs, ss, rr, sr, azp, azn, azo, tx, conv, valid;
  logic [9:0]  cnt, code;

  lc_column column (.*);

  always #5 clk = ~clk;

  // PHASE CLOCKS
  // Read from the sequencer under test, so that every check follows its parameters.
  int azo_open   = column.digital.AZO_OPEN;
  int azn_open   = column.digital.AZN_OPEN;
  int rs_open    = column.digital.RS_OPEN;
  int tx_rise    = column.digital.TX_RISE;
  int tx_fall    = column.digital.TX_FALL;
  int azp_open   = column.digital.AZP_OPEN;
  int ss_open    = column.digital.SS_OPEN;
  int ramp_close = column.digital.RAMP_CLOSE;
  int conv_rise  = column.digital.CONV_RISE;
  int tail       = column.digital.TAIL;

  // FAILURES
  int failures = 0;

  function automatic void fail(input string name, input string detail);
    failures++;
    $display("FAIL %s: %s", name, detail);
  endfunction

  // CLOCK COUNT AND WATCHDOG
  int clock = 0;

  always @(posedge clk) begin
    clock++;
    if (clock > LAST_CLOCK) begin
      fail("watchdog", $sformatf("still running after %0d clocks", LAST_CLOCK));
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // Every check reads the outputs 1 ns before a rising edge, where the register and the
  // sequencer have settled and the latch has decided, so no check races an update. The
  // register sees at each edge the cmp of the sample before it.
  logic last_cmp = 1'b0;                        // cmp at the previous sample

  task automatic tick;
    last_cmp = cmp;
    @(posedge clk);
    #9;
  endtask

  // AUTO-ZERO STATE
  function automatic bit at_rest;
    return rs === 1'b1 && ss === 1'b1 && azp === 1'b1 && azn === 1'b1 && azo === 1'b1 &&
           rr === 1'b0 && sr === 1'b0 && tx === 1'b0 && conv === 1'b0;
  endfunction

  function automatic string switches;
    return $sformatf("rs %b ss %b azp %b azn %b azo %b rr %b sr %b tx %b conv %b",
                     rs, ss, azp, azn, azo, rr, sr, tx, conv);
  endfunction

  task automatic hold_at_rest(input string name, input int clocks);
    int bad;
    string first;
    bad = 0;
    repeat (clocks) begin
      tick();
      if (!at_rest()) begin
        if (bad == 0) first = $sformatf("clock %0d: %s", clock, switches());
        bad++;
      end
    end
    if (bad > 0) fail(name, $sformatf("auto-zero state lost on %0d of %0d clocks, first at %s",
                                      bad, clocks, first));
  endtask

  // RESULTS OF THE LAST CONVERSION
  logic [9:0] prior_code  = '0;
  logic       prior_valid = 1'b0;
  int         decided_at;                       // sample of the first decision, -1 for none
  int         decided_count;

  // CONVERSION
  // Sample n follows the nth rising edge from the start edge. Phases, counter and register
  // are compared on every sample, and each counts one failure per conversion. The register
  // is held to the cmp and cnt that were seen, so a sequencer fault is not counted twice.
  // A decision is a sample inside conv with cmp high that follows one with cmp low.
  // cmp can be forced high from sample force_from and released at sample force_to, and
  // keeps the forced value until the latch next writes it.
  logic [9:0] seen_cnt [DEPTH];

  task automatic convert(input string name, input real level, input int first_step,
                         input int length, input bit hold_start,
                         input int force_from = -1, input int force_to = -1);
    int first_count, count_end, conv_fall, ramp_open, close, last;
    int conv_first, conv_after;
    int expected_cnt, offset;
    bit phase_ok;
    logic [9:0] expected_code;
    logic       expected_valid;
    int phase_bad, count_bad, register_bad;
    string phase_first, count_first, register_first;

    first_count = 1023 - first_step;
    count_end   = conv_rise + length;
    conv_fall   = count_end + tail;
    ramp_open   = conv_fall + 1;
    close       = conv_fall + 2;
    last        = hold_start ? close : close + IDLE;

    level_lsb = level;
    win_start = first_step[9:0];
    win_len   = length[10:0];
    start     = 1'b1;

    conv_first = -1;
    conv_after = -1;
    decided_at = -1;
    phase_bad = 0;
    count_bad = 0;
    register_bad = 0;

    for (int n = 0; n <= last; n++) begin
      tick();
      if (n == 0 && !hold_start) start = 1'b0;
      if (n == force_from) force column.cmp = 1'b1;
      if (n == force_to) release column.cmp;

      // The conversion must keep the window latched at its start.
      if (n == 10 && hold_start) begin
        win_start = ~win_start;
        win_len   = 11'd3;
      end

      // PHASES
      phase_ok = rs  === !(n >= rs_open && n < close) &&
                 ss  === !(n >= ss_open && n < close) &&
                 azp === !(n >= azp_open && n < close) &&
                 azn === !(n >= azn_open && n < close) &&
                 azo === !(n >= azo_open && n < close) &&
                 rr  === (n >= ramp_close && n < ramp_open) &&
                 sr  === (n >= ramp_close && n < ramp_open) &&
                 tx  === (n >= tx_rise && n < tx_fall) &&
                 conv === (n >= conv_rise && n < conv_fall);
      if (!phase_ok) begin
        if (phase_bad == 0) phase_first = $sformatf("clock %0d after start: %s", n, switches());
        phase_bad++;
      end

      // COUNTER
      // The count shows the window's first step from the start edge, counts down from
      // conv's rise, holds its last window count and never passes 0.
      offset = n < conv_rise ? 0 : (n - conv_rise < length - 1 ? n - conv_rise : length - 1);
      expected_cnt = first_count - offset < 0 ? 0 : first_count - offset;
      if (cnt !== expected_cnt[9:0]) begin
        if (count_bad == 0)
          count_first = $sformatf("clock %0d after start: cnt %0d, expected %0d", n, cnt, expected_cnt);
        count_bad++;
      end

      // REGISTER
      // It has taken every sample before this one.
      if (conv_first < 0) begin
        expected_code  = prior_code;
        expected_valid = prior_valid;
      end else if (decided_at >= 0) begin
        expected_code  = seen_cnt[decided_at];
        expected_valid = 1'b1;
      end else if (conv_after >= 0) begin
        expected_code  = '0;
        expected_valid = 1'b1;
      end else begin
        expected_code  = '0;
        expected_valid = 1'b0;
      end
      if (code !== expected_code || valid !== expected_valid) begin
        if (register_bad == 0)
          register_first = $sformatf("clock %0d after start: code %0d valid %b, expected %0d valid %b",
                                     n, code, valid, expected_code, expected_valid);
        register_bad++;
      end

      if (n < DEPTH) seen_cnt[n] = cnt;
      if (conv === 1'b1) begin
        if (conv_first < 0) conv_first = n;
        if (decided_at < 0 && cmp === 1'b1 && last_cmp === 1'b0) decided_at = n;
      end else if (conv_first >= 0 && conv_after < 0) begin
        conv_after = n;
      end
    end

    if (phase_bad > 0)
      fail({name, ": phases"}, $sformatf("%0d clocks wrong, first at %s", phase_bad, phase_first));
    if (count_bad > 0)
      fail({name, ": counter"}, $sformatf("%0d clocks wrong, first at %s", count_bad, count_first));
    if (register_bad > 0)
      fail({name, ": register"}, $sformatf("%0d clocks wrong, first at %s", register_bad, register_first));

    decided_count = decided_at >= 0 ? int'(seen_cnt[decided_at]) : -1;
    $display("case %s: level %.1f window %0d+%0d, decision at clock %0d count %0d, code %0d valid %b",
             name, level, first_step, length, decided_at, decided_count, code, valid);
    prior_code  = code;
    prior_valid = valid;
  endtask

  // Codes of a level are compared with floor(level + 15), the count at which rampp minus
  // rampn first passes the pixel's signal. The two stages lag the ramp, so a code may read
  // up to 4 counts lower.
  function automatic bit near_ideal(input real level, input logic [9:0] value);
    int ideal;
    ideal = $floor(level + 15.0);
    return value <= ideal && value + 4 >= ideal;
  endfunction

  task automatic expect_code(input string name, input real level);
    int ideal;
    ideal = $floor(level + 15.0);
    if (valid !== 1'b1 || !near_ideal(level, code))
      fail({name, ": code"}, $sformatf("code %0d valid %b for level %.1f, expected %0d to %0d",
                                        code, valid, level, ideal - 4, ideal));
  endtask

  // CASES
  logic [9:0] mid_code;
  int         end_count, tail_start;
  bit         clean;

  initial begin
    // RESET AND IDLE
    hold_at_rest("reset", 5);
    #0.5 rst_n = 1'b1;
    hold_at_rest("idle after reset", 5);

    // WINDOWS AT SEVERAL PLACES
    convert("window 0", 960.7, 0, 128, 1'b0);
    expect_code("window 0", 960.7);
    convert("window 440", 500.3, 440, 128, 1'b0);
    expect_code("window 440", 500.3);
    mid_code = code;
    convert("window 480", 500.3, 480, 128, 1'b0);
    expect_code("window 480", 500.3);
    if (code !== mid_code)
      fail("window 480: same code", $sformatf("code %0d against %0d in the window from 440", code, mid_code));
    convert("window 880", 40.5, 880, 128, 1'b0);
    expect_code("window 880", 40.5);

    // NO DECISION IN THE WINDOW
    convert("no decision", 500.3, 100, 128, 1'b0);
    if (decided_at >= 0 || code !== 10'd0 || valid !== 1'b1)
      fail("no decision: result", $sformatf("decision at clock %0d, code %0d valid %b, expected none, 0, 1",
                                             decided_at, code, valid));

    // DECISION AFTER THE LAST STEP
    // The window ends one count before the decision of the window from 440, so the ramp
    // has passed the trip level and the stages decide during the held clocks of the tail.
    end_count = int'(mid_code) + 1;
    convert("after last step", 500.3, 1023 - end_count - 127, 128, 1'b0);
    tail_start = conv_rise + 128;
    if (decided_at < tail_start || decided_at >= tail_start + tail || code !== end_count[9:0] ||
        valid !== 1'b1)
      fail("after last step: result",
           $sformatf("decision at clock %0d, code %0d valid %b, expected clock %0d to %0d, code %0d valid 1",
                     decided_at, code, valid, tail_start, tail_start + tail - 1, end_count));

    // CMP HIGH FROM THE FIRST COUNT
    // The pixel is past the ramp's start, so the latch's first evaluation decides.
    convert("from first count", 500.3, 600, 128, 1'b0);
    if (decided_at != conv_rise || code !== 10'd423 || valid !== 1'b1)
      fail("from first count: result", $sformatf("decision at clock %0d, code %0d valid %b, expected %0d, 423, 1",
                                                  decided_at, code, valid, conv_rise));

    // CMP HIGH BEFORE THE COMPARE PHASE
    // Forced from the ramps' closing and released one sample before conv rises, so the
    // register still sees it high at conv's rising edge. The decision must be the pixel's own.
    convert("high before conv", 500.3, 440, 128, 1'b0, ramp_close, conv_rise - 1);
    expect_code("high before conv", 500.3);
    if (code !== mid_code)
      fail("high before conv: same code", $sformatf("code %0d against %0d without the forced cmp",
                                                     code, mid_code));

    // Held high from the ramps' closing into the compare phase on a pixel past the ramp's
    // start. cmp is never seen low, so no decision may be stored.
    convert("stale into conv", 500.3, 600, 128, 1'b0, ramp_close, conv_rise + 3);
    if (decided_at >= 0 || code !== 10'd0 || valid !== 1'b1)
      fail("stale into conv: result", $sformatf("decision at clock %0d, code %0d valid %b, expected none, 0, 1",
                                                 decided_at, code, valid));

    // NO WRAP BELOW 0
    // A pixel 40 LSB above its reset level never trips, and the window runs 64 counts past 0.
    convert("no wrap", -40.0, 960, 128, 1'b0);
    clean = 1'b1;
    for (int n = conv_rise + 63; n < conv_rise + 128 + tail; n++) clean &= seen_cnt[n] === 10'd0;
    if (!clean || decided_at >= 0 || code !== 10'd0 || valid !== 1'b1)
      fail("no wrap: result", $sformatf("count held at 0 %b, decision at clock %0d, code %0d valid %b",
                                         clean, decided_at, code, valid));

    // FULL CONVERSION
    convert("full black", 0.0, 0, 1024, 1'b0);
    expect_code("full black", 0.0);

    // BACK-TO-BACK CONVERSIONS
    // start stays high, so the second conversion starts on the first clock after the
    // auto-zero switches close. The window inputs change during the first conversion.
    convert("first of two", 40.5, 880, 128, 1'b1);
    expect_code("first of two", 40.5);
    convert("second of two", 960.7, 0, 128, 1'b0);
    expect_code("second of two", 960.7);

    hold_at_rest("idle at the end", 5);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
