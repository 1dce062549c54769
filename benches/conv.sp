* liftcolumn conversion of three pixel levels in 128-count windows

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/sequence.sp

.param vddd=1.2
.param tclk=10n
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}


* GAIN AND MODE
* The ramp's full scale is 0.8 V over the gain, and its last step lies `ramp_last` LSB past rampn.
* At gains 2 and 4 the reference window needs more counts past the ramp's zero than the
* 15 that gain 1 leaves. Conversion k runs in digital auto-zero where dazk is 1, with the
* reference window from count ref_first for ref_len counts. ngspice 45 drops a parameter
* named last without a word, so the ramp's last step is ramp_last.
.param gain=1 ramp_last={gain > 1 ? 31 : 15}
.param lsb={0.8/1024/gain}
.param daz1=0 daz2=0 daz3=0
* The reference windows default to those centred on the refwin testbench's mean
* reference trip at each gain (benches/conv_daz.sp, conv_gain2.sp, conv_gain4.sp).
.param ref_first={gain > 2 ? 39 : (gain > 1 ? 37 : 21)} ref_len={gain > 2 ? 26 : 20}

* PIXEL LEVELS AND WINDOWS
* A level is the pixel's signal below its reset level, in LSB. The window
* start puts the ideal trip step ceil(1008 - level) well inside the window.
.param level1=960.7 start1=0
.param level2=500.3 start2=448
.param level3=40.5 start3=896
.param window=128

* Conversion k starts at clock 4 plus the spans of those before it, and its pixel transfers
* seq_daz clocks later where it has a reference conversion.
.param span={seq_conv+window+8}
.param lag1={daz1*seq_daz(ref_len)} lag2={daz2*seq_daz(ref_len)} lag3={daz3*seq_daz(ref_len)}
.param n1=4 n2={n1+span+lag1} n3={n2+span+lag2} nend={n3+span+lag3}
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
+ {(n2-0.5)*tclk} 0 {(n2-0.5)*tclk+100p} {vddd} {(n2+0.5)*tclk} {vddd} {(n2+0.5)*tclk+100p} 0
+ {(n3-0.5)*tclk} 0 {(n3-0.5)*tclk+100p} {vddd} {(n3+0.5)*tclk} {vddd} {(n3+0.5)*tclk+100p} 0)

