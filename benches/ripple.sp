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

* FINE RAMP
* 1/8 LSB a clock. The clean conversion's window runs 45 clocks from 1.4 LSB below to 4.1 LSB
* above the ideal trip of a mid-scale level, which holds four sigma of offset about the stored
* trip at every corner (about 1.4 LSB past the ideal with the column's latency). The four
* rippled conversions run 28 clocks centred on the clean trip, which the bench holds from the
* first code, so each sees a shift of up to 1.75 LSB either way.
.param level=500.3
.param fine={lsb/8} zero=1012 window=45 track=28
.param span={seq_conv+window+8} track_span={seq_conv+track+8}
.param n1=4 n2={n1+span} n3={n2+track_span} n4={n3+track_span} n5={n4+track_span} nend={n5+track_span}
.func bit(x, n) {floor(x/pwr(2, n)) - 2*floor(x/pwr(2, n + 1))}

* RIPPLE AND BOUNCE
* 40 mV peak to peak at 100 MHz through 10 Ohm of grid, edges edge after the clock's. The
* centred square is high in the clock's high half and runs from a few clocks before its
* conversion to a few clocks before the next, so auto-zero stores part of it. The droop is the
* counter's own, from the first decrement of cnt on, as the supply collapsing in each high
* half: vdd falls 40 mV, or vss rises 40 mV. Conversions: 1 clean, 2 centred on vdd, 3 droop
* on vdd, 4 centred on vss, 5 droop on vss.
.param edge=0
.param tvdd_centred={(n2-5)*tclk} tvdd_centred_end={(n3-3)*tclk}
.param tvdd_droop={(n3+seq_conv+1)*tclk} tvdd_droop_end={(n4-3)*tclk}
.param tvss_centred={(n4-5)*tclk} tvss_centred_end={(n5-3)*tclk}
.param tvss_droop={(n5+seq_conv+1)*tclk}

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
+ {(n5-0.5)*tclk} 0 {(n5-0.5)*tclk+100p} {vddd} {(n5+0.5)*tclk} {vddd} {(n5+0.5)*tclk+100p} 0)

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
+ {(n5+seq_tx)*tclk} {vrst} {(n5+seq_tx)*tclk+1n} {vrst-level*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP
* The ramp reaches its ideal at count zero. For the tracked conversions the zero count is
* moved so that the clean code sits in the middle of their window: a switch samples the
* clean code onto 1 pF half a clock before the second start, and holds it.
bcentre centre 0 v={1023 - track/2 + zero - v(code)}
stracking centre held tracking 0 tracking_switch
.model tracking_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
ctracking held 0 1p
vtracking tracking 0 pwl(0 0 {(n2-1.5)*tclk} 0 {(n2-1.5)*tclk+100p} 1 {(n2-1)*tclk} 1 {(n2-1)*tclk+100p} 0)
bzero zeroline 0 v={time < (n2-0.5)*tclk ? zero : v(held)}
brampp rampsrc 0 v={vrampn - level*lsb - fine*((v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4)
+ + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9))/vddd - v(zeroline))}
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
.meas tran code_5 find v(code) at={(nend-1)*tclk}
.meas tran valid_5 find v(valid) at={(nend-1)*tclk}
.meas tran zero_count param={zero}
.meas tran first_count param={1023}
.meas tran window_counts param={window}
.meas tran track_zero_count find v(zeroline) at={(nend-1)*tclk}
.meas tran track_window_counts param={track}
.meas tran step_mv param={fine*1e3}
.meas tran lsb_mv param={lsb*1e3}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
