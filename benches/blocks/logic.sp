blk_logic: sequencer and column register in d_cosim, one short window

.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/window.sp
.include $ROOT/benches/lib/sequence.sp

.param tzero=45.05n tclk=10n
.param win_start=500 win_len=8
.param decision={seq_conv+3}

* SUPPLY
Vddd vddd 0 {vddd}

* CLOCK AND CONTROLS
* Rising edges at 5.05 ns + k 10 ns. The start pulse is seen at 45.05 ns (tzero), which is clock 0.
* A second start at clock 20 must be ignored. rst_n is low from power-up and again from 1002 ns.
Vclk clk 0 PULSE(0 {vddd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 PWL(0 0 32n 0 32.1n {vddd} 1002n {vddd} 1002.1n 0)
Vstart start 0 PWL(0 0 41n 0 41.1n {vddd} 49n {vddd} 49.1n 0
+ 241n 0 241.1n {vddd} 249n {vddd} 249.1n 0)

* COMPARATOR
* The latch's output swings to vdd and reaches the logic through a kit buffer on vddd, as in
* the column. It moves 0.3 ns after a falling edge, as the latch does. It is high over clocks
* 24 to 29, before conv, then rises for good after the decision clock with one drop over the
* two clocks after it. The register must keep the count of the decision clock.
Vlatch cmp_latch 0 PWL(0 0 290.35n 0 290.45n {vdd} 340.35n {vdd} 340.45n 0
+ {tzero+(decision+0.5)*tclk+0.3n} 0 {tzero+(decision+0.5)*tclk+0.4n} {vdd}
+ {tzero+(decision+2.5)*tclk+0.3n} {vdd} {tzero+(decision+2.5)*tclk+0.4n} 0
+ {tzero+(decision+4.5)*tclk+0.3n} 0 {tzero+(decision+4.5)*tclk+0.4n} {vdd})
Xbuf_cmp cmp cmp_latch vddd 0 sg13g2_buf_2

* WINDOW
Xwindow win_start0 win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7
+ win_start8 win_start9 win_len0 win_len1 win_len2 win_len3 win_len4 win_len5 win_len6 win_len7
+ win_len8 win_len9 win_len10 vddd 0 lc_bench_window start={win_start} length={win_len}

* LOGIC
Xlogic clk rst_n start cmp
+ win_start0 win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9
+ win_len0 win_len1 win_len2 win_len3 win_len4 win_len5 win_len6 win_len7 win_len8 win_len9 win_len10
+ rs ss rr sr azp azn azo tx conv valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ vddd 0 lc_bench_logic

* CONTROL BUFFERS
* Each control line leaves through a kit buffer on vddd into about 20 fF of wire.
Xbuf_rs rs_b rs vddd 0 sg13g2_buf_2
Xbuf_ss ss_b ss vddd 0 sg13g2_buf_2
Xbuf_rr rr_b rr vddd 0 sg13g2_buf_2
Xbuf_sr sr_b sr vddd 0 sg13g2_buf_2
Xbuf_azp azp_b azp vddd 0 sg13g2_buf_2
Xbuf_azn azn_b azn vddd 0 sg13g2_buf_2
Xbuf_azo azo_b azo vddd 0 sg13g2_buf_2
Xbuf_tx tx_b tx vddd 0 sg13g2_buf_2
Xbuf_conv conv_b conv vddd 0 sg13g2_buf_2
Xline_rs rs_b 0 cparasitic c=20f
Xline_ss ss_b 0 cparasitic c=20f
Xline_rr rr_b 0 cparasitic c=20f
Xline_sr sr_b 0 cparasitic c=20f
Xline_azp azp_b 0 cparasitic c=20f
Xline_azn azn_b 0 cparasitic c=20f
Xline_azo azo_b 0 cparasitic c=20f
Xline_tx tx_b 0 cparasitic c=20f
Xline_conv conv_b 0 cparasitic c=20f

* Phase clocks and window for the control section, which sees no .param
.csparam tzero={tzero}
.csparam tclk={tclk}
.csparam win_start={win_start}
.csparam win_len={win_len}
.csparam decision={decision}
.csparam azo_open={seq_azo}
.csparam azn_open={seq_azn}
.csparam rs_open={seq_rs}
.csparam tx_rise={seq_tx}
.csparam tx_fall={seq_tx_end}
.csparam azp_open={seq_azp}
.csparam ss_open={seq_ss}
.csparam ramp_close={seq_ramp}
.csparam conv_rise={seq_conv}
.csparam conv_fall={seq_conv+win_len+seq_tail}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time

.control
set num_threads=1
save vddd rs_b ss_b rr_b sr_b azp_b azn_b azo_b tx_b conv_b valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
tran 10p 1010n 0 100p

* READ-BACK
* Resampled on the 10 ps step, so that the level at time t is element t / 10 ps. Levels are
* read this way rather than with meas, which would print every reading as a figure.
linearize
let half = v(vddd)[0] / 2
let codev = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
+ + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half)
+ + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half)
+ + 512 * (v(code9) gt half)
let cntv = (v(cnt0) gt half) + 2 * (v(cnt1) gt half) + 4 * (v(cnt2) gt half)
+ + 8 * (v(cnt3) gt half) + 16 * (v(cnt4) gt half) + 32 * (v(cnt5) gt half)
+ + 64 * (v(cnt6) gt half) + 128 * (v(cnt7) gt half) + 256 * (v(cnt8) gt half)
+ + 512 * (v(cnt9) gt half)

