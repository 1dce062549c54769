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
  logic        daz = 1'b0;
  logic [5:0]  ref_first = 6'd19;
  logic [5:0]  ref_len = 6'd20;
  real         level_lsb = 0.0;
  logic        cmp, rs, ss, rr, sr, azp, azn, azo, tx, conv, valid, flag;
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

  // REFERENCE CONVERSION
  // Clocks after azn's opening in digital auto-zero. azp opens with azn, the ramps reach
  // both bottom plates after a clock of float and get the base mode's compare phase.
  int ref_float = 1;                            // rs and ss open
  int ref_ramp  = 2;                            // rr and sr close
  int ref_conv  = 2 + column.digital.CONV_RISE - column.digital.RAMP_CLOSE;

  // Clocks by which digital auto-zero delays every base phase from rs's opening on
  function automatic int daz_delay(input int length_ref);
    return 23 + length_ref;
  endfunction

  // Samples of the kth count of the reference window and of the signal window
  function automatic int ref_sample(input int k);
    return azn_open + ref_conv + k;
  endfunction

  function automatic int signal_sample(input int k, input int length_ref);
    return conv_rise + k + daz_delay(length_ref);
  endfunction

  // code = signal count - reference count + 16, saturated at 0 and 1023
  function automatic logic [9:0] corrected(input int signal, input int zero);
    int difference;
    difference = signal - zero + 16;
    if (difference < 0) return 10'd0;
    if (difference > 1023) return 10'd1023;
    return difference[9:0];
  endfunction

  // RESULTS OF THE LAST CONVERSION
  logic [9:0] prior_code  = '0;
  logic       prior_valid = 1'b0;
  logic       prior_flag  = 1'b0;
  int         decided_at;                       // sample of the first decision, -1 for none
  int         decided_count;
  int         ref_decided_at;                   // the same in the reference window
  int         ref_count;                        // count that the register subtracts
  bit         ref_outside;                      // reference decision that must be flagged

  // CONVERSION
  // Sample n follows the nth rising edge from the start edge. Phases, counter and register
  // are compared on every sample, and each counts one failure per conversion. The register
  // is held to the cmp and cnt that were seen, so a sequencer fault is not counted twice.
  // A decision is a sample inside conv with cmp high that follows one with cmp low.
  // cmp can be forced high from sample force_from and released at sample force_to, and
  // again from ref_force_from to ref_force_to, and keeps the forced value until the latch
  // next writes it. The mode inputs daz, ref_first and ref_len are set before the call.
  logic [9:0] seen_cnt [DEPTH];

  task automatic convert(input string name, input real level, input int first_step,
                         input int length, input bit hold_start,
                         input int force_from = -1, input int force_to = -1,
                         input int ref_force_from = -1, input int ref_force_to = -1);
    int first_count, count_end, conv_fall, ramp_open, close, last;
    int conv_first, conv_after;
    int expected_cnt, offset;
    bit phase_ok;
    logic [9:0] expected_code;
    logic       expected_valid, expected_flag;
    int phase_bad, count_bad, register_bad;
    string phase_first, count_first, register_first;
    bit mode_daz;
    int first_ref, length_ref, delay, ref_fall, ref_return;
    int since_azn, step;
    bit reference, in_ref;
    int ref_conv_first, ref_after;
    int rs_last, tx_last, conv_last, azn_last, tx_with_azp;
    logic rs_before, tx_before, conv_before, azn_before;

    mode_daz   = daz;
    first_ref  = ref_first;
    length_ref = ref_len;
    delay      = mode_daz ? daz_delay(length_ref) : 0;
    ref_fall   = ref_conv + length_ref + tail;
    ref_return = ref_fall + 2;

    first_count = 1023 - first_step;
    count_end   = conv_rise + length;
    conv_fall   = count_end + tail;
    ramp_open   = conv_fall + 1;
    close       = conv_fall + 2;
    last        = (hold_start ? close : close + IDLE) + delay;

    level_lsb = level;
    win_start = first_step[9:0];
    win_len   = length[10:0];
    start     = 1'b1;

    conv_first = -1;
    conv_after = -1;
    decided_at = -1;
    ref_conv_first = -1;
    ref_after = -1;
    ref_decided_at = -1;
    ref_count = -1;
    ref_outside = 1'b0;
    phase_bad = 0;
    count_bad = 0;
    register_bad = 0;
    rs_last = -1;
    tx_last = -1;
    conv_last = -1;
    azn_last = -1;
    tx_with_azp = 0;
    rs_before = 1'b1;
    tx_before = 1'b0;
    conv_before = 1'b0;
    azn_before = 1'b1;

    for (int n = 0; n <= last; n++) begin
      tick();
      if (n == 0 && !hold_start) start = 1'b0;
      if (n == force_from || n == ref_force_from) force column.cmp = 1'b1;
      if (n == force_to || n == ref_force_to) release column.cmp;

      // The conversion must keep the window and the mode latched at its start.
      if (n == 10 && hold_start) begin
        win_start = ~win_start;
        win_len   = 11'd3;
        if (mode_daz) begin
          daz       = 1'b0;
          ref_first = ~ref_first;
          ref_len   = 6'd3;
        end
      end

      // BASE STEP
      // The reference conversion holds the base sequence at azn's opening for delay clocks.
      since_azn = n - azn_open;
      reference = mode_daz && since_azn < delay;
      in_ref    = reference && since_azn >= 0;
      step      = mode_daz && since_azn >= delay ? n - delay : (in_ref ? azn_open : n);

      // PHASES
      phase_ok = rs  === !(step >= rs_open && step < close ||
                           in_ref && since_azn >= ref_float && since_azn < ref_return) &&
                 ss  === !(step >= ss_open && step < close ||
                           in_ref && since_azn >= ref_float && since_azn < ref_return) &&
                 azp === !(step >= azp_open && step < close || in_ref) &&
                 azn === !(step >= azn_open && step < close) &&
                 azo === !(step >= azo_open && step < close) &&
                 rr  === (step >= ramp_close && step < ramp_open ||
                          in_ref && since_azn >= ref_ramp && since_azn <= ref_fall) &&
                 sr  === (step >= ramp_close && step < ramp_open ||
                          in_ref && since_azn >= ref_ramp && since_azn <= ref_fall) &&
                 tx  === (step >= tx_rise && step < tx_fall) &&
                 conv === (step >= conv_rise && step < conv_fall ||
                           in_ref && since_azn >= ref_conv && since_azn < ref_fall);
      if (!phase_ok) begin
        if (phase_bad == 0) phase_first = $sformatf("clock %0d after start: %s", n, switches());
        phase_bad++;
      end
      if (tx === 1'b1 && azp === 1'b0) tx_with_azp++;

      // Last opening or rise of each, for the delay of the base phases
      if (rs === 1'b0 && rs_before === 1'b1) rs_last = n;
      if (tx === 1'b1 && tx_before === 1'b0) tx_last = n;
      if (conv === 1'b1 && conv_before === 1'b0) conv_last = n;
      if (azn === 1'b1 && azn_before === 1'b0) azn_last = n;
      rs_before   = rs;
      tx_before   = tx;
      conv_before = conv;
      azn_before  = azn;

      // COUNTER
      // The count shows the first window's first step from the start edge, counts down from
      // conv's rise, holds its last window count and never passes 0. In digital auto-zero
      // the reference window comes first, and the bottom plates' return reloads the count.
      if (mode_daz && since_azn < ref_return) begin
        offset = since_azn < ref_conv ? 0 :
                 (since_azn - ref_conv < length_ref - 1 ? since_azn - ref_conv : length_ref - 1);
        expected_cnt = first_ref - offset < 0 ? 0 : first_ref - offset;
      end else begin
        offset = step < conv_rise ? 0 : (step - conv_rise < length - 1 ? step - conv_rise : length - 1);
        expected_cnt = first_count - offset < 0 ? 0 : first_count - offset;
      end
      if (cnt !== expected_cnt[9:0]) begin
        if (count_bad == 0)
          count_first = $sformatf("clock %0d after start: cnt %0d, expected %0d", n, cnt, expected_cnt);
        count_bad++;
      end

      // REGISTER
      // It has taken every sample before this one. The reference conversion clears code,
      // valid and flag as it starts.
      if (conv_first >= 0) begin
        expected_flag = mode_daz && ref_outside;
        if (decided_at >= 0) begin
          expected_code  = mode_daz ? corrected(seen_cnt[decided_at], ref_count) : seen_cnt[decided_at];
          expected_valid = 1'b1;
        end else begin
          expected_code  = '0;
          expected_valid = conv_after >= 0;
        end
      end else if (ref_conv_first >= 0) begin
        expected_code  = '0;
        expected_valid = 1'b0;
        expected_flag  = 1'b0;
      end else begin
        expected_code  = prior_code;
        expected_valid = prior_valid;
        expected_flag  = prior_flag;
      end
      if (code !== expected_code || valid !== expected_valid || flag !== expected_flag) begin
        if (register_bad == 0)
          register_first = $sformatf("clock %0d after start: code %0d valid %b flag %b, expected %0d valid %b flag %b",
                                     n, code, valid, flag, expected_code, expected_valid, expected_flag);
        register_bad++;
      end

      // DECISIONS
      // A reference decision on the window's first count or in the held tail is flagged,
      // and without one the register subtracts the held last count, also flagged.
      if (n < DEPTH) seen_cnt[n] = cnt;
      if (reference) begin
        if (conv === 1'b1) begin
          if (ref_conv_first < 0) ref_conv_first = n;
          if (ref_decided_at < 0 && cmp === 1'b1 && last_cmp === 1'b0) ref_decided_at = n;
        end else if (ref_conv_first >= 0 && ref_after < 0) begin
          ref_after = n;
          if (ref_decided_at >= 0) begin
            ref_count   = seen_cnt[ref_decided_at];
            ref_outside = ref_decided_at == ref_conv_first ||
                          ref_decided_at >= ref_conv_first + length_ref;
          end else begin
            ref_count   = seen_cnt[n];
            ref_outside = 1'b1;
          end
        end
      end else if (conv === 1'b1) begin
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
    if (tx_with_azp > 0)
      fail({name, ": tx with azp open"}, $sformatf("%0d clocks", tx_with_azp));

    // DELAY OF THE BASE PHASES
    // Measured on the last opening or rise of each, so that the reference conversion's
    // own switching is not taken for the base one.
    if (rs_last - rs_open != delay || tx_last - tx_rise != delay ||
        conv_last - conv_rise != delay || azn_last - close != delay)
      fail({name, ": delay"}, $sformatf("rs opens at clock %0d, tx rises at %0d, conv at %0d, azn closes at %0d, expected %0d, %0d, %0d, %0d",
                                         rs_last, tx_last, conv_last, azn_last, rs_open + delay,
                                         tx_rise + delay, conv_rise + delay, close + delay));

    decided_count = decided_at >= 0 ? int'(seen_cnt[decided_at]) : -1;
    if (mode_daz)
      $display("case %s: level %.1f window %0d+%0d reference %0d+%0d, reference decision at clock %0d count %0d, decision at clock %0d count %0d, code %0d valid %b flag %b",
               name, level, first_step, length, first_ref, length_ref, ref_decided_at, ref_count,
               decided_at, decided_count, code, valid, flag);
    else
      $display("case %s: level %.1f window %0d+%0d, decision at clock %0d count %0d, code %0d valid %b",
               name, level, first_step, length, decided_at, decided_count, code, valid);
    prior_code  = code;
    prior_valid = valid;
    prior_flag  = flag;
  endtask

  task automatic set_mode(input bit on, input int first = 19, input int length = 20);
    daz       = on;
    ref_first = first[5:0];
    ref_len   = length[5:0];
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

  // In digital auto-zero the reference trips at count 14, where rampp minus rampn first
  // passes 0, and both conversions lag the ramp alike, so the code reads
  // floor(level + 15) - 14 + 16 within a count either way.
  task automatic expect_daz_code(input string name, input real level);
    int ideal;
    ideal = $floor(level + 15.0) - 14 + 16;
    if (valid !== 1'b1 || code + 1 < ideal || code > ideal + 1)
      fail({name, ": code"}, $sformatf("code %0d valid %b for level %.1f, expected %0d to %0d",
                                        code, valid, level, ideal - 1, ideal + 1));
  endtask

  // Exact result of a digital auto-zero case
  task automatic expect_result(input string name, input int reference_count, input bit outside,
                               input int result);
    if (ref_count != reference_count || ref_outside != outside || code !== result[9:0] ||
        valid !== 1'b1 || flag !== outside)
      fail({name, ": result"}, $sformatf("reference count %0d, code %0d valid %b flag %b, expected %0d, %0d, 1, %b",
                                          ref_count, code, valid, flag, reference_count, result, outside));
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

    // DIGITAL AUTO-ZERO
    // The reference window runs from count 19 for 20 counts, around the column's own trip
    // at count 14, unless a case says otherwise.
    set_mode(1'b1);
    convert("daz window 440", 500.3, 440, 128, 1'b0);
    expect_daz_code("daz window 440", 500.3);
    if (ref_outside || flag !== 1'b0)
      fail("daz window 440: flag", $sformatf("reference decision at clock %0d count %0d, flag %b, expected inside the window and flag 0",
                                              ref_decided_at, ref_count, flag));
    convert("daz window 0", 960.7, 0, 128, 1'b0);
    expect_daz_code("daz window 0", 960.7);

    // SUBTRACTION
    // The reference window from 50 lies above the column's trip, so cmp is forced for an
    // exact reference count, and a pixel 40 LSB above its reset level never trips unless
    // forced. Count 45 is the reference window's sixth count, and the signal window from
    // 960 starts at count 63.
    set_mode(1'b1, 50, 20);
    convert("daz signal below reference", -40.0, 960, 64, 1'b0,
            signal_sample(23, 20), signal_sample(23, 20) + 1, ref_sample(5), ref_sample(5) + 1);
    expect_result("daz signal below reference", 45, 1'b0, 40 - 45 + 16);
    convert("daz signal 16 below reference", -40.0, 960, 64, 1'b0,
            signal_sample(34, 20), signal_sample(34, 20) + 1, ref_sample(5), ref_sample(5) + 1);
    expect_result("daz signal 16 below reference", 45, 1'b0, 0);

    // A count more than 16 below the reference must give 0, not a wrapped code near 1023.
    convert("daz signal 17 below reference", -40.0, 960, 64, 1'b0,
            signal_sample(35, 20), signal_sample(35, 20) + 1, ref_sample(5), ref_sample(5) + 1);
    expect_result("daz signal 17 below reference", 45, 1'b0, 0);
    convert("daz dark", -10.3, 960, 64, 1'b0, -1, -1, ref_sample(5), ref_sample(5) + 1);
    if (decided_at < 0 || decided_count >= 45 - 16)
      fail("daz dark: decision", $sformatf("decision at clock %0d count %0d, expected one below count %0d",
                                            decided_at, decided_count, 45 - 16));
    expect_result("daz dark", 45, 1'b0, 0);

    // A pixel past the ramp's start decides on the signal window's first count, 1023. Over
    // the column's own reference it saturates at 1023, and over count 45 it reads 994.
    set_mode(1'b1);
    convert("daz past ramp start", 1100.0, 0, 128, 1'b0);
    if (decided_at != signal_sample(0, 20) || decided_count != 1023 || ref_outside ||
        code !== 10'd1023 || valid !== 1'b1 || flag !== 1'b0)
      fail("daz past ramp start: result",
           $sformatf("decision at clock %0d count %0d, reference count %0d, code %0d valid %b flag %b, expected clock %0d count 1023, code 1023 valid 1 flag 0",
                     decided_at, decided_count, ref_count, code, valid, flag, signal_sample(0, 20)));
    set_mode(1'b1, 50, 20);
    convert("daz past ramp start over 45", 1100.0, 0, 128, 1'b0, -1, -1, ref_sample(5), ref_sample(5) + 1);
    expect_result("daz past ramp start over 45", 45, 1'b0, 1023 - 45 + 16);

    // REFERENCE DECISION OUTSIDE ITS WINDOW
    // Without a decision the register subtracts the held last count, 31. A decision on the
    // window's first count or in its four held clocks is flagged as well.
    convert("daz reference without decision", 500.3, 440, 128, 1'b0);
    expect_result("daz reference without decision", 31, 1'b1, corrected(decided_count, 31));
    convert("daz reference in tail", 500.3, 440, 128, 1'b0, -1, -1, ref_sample(21), ref_sample(21) + 1);
    expect_result("daz reference in tail", 31, 1'b1, corrected(decided_count, 31));
    if (ref_decided_at != ref_sample(21))
      fail("daz reference in tail: decision", $sformatf("reference decision at clock %0d, expected %0d",
                                                         ref_decided_at, ref_sample(21)));
    convert("daz reference on first count", 500.3, 440, 128, 1'b0, -1, -1, ref_sample(0), ref_sample(0) + 1);
    expect_result("daz reference on first count", 50, 1'b1, corrected(decided_count, 50));
    convert("daz reference in window", 500.3, 440, 128, 1'b0, -1, -1, ref_sample(19), ref_sample(19) + 1);
    expect_result("daz reference in window", 31, 1'b0, corrected(decided_count, 31));

    // BACK TO THE BASE MODE
    // The mode and the reference window change during the first conversion, and the
    // second one, in the base mode, must give the code and flag of the base mode.
    set_mode(1'b1);
    convert("daz first of two", 40.5, 880, 128, 1'b1);
    expect_daz_code("daz first of two", 40.5);
    set_mode(1'b0);
    convert("base after daz", 500.3, 440, 128, 1'b0);
    expect_code("base after daz", 500.3);
    if (code !== mid_code || flag !== 1'b0)
      fail("base after daz: same code", $sformatf("code %0d flag %b against %0d in the base mode",
                                                   code, flag, mid_code));

    hold_at_rest("idle at the end", 5);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
