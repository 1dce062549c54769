* liftcolumn residual offset after auto-zero, dark pixel on a fine ramp

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/sequence.sp
.include $ROOT/benches/lib/window.sp

.param vddd=1.2
.param tclk=10n
.param lsb={0.8/1024}
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}

* FINE RAMP
* 1/8 LSB a clock over 45 clocks, from 1.4 LSB below to 4.1 LSB above the dark trip. The
* ideal trip is the count where the ramp first reaches rampn. On the extracted core the
* samples store their count about 1.1 mV (1.4 LSB) past it, four counts of latency and the
* plates' charge, with a sigma of up to 0.52 mV at ff_hot, so the window holds four sigma
* either side of that.
.param fine={lsb/8} zero=1012 window=45
.param n1=1 nend={n1+seq_conv+window+8}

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
* The reset lifts with the first start, half a clock before the edge that takes it. The
* column rests at its operating point until then, so no idle clocks go before it.
vreset rst_n 0 pwl(0 0 {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd})
vstart start 0 pwl(0 0 {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd} {(n1+0.5)*tclk} {vddd} {(n1+0.5)*tclk+100p} 0)
xwindow ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 vddd 0
+ lc_bench_window start=0 length={window}

xlogic clk rst_n start cmp ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ rs ss rr sr azp azn azo tx conv valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vddd 0 lc_bench_logic

* PIXEL
* Dark: the signal level equals the reset level.
vpix pix 0 {vrst}
rpix pix col 4k
ccol col 0 1p

* RAMP
brampp rampsrc 0 v={vrampn - fine*((v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4)
+ + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9))/vddd - zero)}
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

.save v(code) v(valid)
.tran 0.2n {nend*tclk}

.meas tran code_1 find v(code) at={(nend-1)*tclk}
.meas tran valid_1 find v(valid) at={(nend-1)*tclk}
.meas tran zero_count param={zero}
.meas tran first_count param={1023}
.meas tran window_counts param={window}
.meas tran step_mv param={fine*1e3}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
