* liftcolumn trip shift under supply ripple and ground bounce, mid-scale pixel on a fine ramp

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/sequence.sp
.include $ROOT/benches/lib/window.sp

* Solver aids. A vss droop run at ss_cold stopped with "timestep too small" while the
* latch resolved, with abstol alone. 1e15 Ohm from every node to ground carries it
* through, and leaks 1 fA a volt, four decades under the plates' leakage budget.
* chgtol=1e-16 carried it as well but doubled every run.
.option abstol=1e-13 rshunt=1e15

.param vddd=1.2
.param tclk=10n
.param lsb={0.8/1024}
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}

* RAMPS
* Conversion 1 only finds the trip. It runs 20 clocks at 3/8 LSB a clock, from 1.5 LSB below to
* 5.6 LSB above the ideal trip of a mid-scale level. That holds four sigma of offset about the
* stored trip at every corner, with room for the steeper ramp's longer lag. Conversions 2 to 6
* run 22 clocks at 1/8 LSB a clock, centred on that trip, which leaves 1.25 LSB either way of
* the middle. Conversion 2 is the clean reference for the other four.
.param level=500.3
.param fine={lsb/8}
.param coarse=3 zero=1019 window=20
.param track=22
.param span={seq_conv+window+8} track_span={seq_conv+track+8}
.param n1=4 n2={n1+span} n3={n2+track_span} n4={n3+track_span} n5={n4+track_span} n6={n5+track_span}
.param nend={n6+track_span}
.func bit(x, n) {floor(x/pwr(2, n)) - 2*floor(x/pwr(2, n + 1))}

* RIPPLE AND BOUNCE
* 40 mV peak to peak at 100 MHz through 10 Ohm of grid, edges edge after the clock's. The
* centred square is high in the clock's high half and runs from a few clocks before its
* conversion to a few clocks before the next, so auto-zero stores part of it. The droop is the
* counter's own, from the first decrement of cnt on, as the supply collapsing in each high
* half: vdd falls 40 mV, or vss rises 40 mV. Conversions: 1 and 2 clean, 3 centred on vdd,
* 4 droop on vdd, 5 centred on vss, 6 droop on vss.
.param edge=0
.param tvdd_centred={(n3-5)*tclk} tvdd_centred_end={(n4-3)*tclk}
.param tvdd_droop={(n4+seq_conv+1)*tclk} tvdd_droop_end={(n5-3)*tclk}
.param tvss_centred={(n5-5)*tclk} tvss_centred_end={(n6-3)*tclk}
.param tvss_droop={(n6+seq_conv+1)*tclk}

* SUPPLIES AND REFERENCES
vsquare square 0 pulse(0 1 {edge} 100p 100p {tclk/2-100p} {tclk})
vvdd_centred vdd_centred 0 pwl(0 0 {tvdd_centred+edge-2n} 0 {tvdd_centred+edge-1n} 1 {tvdd_centred_end+edge-2n} 1 {tvdd_centred_end+edge-1n} 0)
vvdd_droop vdd_droop 0 pwl(0 0 {tvdd_droop+edge-2n} 0 {tvdd_droop+edge-1n} 1 {tvdd_droop_end+edge-2n} 1 {tvdd_droop_end+edge-1n} 0)
vvss_centred vss_centred 0 pwl(0 0 {tvss_centred+edge-2n} 0 {tvss_centred+edge-1n} 1 {tvss_centred_end+edge-2n} 1 {tvss_centred_end+edge-1n} 0)
vvss_droop vss_droop 0 pwl(0 0 {tvss_droop+edge-2n} 0 {tvss_droop+edge-1n} 1)

