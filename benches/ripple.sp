* liftcolumn trip shift under supply ripple and the counter's droop, mid-scale pixel on a fine ramp

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/window.sp

.param vddd=1.2
.param tclk=10n
.param lsb={0.8/1024}
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}


* FINE RAMP
* 1/8 LSB a clock over 60 clocks, from 3 LSB below to 4.4 LSB above the ideal trip of a
* mid-scale level. On the extracted core the trip is stored about 1.4 LSB past the ideal
* (four counts of latency and the top plates' charge), so the window leans up to hold
* 3 sigma of offset and the shift of either ripple.
.param level=500.3
.param fine={lsb/8} zero=999 window=60
.param span={64+window+8}
.param n1=10 n2={n1+span} n3={n2+span} nend={n3+span}

* RIPPLE
* 40 mV peak to peak at 100 MHz on the column supply through 10 Ohm of grid, edges on the
* clock's. The centred square is high in the clock's high half and runs from a few clocks
* before the second conversion to a few before the third, so auto-zero stores part of it.
* The droop is the counter's own: 0 to -40 mV in each high half, from the first decrement of
* cnt in the third conversion on, which pulls the mean supply down while the ramp runs.
.param tcentred={(n2-5)*tclk} tcentred_end={(n3-3)*tclk}
.param tdroop={(n3+65)*tclk}

* SUPPLIES AND REFERENCES
vdd vddclean 0 {vdd}
vsquare square 0 pulse(0 1 0 100p 100p {tclk/2-100p} {tclk})
vcentred centred 0 pwl(0 0 {tcentred-2n} 0 {tcentred-1n} 1 {tcentred_end-2n} 1 {tcentred_end-1n} 0)
vdroop droop 0 pwl(0 0 {tdroop-2n} 0 {tdroop-1n} 1)
bripple vddsrc vddclean v={0.04*((v(square) - 0.5)*v(centred) - v(square)*v(droop))}
rgrid vddsrc vdd 10
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.8
rvcm vcmsrc vcm 200
cvcm vcm 0 2p
ibias vdd ibias 2u
cibias ibias 0 1p

* CLOCK AND CONTROL
vclk clk 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
vreset rst_n 0 pwl(0 0 {5*tclk-tclk/2} 0 {5*tclk-tclk/2+100p} {vddd})
vstart start 0 pwl(0 0 {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd} {(n1+0.5)*tclk} {vddd} {(n1+0.5)*tclk+100p} 0
+ {(n2-0.5)*tclk} 0 {(n2-0.5)*tclk+100p} {vddd} {(n2+0.5)*tclk} {vddd} {(n2+0.5)*tclk+100p} 0
+ {(n3-0.5)*tclk} 0 {(n3-0.5)*tclk+100p} {vddd} {(n3+0.5)*tclk} {vddd} {(n3+0.5)*tclk+100p} 0)
xwindow ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 vddd 0
+ lc_bench_window start=0 length={window}

xlogic clk rst_n start cmp ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ rs ss rr sr azp azn azo tx conv valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vddd 0 lc_bench_logic

* PIXEL
* Every conversion sees the same level, transferred at clock 32 of each.
vpix pix 0 pwl(0 {vrst}
+ {(n1+32)*tclk} {vrst} {(n1+32)*tclk+1n} {vrst-level*lsb} {(n2-2)*tclk} {vrst-level*lsb} {(n2-2)*tclk+1n} {vrst}
+ {(n2+32)*tclk} {vrst} {(n2+32)*tclk+1n} {vrst-level*lsb} {(n3-2)*tclk} {vrst-level*lsb} {(n3-2)*tclk+1n} {vrst}
+ {(n3+32)*tclk} {vrst} {(n3+32)*tclk+1n} {vrst-level*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP
brampp rampsrc 0 v={vrampn - level*lsb - fine*((v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4)
+ + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9))/vddd - zero)}
rrampp rampsrc rampp 500
crampp rampp 0 1p
vrampn rampnsrc 0 {vrampn}
rrampn rampnsrc rampn 500
crampn rampn 0 1p

* COLUMN
xcol col rampp rampn vcm ibias clk rs ss rr sr azp azn azo cmp vddd vdd 0 liftcolumn

* READOUT
bcode code 0 v={(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
+ + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9))/vddd}

.save v(code) v(valid)
.tran 0.2n {nend*tclk}

.meas tran code_1 find v(code) at={(n2-1)*tclk}
.meas tran valid_1 find v(valid) at={(n2-1)*tclk}
.meas tran code_2 find v(code) at={(n3-1)*tclk}
.meas tran valid_2 find v(valid) at={(n3-1)*tclk}
.meas tran code_3 find v(code) at={(nend-1)*tclk}
.meas tran valid_3 find v(valid) at={(nend-1)*tclk}
.meas tran zero_count param={zero}
.meas tran first_count param={1023}
.meas tran window_counts param={window}
.meas tran step_mv param={fine*1e3}
.meas tran lsb_mv param={lsb*1e3}
.end