* Window start bits change a few clocks before each start.
.param t2={(n2-5)*tclk} t3={(n3-5)*tclk}
vws0 ws0 0 pwl(0 {vddd*bit(start1,0)} {t2} {vddd*bit(start1,0)} {t2+100p} {vddd*bit(start2,0)} {t3} {vddd*bit(start2,0)} {t3+100p} {vddd*bit(start3,0)})
vws1 ws1 0 pwl(0 {vddd*bit(start1,1)} {t2} {vddd*bit(start1,1)} {t2+100p} {vddd*bit(start2,1)} {t3} {vddd*bit(start2,1)} {t3+100p} {vddd*bit(start3,1)})
vws2 ws2 0 pwl(0 {vddd*bit(start1,2)} {t2} {vddd*bit(start1,2)} {t2+100p} {vddd*bit(start2,2)} {t3} {vddd*bit(start2,2)} {t3+100p} {vddd*bit(start3,2)})
vws3 ws3 0 pwl(0 {vddd*bit(start1,3)} {t2} {vddd*bit(start1,3)} {t2+100p} {vddd*bit(start2,3)} {t3} {vddd*bit(start2,3)} {t3+100p} {vddd*bit(start3,3)})
vws4 ws4 0 pwl(0 {vddd*bit(start1,4)} {t2} {vddd*bit(start1,4)} {t2+100p} {vddd*bit(start2,4)} {t3} {vddd*bit(start2,4)} {t3+100p} {vddd*bit(start3,4)})
vws5 ws5 0 pwl(0 {vddd*bit(start1,5)} {t2} {vddd*bit(start1,5)} {t2+100p} {vddd*bit(start2,5)} {t3} {vddd*bit(start2,5)} {t3+100p} {vddd*bit(start3,5)})
vws6 ws6 0 pwl(0 {vddd*bit(start1,6)} {t2} {vddd*bit(start1,6)} {t2+100p} {vddd*bit(start2,6)} {t3} {vddd*bit(start2,6)} {t3+100p} {vddd*bit(start3,6)})
vws7 ws7 0 pwl(0 {vddd*bit(start1,7)} {t2} {vddd*bit(start1,7)} {t2+100p} {vddd*bit(start2,7)} {t3} {vddd*bit(start2,7)} {t3+100p} {vddd*bit(start3,7)})
vws8 ws8 0 pwl(0 {vddd*bit(start1,8)} {t2} {vddd*bit(start1,8)} {t2+100p} {vddd*bit(start2,8)} {t3} {vddd*bit(start2,8)} {t3+100p} {vddd*bit(start3,8)})
vws9 ws9 0 pwl(0 {vddd*bit(start1,9)} {t2} {vddd*bit(start1,9)} {t2+100p} {vddd*bit(start2,9)} {t3} {vddd*bit(start2,9)} {t3+100p} {vddd*bit(start3,9)})
vwl0 wl0 0 {vddd*bit(window,0)}
vwl1 wl1 0 {vddd*bit(window,1)}
vwl2 wl2 0 {vddd*bit(window,2)}
vwl3 wl3 0 {vddd*bit(window,3)}
vwl4 wl4 0 {vddd*bit(window,4)}
vwl5 wl5 0 {vddd*bit(window,5)}
vwl6 wl6 0 {vddd*bit(window,6)}
vwl7 wl7 0 {vddd*bit(window,7)}
vwl8 wl8 0 {vddd*bit(window,8)}
vwl9 wl9 0 {vddd*bit(window,9)}
vwl10 wl10 0 {vddd*bit(window,10)}
vdaz daz 0 pwl(0 {vddd*daz1} {t2} {vddd*daz1} {t2+100p} {vddd*daz2} {t3} {vddd*daz2} {t3+100p} {vddd*daz3})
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
* Source follower behind 4 kOhm on 1 pF of column line. The transfer edge is
* timed to the sequencer's tx clock of each conversion, and tx_err_ns below checks that the
* sequencer agrees.
vpix pix 0 pwl(0 {vrst}
+ {(n1+lag1+seq_tx)*tclk} {vrst} {(n1+lag1+seq_tx)*tclk+1n} {vrst-level1*lsb} {(n2-1)*tclk} {vrst-level1*lsb} {(n2-1)*tclk+1n} {vrst}
+ {(n2+lag2+seq_tx)*tclk} {vrst} {(n2+lag2+seq_tx)*tclk+1n} {vrst-level2*lsb} {(n3-1)*tclk} {vrst-level2*lsb} {(n3-1)*tclk+1n} {vrst}
+ {(n3+lag3+seq_tx)*tclk} {vrst} {(n3+lag3+seq_tx)*tclk+1n} {vrst-level3*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP
* A global ramp generator steps with the column counter: rampp sits 1023 - ramp_last - s LSB
* below rampn at step s, and cnt = 1023 - s. rampn is static, 20 mV above reset.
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

.save v(code) v(valid) v(flag) v(tx) v(cmp) i(vdd) i(vddd)
.tran 0.2n {nend*tclk}

.meas tran code_1 find v(code) at={(n2-1)*tclk}
.meas tran code_2 find v(code) at={(n3-1)*tclk}
.meas tran code_3 find v(code) at={(nend-1)*tclk}
.meas tran valid_1 find v(valid) at={(n2-1)*tclk}
.meas tran valid_2 find v(valid) at={(n3-1)*tclk}
.meas tran valid_3 find v(valid) at={(nend-1)*tclk}
.meas tran flag_1 find v(flag) at={(n2-1)*tclk}
.meas tran flag_2 find v(flag) at={(n3-1)*tclk}
.meas tran flag_3 find v(flag) at={(nend-1)*tclk}
.meas tran daz_1 param={daz1}
.meas tran daz_2 param={daz2}
.meas tran daz_3 param={daz3}
.meas tran gain_mode param={gain}
.meas tran last_step param={ramp_last}
.meas tran level_1 param={level1}
.meas tran level_2 param={level2}
.meas tran level_3 param={level3}
.meas tran ttx_1 when v(tx)={vddd/2} rise=1
.meas tran tx_err_ns param={(ttx_1 - (n1+lag1+seq_tx)*tclk)*1e9}
.meas tran ivdd avg i(vdd) from={n2*tclk} to={n3*tclk}
.meas tran ivddd avg i(vddd) from={n2*tclk} to={n3*tclk}
.meas tran power_uw param={-(ivdd*vdd + ivddd*vddd)*1e6}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
