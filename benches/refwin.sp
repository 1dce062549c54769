* liftcolumn reference trip of a dark pixel in digital auto-zero

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/sequence.sp
.include $ROOT/benches/lib/window.sp

.param vddd=1.2
.param tclk=10n
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}

* GAIN AND REFERENCE WINDOW
* The ramp and the reference window of the digital auto-zero conv testbenches at the same gain. gain (1, 2 or 4)
* has no default and must come from the run (signoff's --at gain=4, or a row's at), so that a
* run without it stops instead of converting at gain 1. ngspice 45 drops a parameter named
* last, so the ramp's last step is ramp_last.
.param ramp_last={gain > 1 ? 31 : 15}
.param lsb={0.8/1024/gain}
.param ref_first={gain > 2 ? 39 : gain > 1 ? 37 : 21} ref_len={gain > 2 ? 26 : 20}
.func bit(x, n) {floor(x/pwr(2, n)) - 2*floor(x/pwr(2, n + 1))}

* SIGNAL WINDOW
* The dark signal trips about where the reference does, so its window runs from 8 counts above
* the reference window's first count to 8 below its last, stopping at count 0.
.param sig_first={ref_first+8}
.param sig_len={min(ref_len+16, sig_first+1)}

* TIMING
* The reference window opens seq_ref_conv clocks after the start and the signal window
* seq_daz(ref_len) + seq_conv clocks after it.
.param n1=1
.param ref_open={n1+seq_ref_conv} ref_close={ref_open+ref_len+seq_tail}
.param sig_open={n1+seq_daz(ref_len)+seq_conv}
.param nend={sig_open+sig_len+8}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.8
rvcm vcmsrc vcm 200
cvcm vcm 0 2p
ibias vdd ibias 2u
cibias ibias 0 1p

* CLOCK AND CONTROL
vclk clk 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
* The reset lifts with the start, half a clock before the edge that takes it.
vreset rst_n 0 pwl(0 0 {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd})
vstart start 0 pwl(0 0 {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd} {(n1+0.5)*tclk} {vddd} {(n1+0.5)*tclk+100p} 0)
xwindow ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 vddd 0
+ lc_bench_window start={1023-sig_first} length={sig_len}
vdaz daz 0 {vddd}
vrf0 rf0 0 {vddd*bit(ref_first,0)}
vrf1 rf1 0 {vddd*bit(ref_first,1)}
vrf2 rf2 0 {vddd*bit(ref_first,2)}
vrf3 rf3 0 {vddd*bit(ref_first,3)}
vrf4 rf4 0 {vddd*bit(ref_first,4)}
vrf5 rf5 0 {vddd*bit(ref_first,5)}
vrl0 rl0 0 {vddd*bit(ref_len,0)}
vrl1 rl1 0 {vddd*bit(ref_len,1)}
vrl2 rl2 0 {vddd*bit(ref_len,2)}
vrl3 rl3 0 {vddd*bit(ref_len,3)}
vrl4 rl4 0 {vddd*bit(ref_len,4)}
vrl5 rl5 0 {vddd*bit(ref_len,5)}

xlogic clk rst_n start cmp ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ daz rf0 rf1 rf2 rf3 rf4 rf5 rl0 rl1 rl2 rl3 rl4 rl5
+ rs ss rr sr azp azn azo tx conv valid flag
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vddd 0 lc_bench_logic_modes

* PIXEL
* Dark: the signal level equals the reset level.
vpix pix 0 {vrst}
rpix pix col 4k
ccol col 0 1p

* RAMP
* As in the conv testbench: rampp sits cnt - ramp_last LSB below rampn.
brampp rampsrc 0 v={vrampn - lsb*(v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4)
+ + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9) - ramp_last*vddd)/vddd}
rrampp rampsrc rampp 500
crampp rampp 0 1p
vrampn rampnsrc 0 {vrampn}
rrampn rampnsrc rampn 500
crampn rampn 0 1p

* COLUMN
xcol col rampp rampn vcm ibias clk rs ss rr sr azp azn azo conv cmp vddd vdd 0 liftcolumn

* READOUT
bcode code 0 v={(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
+ + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9))/vddd}
bcount count 0 v={(v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4) + 32*v(cnt5)
+ + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9))/vddd}

.save v(code) v(count) v(valid) v(flag) v(cmp)
.tran 0.2n {nend*tclk}

* REFERENCE TRIP
* cmp is cleared outside the compare phase and first rises half a clock before the edge that
* stores the count, so the count at its first rise in the reference window is the stored one.
.meas tran ref_count find v(count) when v(cmp)={vddd/2} rise=1 from={ref_open*tclk} to={ref_close*tclk}
.meas tran ref_trip_s when v(cmp)={vddd/2} rise=1 from={ref_open*tclk} to={ref_close*tclk}
.meas tran ref_clock param={floor((ref_trip_s - ref_open*tclk)/tclk)}
.meas tran ref_first_count param={ref_first}
.meas tran ref_len_counts param={ref_len}
.meas tran code_1 find v(code) at={(nend-1)*tclk}
.meas tran valid_1 find v(valid) at={(nend-1)*tclk}
.meas tran flag_1 find v(flag) at={(nend-1)*tclk}
.meas tran gain_mode param={gain}
.meas tran last_step param={ramp_last}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