vdd vddclean 0 {vdd}
bvdd_ripple vddsrc vddclean v={0.04*((v(square) - 0.5)*v(vdd_centred) - v(square)*v(vdd_droop))}
rvdd_grid vddsrc vdd 10
bvss_bounce vsssrc 0 v={0.04*((v(square) - 0.5)*v(vss_centred) + v(square)*v(vss_droop))}
rvss_grid vsssrc vss 10
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.8
rvcm vcmsrc vcm 200
cvcm vcm 0 2p
ibias vdd ibias 2u
cibias ibias 0 1p

* CLOCK AND CONTROL
vclk clk 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
vreset rst_n 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk+100p} {vddd})
vstart start 0 pwl(0 0 {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd} {(n1+0.5)*tclk} {vddd} {(n1+0.5)*tclk+100p} 0
+ {(n2-0.5)*tclk} 0 {(n2-0.5)*tclk+100p} {vddd} {(n2+0.5)*tclk} {vddd} {(n2+0.5)*tclk+100p} 0
+ {(n3-0.5)*tclk} 0 {(n3-0.5)*tclk+100p} {vddd} {(n3+0.5)*tclk} {vddd} {(n3+0.5)*tclk+100p} 0
+ {(n4-0.5)*tclk} 0 {(n4-0.5)*tclk+100p} {vddd} {(n4+0.5)*tclk} {vddd} {(n4+0.5)*tclk+100p} 0
+ {(n5-0.5)*tclk} 0 {(n5-0.5)*tclk+100p} {vddd} {(n5+0.5)*tclk} {vddd} {(n5+0.5)*tclk+100p} 0
+ {(n6-0.5)*tclk} 0 {(n6-0.5)*tclk+100p} {vddd} {(n6+0.5)*tclk} {vddd} {(n6+0.5)*tclk+100p} 0)

* WINDOWS
* Every window starts at count 1023. The length switches to the tracked one after the first
* start has latched it, and carries half a count so that floor() never sits on an integer.
xwindow ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 wlx0 wlx1 wlx2 wlx3 wlx4 wlx5 wlx6 wlx7 wlx8 wlx9 wlx10 vddd 0
+ lc_bench_window start=0 length=0
vlength length 0 pwl(0 {window+0.5} {(n2-3)*tclk} {window+0.5} {(n2-3)*tclk+1n} {track+0.5})
bwl0 wl0 0 v={vddd*bit(v(length), 0)}
bwl1 wl1 0 v={vddd*bit(v(length), 1)}
bwl2 wl2 0 v={vddd*bit(v(length), 2)}
bwl3 wl3 0 v={vddd*bit(v(length), 3)}
bwl4 wl4 0 v={vddd*bit(v(length), 4)}
bwl5 wl5 0 v={vddd*bit(v(length), 5)}
bwl6 wl6 0 v={vddd*bit(v(length), 6)}
bwl7 wl7 0 v={vddd*bit(v(length), 7)}
bwl8 wl8 0 v={vddd*bit(v(length), 8)}
bwl9 wl9 0 v={vddd*bit(v(length), 9)}
bwl10 wl10 0 v={vddd*bit(v(length), 10)}

xlogic clk rst_n start cmp ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ rs ss rr sr azp azn azo tx conv valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vddd 0 lc_bench_logic

