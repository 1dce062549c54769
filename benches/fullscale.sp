* liftcolumn dark level over a full 1024-count conversion and in its 80-count window

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/sequence.sp

.param vddd=1.2
.param tclk=10n
.param lsb={0.8/1024}
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}

* LEVEL AND CONVERSIONS
* A dark level in LSB below reset (negative above it). The window from 944
* holds the ideal trip of every level from -15 to 64 LSB. The window
* conversion comes first, then the full one from step 0.
.param level=0
.param start1=944 window1=80 start2=0 window2=1024
.param n1=4 n2={n1+seq_conv+window1+8} nend={n2+seq_conv+window2+8}
.param tend1={(n1+seq_conv+window1+3)*tclk} tend2={(n2+seq_conv+window2+3)*tclk}
.func bit(x, n) {floor(x/pwr(2, n)) - 2*floor(x/pwr(2, n + 1))}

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
vreset rst_n 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk+100p} {vddd})
vstart start 0 pwl(0 0
+ {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd} {(n1+0.5)*tclk} {vddd} {(n1+0.5)*tclk+100p} 0
+ {(n2-0.5)*tclk} 0 {(n2-0.5)*tclk+100p} {vddd} {(n2+0.5)*tclk} {vddd} {(n2+0.5)*tclk+100p} 0)

* Window inputs change a few clocks before the second start.
.param tw={(n2-5)*tclk}
vws0 ws0 0 pwl(0 {vddd*bit(start1,0)} {tw} {vddd*bit(start1,0)} {tw+100p} {vddd*bit(start2,0)})
vws1 ws1 0 pwl(0 {vddd*bit(start1,1)} {tw} {vddd*bit(start1,1)} {tw+100p} {vddd*bit(start2,1)})
vws2 ws2 0 pwl(0 {vddd*bit(start1,2)} {tw} {vddd*bit(start1,2)} {tw+100p} {vddd*bit(start2,2)})
vws3 ws3 0 pwl(0 {vddd*bit(start1,3)} {tw} {vddd*bit(start1,3)} {tw+100p} {vddd*bit(start2,3)})
vws4 ws4 0 pwl(0 {vddd*bit(start1,4)} {tw} {vddd*bit(start1,4)} {tw+100p} {vddd*bit(start2,4)})
vws5 ws5 0 pwl(0 {vddd*bit(start1,5)} {tw} {vddd*bit(start1,5)} {tw+100p} {vddd*bit(start2,5)})
vws6 ws6 0 pwl(0 {vddd*bit(start1,6)} {tw} {vddd*bit(start1,6)} {tw+100p} {vddd*bit(start2,6)})
vws7 ws7 0 pwl(0 {vddd*bit(start1,7)} {tw} {vddd*bit(start1,7)} {tw+100p} {vddd*bit(start2,7)})
vws8 ws8 0 pwl(0 {vddd*bit(start1,8)} {tw} {vddd*bit(start1,8)} {tw+100p} {vddd*bit(start2,8)})
vws9 ws9 0 pwl(0 {vddd*bit(start1,9)} {tw} {vddd*bit(start1,9)} {tw+100p} {vddd*bit(start2,9)})
vwl0 wl0 0 pwl(0 {vddd*bit(window1,0)} {tw} {vddd*bit(window1,0)} {tw+100p} {vddd*bit(window2,0)})
vwl1 wl1 0 pwl(0 {vddd*bit(window1,1)} {tw} {vddd*bit(window1,1)} {tw+100p} {vddd*bit(window2,1)})
vwl2 wl2 0 pwl(0 {vddd*bit(window1,2)} {tw} {vddd*bit(window1,2)} {tw+100p} {vddd*bit(window2,2)})
vwl3 wl3 0 pwl(0 {vddd*bit(window1,3)} {tw} {vddd*bit(window1,3)} {tw+100p} {vddd*bit(window2,3)})
vwl4 wl4 0 pwl(0 {vddd*bit(window1,4)} {tw} {vddd*bit(window1,4)} {tw+100p} {vddd*bit(window2,4)})
vwl5 wl5 0 pwl(0 {vddd*bit(window1,5)} {tw} {vddd*bit(window1,5)} {tw+100p} {vddd*bit(window2,5)})
vwl6 wl6 0 pwl(0 {vddd*bit(window1,6)} {tw} {vddd*bit(window1,6)} {tw+100p} {vddd*bit(window2,6)})
vwl7 wl7 0 pwl(0 {vddd*bit(window1,7)} {tw} {vddd*bit(window1,7)} {tw+100p} {vddd*bit(window2,7)})
vwl8 wl8 0 pwl(0 {vddd*bit(window1,8)} {tw} {vddd*bit(window1,8)} {tw+100p} {vddd*bit(window2,8)})
vwl9 wl9 0 pwl(0 {vddd*bit(window1,9)} {tw} {vddd*bit(window1,9)} {tw+100p} {vddd*bit(window2,9)})
vwl10 wl10 0 pwl(0 {vddd*bit(window1,10)} {tw} {vddd*bit(window1,10)} {tw+100p} {vddd*bit(window2,10)})

xlogic clk rst_n start cmp ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ rs ss rr sr azp azn azo tx conv valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vddd 0 lc_bench_logic

* PIXEL
* The same level in both conversions, transferred at the sequencer's tx clock of each.
vpix pix 0 pwl(0 {vrst}
+ {(n1+seq_tx)*tclk} {vrst} {(n1+seq_tx)*tclk+1n} {vrst-level*lsb} {(n2-1)*tclk} {vrst-level*lsb} {(n2-1)*tclk+1n} {vrst}
+ {(n2+seq_tx)*tclk} {vrst} {(n2+seq_tx)*tclk+1n} {vrst-level*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP
brampp rampsrc 0 v={vrampn - lsb*(v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4)
+ + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9) - 15*vddd)/vddd}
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

* STORED NODES
* Both conversions end on the same ramp step with the same sampled level, so
* the differences below, taken on the last held count of each, are what the
* longer conversion lost from the top plates, from Caz and from the second
* stage's storage.
bplates plates 0 v={v(xcol.inp) - v(xcol.inn)}
bcaz caz 0 v={v(xcol.in2p) - v(xcol.in2n) - v(xcol.xcore.outp) + v(xcol.xcore.outn)}
bcaz2 caz2 0 v={v(xcol.o2p) - v(xcol.o2n) - v(xcol.xgain2.d2p) + v(xcol.xgain2.d2n)}

.save v(code) v(valid) v(plates) v(caz) v(caz2)
.tran 0.2n {nend*tclk}

.meas tran code_window find v(code) at={(n2-1)*tclk}
.meas tran valid_window find v(valid) at={(n2-1)*tclk}
.meas tran code_full find v(code) at={(nend-1)*tclk}
.meas tran valid_full find v(valid) at={(nend-1)*tclk}
.meas tran level_lsb param={level}
.meas tran plates_window find v(plates) at={tend1}
.meas tran plates_full find v(plates) at={tend2}
.meas tran caz_window find v(caz) at={tend1}
.meas tran caz_full find v(caz) at={tend2}
.meas tran caz2_window find v(caz2) at={tend1}
.meas tran caz2_full find v(caz2) at={tend2}
.meas tran drift_plates_mv param={(plates_full - plates_window)*1e3}
.meas tran drift_caz_mv param={(caz_full - caz_window)*1e3}
.meas tran drift_caz2_mv param={(caz2_full - caz2_window)*1e3}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
