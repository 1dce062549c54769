* liftcolumn comparator delay at 1 LSB a clock, timed from the sample's own trip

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

* RAMPS
* The first conversion finds this sample's own trip on a ramp of 1/16 LSB a
* clock, -1.8 to +3.6 LSB about the ideal trip after the four clocks that the
* crossing search skips, which holds four sigma of offset at ff_hot either side
* of the mean trip, about 0.9 LSB past the ideal. The second runs at 1 LSB a
* clock, -32 to +11 LSB about the ideal trip, and is timed against the line
* through its step midpoints. The second stage's output sits at its limit
* from about 25 LSB below the trip, so the crossing is timed as in a full
* conversion.
.param level=500.3
.param fine={lsb/16} zero1=990 window1=92
.param zero2=991 window2=44

* CONVERSION STARTS
* The second start waits 12 idle clocks. The release at the end of the first conversion kicks
* the plates and clamps the preamplifier, which then recovers with about 42 ns while it drives
* Caz. With azo opening 18 clocks after the release, the output was still 7.7 mV off at
* ss_cold, and the second conversion tripped about 0.45 mV away from the first, which starts
* from the operating point. Twelve more clocks leave under 6% of that.
.param idle=12
.param n1=4 n2={n1+seq_conv+window1+8+idle} nend={n2+seq_conv+window2+8}
.param tswitch={(n2-4)*tclk}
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
vstart start 0 pwl(0 0 {(n1-0.5)*tclk} 0 {(n1-0.5)*tclk+100p} {vddd} {(n1+0.5)*tclk} {vddd} {(n1+0.5)*tclk+100p} 0
+ {(n2-0.5)*tclk} 0 {(n2-0.5)*tclk+100p} {vddd} {(n2+0.5)*tclk} {vddd} {(n2+0.5)*tclk+100p} 0)

* WINDOWS
* Both start at count 1023. The length bits switch with the ramp step, before
* the second start latches them. The lengths carry half a count so that floor()
* never sits on an integer.
xwindow ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 wlx0 wlx1 wlx2 wlx3 wlx4 wlx5 wlx6 wlx7 wlx8 wlx9 wlx10 vddd 0
+ lc_bench_window start=0 length=0
vlength length 0 pwl(0 {window1+0.5} {tswitch} {window1+0.5} {tswitch+1n} {window2+0.5})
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
* Both conversions see the same level, transferred at the sequencer's tx clock of each.
vpix pix 0 pwl(0 {vrst}
+ {(n1+seq_tx)*tclk} {vrst} {(n1+seq_tx)*tclk+1n} {vrst-level*lsb} {(n2-1)*tclk} {vrst-level*lsb} {(n2-1)*tclk+1n} {vrst}
+ {(n2+seq_tx)*tclk} {vrst} {(n2+seq_tx)*tclk+1n} {vrst-level*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP
* The step size and the count of the ideal trip change between the conversions, while sr is open.
vscale scale 0 pwl(0 {fine} {tswitch} {fine} {tswitch+1n} {lsb})
vzero zero 0 pwl(0 {zero1} {tswitch} {zero1} {tswitch+1n} {zero2})
brampp rampsrc 0 v={vrampn - level*lsb - v(scale)*((v(cnt0) + 2*v(cnt1) + 4*v(cnt2) + 8*v(cnt3) + 16*v(cnt4)
+ + 32*v(cnt5) + 64*v(cnt6) + 128*v(cnt7) + 256*v(cnt8) + 512*v(cnt9))/vddd - v(zero))}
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
bramp ramp 0 v={v(rampsrc) - vrampn + level*lsb}

* Times for the control section, which sees no .param
.csparam tstop={nend*tclk}
.csparam tfine={(n1+seq_conv+4)*tclk}
.csparam tfineend={(n1+seq_conv+window1)*tclk}
.csparam tconv1={(n2-1)*tclk}
.csparam tconv2={(nend-1)*tclk}
.csparam ifirst={floor((n2+seq_conv+1)*tclk/0.2n)}
.csparam ilast={floor((nend-6)*tclk/0.2n)}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time

.control
save v(code) v(valid) v(ramp) v(xcol.o2p) v(xcol.o2n)
tran 0.2n $&tstop

* Own trip: the ramp where o2p - o2n first rises through 0 inside the fine window
meas tran tzero when v(xcol.o2p)=v(xcol.o2n) rise=1 td=$&tfine
meas tran trip find v(ramp) at=$&tzero
meas tran code_1 find v(code) at=$&tconv1
meas tran code_2 find v(code) at=$&tconv2

* A sample that does not cross inside the fine window would take its trip from
* the next auto-zero, so its trip record is left unreadable.
if tzero lt tfineend
  echo "trip = $&trip" > delay_trip.txt
else
  echo "trip = outside" > delay_trip.txt
end

* Staircase run, resampled on the 0.2 ns step and cut to the second window
linearize v(ramp) v(xcol.o2p) v(xcol.o2n)
let ramp_cut = v(ramp)[$&ifirst,$&ilast]
let o2p_cut = v(xcol.o2p)[$&ifirst,$&ilast]
let o2n_cut = v(xcol.o2n)[$&ifirst,$&ilast]
let time_cut = time[$&ifirst,$&ilast]
setscale time_cut
wrdata delay_wave.txt ramp_cut o2p_cut o2n_cut
* CPU time, for the CI log
rusage time
.endc
.end