* PIXEL
* Every conversion sees the same level, transferred at the sequencer's tx clock of each.
vpix pix 0 pwl(0 {vrst}
+ {(n1+seq_tx)*tclk} {vrst} {(n1+seq_tx)*tclk+1n} {vrst-level*lsb} {(n2-1)*tclk} {vrst-level*lsb} {(n2-1)*tclk+1n} {vrst}
+ {(n2+seq_tx)*tclk} {vrst} {(n2+seq_tx)*tclk+1n} {vrst-level*lsb} {(n3-1)*tclk} {vrst-level*lsb} {(n3-1)*tclk+1n} {vrst}
+ {(n3+seq_tx)*tclk} {vrst} {(n3+seq_tx)*tclk+1n} {vrst-level*lsb} {(n4-1)*tclk} {vrst-level*lsb} {(n4-1)*tclk+1n} {vrst}
+ {(n4+seq_tx)*tclk} {vrst} {(n4+seq_tx)*tclk+1n} {vrst-level*lsb} {(n5-1)*tclk} {vrst-level*lsb} {(n5-1)*tclk+1n} {vrst}
+ {(n5+seq_tx)*tclk} {vrst} {(n5+seq_tx)*tclk+1n} {vrst-level*lsb} {(n6-1)*tclk} {vrst-level*lsb} {(n6-1)*tclk+1n} {vrst}
+ {(n6+seq_tx)*tclk} {vrst} {(n6+seq_tx)*tclk+1n} {vrst-level*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP
* The ramp reaches its ideal at count zero. From the second start on it steps 1/8 LSB and its
* zero count is moved so that the clean trip sits in the middle of the tracked window: a switch
* samples conversion 1's code onto 1 pF half a clock before the second start, and holds it.
* Conversion 1 stores its trip a few fine steps past the reference's, and the centring takes
* off lag of them. At tt 8 mismatch samples read 2 to 5 steps past (3.4 on average), well under
* the 9 that four counts of latency would give on the steeper ramp, so the value is measured.
* With it the reference read 1009 to 1014 against the window's middle of 1012 on 8 samples at
* each of tt, ss_cold and ff_hot.
.param lag=3
bcentre centre 0 v={1023 - track/2 + coarse*(zero - v(code)) - lag}
stracking centre held tracking 0 tracking_switch
.model tracking_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
ctracking held 0 1p
vtracking tracking 0 pwl(0 0 {(n2-1.5)*tclk} 0 {(n2-1.5)*tclk+100p} 1 {(n2-1)*tclk} 1 {(n2-1)*tclk+100p} 0)
bzero zeroline 0 v={time < (n2-0.5)*tclk ? zero : v(held)}
bslope slope 0 v={time < (n2-0.5)*tclk ? coarse : 1}
brampp rampsrc 0 v={vrampn - level*lsb - fine*v(slope)*((v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3)
+ + 16*v(cnt4) + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9))/vddd - v(zeroline))}
rrampp rampsrc rampp 500
crampp rampp 0 1p
vrampn rampnsrc 0 {vrampn}
rrampn rampnsrc rampn 500
crampn rampn 0 1p

* COLUMN
xcol col rampp rampn vcm ibias clk rs ss rr sr azp azn azo conv cmp vddd vdd vss liftcolumn

* READOUT
bcode code 0 v={(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
+ + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9))/vddd}

.save v(code) v(valid) v(zeroline)
.tran 0.2n {nend*tclk}

.meas tran code_1 find v(code) at={(n2-1)*tclk}
.meas tran valid_1 find v(valid) at={(n2-1)*tclk}
.meas tran code_2 find v(code) at={(n3-1)*tclk}
.meas tran valid_2 find v(valid) at={(n3-1)*tclk}
.meas tran code_3 find v(code) at={(n4-1)*tclk}
.meas tran valid_3 find v(valid) at={(n4-1)*tclk}
.meas tran code_4 find v(code) at={(n5-1)*tclk}
.meas tran valid_4 find v(valid) at={(n5-1)*tclk}
.meas tran code_5 find v(code) at={(n6-1)*tclk}
.meas tran valid_5 find v(valid) at={(n6-1)*tclk}
.meas tran code_6 find v(code) at={(nend-1)*tclk}
.meas tran valid_6 find v(valid) at={(nend-1)*tclk}
.meas tran zero_count param={zero}
.meas tran first_count param={1023}
.meas tran window_counts param={window}
.meas tran step_mv param={coarse*fine*1e3}
.meas tran track_zero_count find v(zeroline) at={(nend-1)*tclk}
.meas tran track_window_counts param={track}
.meas tran track_step_mv param={fine*1e3}
.meas tran lsb_mv param={lsb*1e3}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
