blk_logic: sequencer and column register in d_cosim, one short window

.include $ROOT/benches/lib/logic.sp

* SUPPLY
Vddd vddd 0 {vddd}

* CLOCK AND CONTROLS
* Rising edges at 5.05 ns + k 10 ns. The start pulse is seen at 45.05 ns, which is clock 0.
* A second start at clock 20 must be ignored. rst_n is low from power-up and again from 1002 ns.
Vclk clk 0 PULSE(0 {vddd} 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 PWL(0 0 32n 0 32.1n {vddd} 1002n {vddd} 1002.1n 0)
Vstart start 0 PWL(0 0 41n 0 41.1n {vddd} 49n {vddd} 49.1n 0
+ 241n 0 241.1n {vddd} 249n {vddd} 249.1n 0)

* COMPARATOR
* cmp moves 0.3 ns after a falling edge, as the latch does. It is high over clocks 24 to 29,
* before conv, then rises for good after clock 58 with one drop over clocks 60 and 61.
* The register must keep the count of clock 58 (1023 - 500 - 3 = 520).
Vcmp cmp 0 PWL(0 0 290.35n 0 290.45n {vddd} 340.35n {vddd} 340.45n 0
+ 630.35n 0 630.45n {vddd} 650.35n {vddd} 650.45n 0 670.35n 0 670.45n {vddd})

* WINDOW
* win_start 500 (01 1111 0100), win_len 8
Vws0 win_start0 0 0
Vws1 win_start1 0 0
Vws2 win_start2 0 {vddd}
Vws3 win_start3 0 0
Vws4 win_start4 0 {vddd}
Vws5 win_start5 0 {vddd}
Vws6 win_start6 0 {vddd}
Vws7 win_start7 0 {vddd}
Vws8 win_start8 0 {vddd}
Vws9 win_start9 0 0
Vwl0 win_len0 0 0
Vwl1 win_len1 0 0
Vwl2 win_len2 0 0
Vwl3 win_len3 0 {vddd}
Vwl4 win_len4 0 0
Vwl5 win_len5 0 0
Vwl6 win_len6 0 0
Vwl7 win_len7 0 0
Vwl8 win_len8 0 0
Vwl9 win_len9 0 0
Vwl10 win_len10 0 0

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

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time

.control
set num_threads=1
save vddd rs_b ss_b rr_b sr_b azp_b azn_b azo_b tx_b conv_b valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
tran 10p 1010n 0 100p

* READ-BACK
let half = v(vddd)[0] / 2
let codev = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
+ + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half)
+ + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half)
+ + 512 * (v(code9) gt half)
let cntv = (v(cnt0) gt half) + 2 * (v(cnt1) gt half) + 4 * (v(cnt2) gt half)
+ + 8 * (v(cnt3) gt half) + 16 * (v(cnt4) gt half) + 32 * (v(cnt5) gt half)
+ + 64 * (v(cnt6) gt half) + 128 * (v(cnt7) gt half) + 256 * (v(cnt8) gt half)
+ + 512 * (v(cnt9) gt half)

* POWER-UP AND RESET
* Sampled before the first clock edge, after edges with rst_n low, and 2 ns into the late reset.
let reset_errors = 0
let power_up_closed = 0
foreach node rs_b ss_b azp_b azn_b azo_b
  meas tran at_power_up find v($node) at=2n
  meas tran in_reset find v($node) at=30n
  let power_up_closed = power_up_closed + (at_power_up gt half)
  let reset_errors = reset_errors + (at_power_up lt half) + (in_reset lt half)
end
echo "power_up_closed = $&power_up_closed"
foreach node rr_b sr_b tx_b conv_b
  meas tran at_power_up find v($node) at=2n
  meas tran in_reset find v($node) at=30n
  let reset_errors = reset_errors + (at_power_up gt half) + (in_reset gt half)
end
meas tran code_after_reset find codev at=1004n
meas tran valid_after_reset find v(valid) at=1004n
let reset_errors = reset_errors + (code_after_reset ne 0) + (valid_after_reset gt half)
echo "reset_errors = $&reset_errors"

* CONTROL EDGES
* An edge that never comes keeps the -1 set before its measure and counts as an error.
let clock_zero = 45.05n
let period = 10n
let seq_errors = 0
set names = ( azo_open azn_open rs_open tx_rise tx_fall azp_open ss_open rr_close sr_close
+ conv_rise conv_fall rr_open sr_open azo_close azn_close rs_close azp_close ss_close valid_rise )
set nodes = ( azo_b azn_b rs_b tx_b tx_b azp_b ss_b rr_b sr_b
+ conv_b conv_b rr_b sr_b azo_b azn_b rs_b azp_b ss_b valid )
set directions = ( fall fall fall rise fall fall fall rise rise
+ rise fall fall fall rise rise rise rise rise rise )
compose expected values 16 17 18 19 23 39 40 41 41 55 67 68 68 69 69 69 69 69 59
let item = 1
while item <= length(expected)
  let edge_time = -1
  meas tran edge_time when v($nodes[$&item])=$&half td=$&clock_zero $directions[$&item]=1
  let clock = floor((edge_time - clock_zero) / period + 0.5)
  echo "$names[$&item]_clock = $&clock"
  let seq_errors = seq_errors + (clock ne expected[item - 1])
  let item = item + 1
end

* COUNTER AND CODE
* cnt is read 3 ns after an edge. It shows the window's first count from the start
* and holds its last window count for the 4 clocks after the window.
compose count_clocks values 54 55 57 62 63 66
compose count_expected values 523 523 521 516 516 516
let item = 0
while item < length(count_clocks)
  let sample_time = clock_zero + period * count_clocks[item] + 3n
  meas tran count find cntv at=$&sample_time
  let seq_errors = seq_errors + (count ne count_expected[item])
  let item = item + 1
end
meas tran code find codev at=1000n
meas tran valid_at_end find v(valid) at=1000n
let seq_errors = seq_errors + (code ne 520) + (valid_at_end lt half)
echo "seq_errors = $&seq_errors"
.endc

.end