* CONTROL LINES
* Each line holds its active level over the clocks from begin to end, and its idle level
* otherwise. The auto-zero switches close again two clocks after conv falls, the ramp
* switches one clock after. valid rises at the clock after the decision and holds.
let ramp_open = conv_fall + 1
let release = conv_fall + 2
let last_clock = release + 4
let valid_rise = decision + 1
let never = last_clock + 1
set lines = ( azo azn rs tx azp ss rr sr conv valid )
set nodes = ( azo_b azn_b rs_b tx_b azp_b ss_b rr_b sr_b conv_b valid )
compose begins values $&azo_open $&azn_open $&rs_open $&tx_rise $&azp_open $&ss_open
+ $&ramp_close $&ramp_close $&conv_rise $&valid_rise
compose ends values $&release $&release $&release $&tx_fall $&release $&release
+ $&ramp_open $&ramp_open $&conv_fall $&never
compose active values 0 0 0 1 0 0 1 1 1 1

* POWER-UP AND RESET
* Every line at its idle level before the first clock edge, after edges with rst_n low, and
* 2 ns into the late reset. code must read 0 at all three.
let reset_errors = 0
compose reset_times values 2n 30n 1004n
let item = 1
while item <= length(active)
  let line = item - 1
  let moment = 0
  while moment < length(reset_times)
    let index = floor(reset_times[moment] / 10p + 0.5)
    let seen = v($nodes[$&item])[$&index] gt half
    if seen ne 1 - active[line]
      let reset_ns = reset_times[moment] * 1e9
      echo "$lines[$&item] wrong at $&reset_ns ns in reset"
      let reset_errors = reset_errors + 1
    end
    let moment = moment + 1
  end
  let item = item + 1
end
let moment = 0
while moment < length(reset_times)
  let index = floor(reset_times[moment] / 10p + 0.5)
  let reset_errors = reset_errors + (codev[index] ne 0)
  let moment = moment + 1
end
let reset_pass = reset_errors eq 0
echo "reset_pass = $&reset_pass"

* SEQUENCE
* Every line read 3 ns after each rising edge from clock 0 to the release plus 4.
let sequence_errors = 0
let item = 1
while item <= length(active)
  let line = item - 1
  let clock = 0
  while clock <= last_clock
    let index = floor((tzero + clock * tclk + 3n) / 10p + 0.5)
    let seen = v($nodes[$&item])[$&index] gt half
    let wanted = active[line]
    if clock lt begins[line] or clock ge ends[line]
      let wanted = 1 - active[line]
    end
    if seen ne wanted
      echo "$lines[$&item] wrong at clock $&clock"
      let sequence_errors = sequence_errors + 1
    end
    let clock = clock + 1
  end
  let item = item + 1
end
let sequence_pass = sequence_errors eq 0
echo "sequence_pass = $&sequence_pass"

* COUNTER AND CODE
* cnt shows the window's first count from the start edge, counts down from conv_rise and
* holds its last window count from the end of the window. code is 0 until valid rises and
* then holds the count of the decision clock, here and at the end of the run.
let first_count = 1023 - win_start
let count_errors = 0
let code_errors = 0
let clock = 0
while clock <= last_clock
  let index = floor((tzero + clock * tclk + 3n) / 10p + 0.5)
  let steps = 0
  if clock ge conv_rise
    let steps = clock - conv_rise
  end
  if steps gt win_len - 1
    let steps = win_len - 1
  end
  if cntv[index] ne first_count - steps
    echo "cnt wrong at clock $&clock"
    let count_errors = count_errors + 1
  end
  let code_wanted = 0
  if clock gt decision
    let code_wanted = first_count - (decision - conv_rise)
  end
  if codev[index] ne code_wanted
    echo "code wrong at clock $&clock"
    let code_errors = code_errors + 1
  end
  let clock = clock + 1
end
let index = floor(1000n / 10p + 0.5)
let code_errors = code_errors + (codev[index] ne first_count - (decision - conv_rise))
let count_pass = count_errors eq 0
let code_pass = code_errors eq 0
echo "count_pass = $&count_pass"
echo "code_pass = $&code_pass"
.endc

.end
