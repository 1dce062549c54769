* liftcolumn start-up from 0 V with the sequencer held in reset

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/logic.sp
.include $ROOT/benches/lib/window.sp

.param vddd=1.2
.param tclk=10n
.param tramp=1u

* The supply ramp at ss_cold stopped on "timestep too small" at a latch clock
* edge with the default tolerances. Tighter current and charge tolerances let
* the step control resolve the edge.
.option abstol=1e-13 chgtol=1e-16

* SUPPLIES AND REFERENCES
* Every supply, vcm and ibias rise together over 1 us, so vcm is never
* faster than vdd.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vcmsrc vcmsrc 0 pwl(0 0 {tramp} 0.8)
rvcm vcmsrc vcm 200
cvcm vcm 0 2p
ibias vdd ibias pwl(0 0 {tramp} 2u)
cibias ibias 0 1p

* CLOCK AND CONTROL
* The clock runs from the start and follows vddd. rst_n stays low and no
* conversion is started.
vclkunit clkunit 0 pulse(0 1 0 100p 100p {tclk/2-100p} {tclk})
bclk clk 0 v={v(vddd)*v(clkunit)}
vreset rst_n 0 0
vstart start 0 0
xwindow ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 vddd 0
+ lc_bench_window start=0 length=128

xlogic clk rst_n start cmp ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ rs ss rr sr azp azn azo tx conv valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 vddd 0 lc_bench_logic

* PIXEL AND RAMP LINES
* Held at their idle levels, scaled with the supply.
bpix pix 0 v={0.75*v(vdd)}
rpix pix col 4k
ccol col 0 1p
brampp rampsrc 0 v={0.1*v(vdd)}
rrampp rampsrc rampp 500
crampp rampp 0 1p
brampn rampnsrc 0 v={0.77*v(vdd)}
rrampn rampnsrc rampn 500
crampn rampn 0 1p

* COLUMN
xcol col rampp rampn vcm ibias clk rs ss rr sr azp azn azo conv cmp vddd vdd 0 liftcolumn

* TAIL METERS
* One unit of each tail, outside the cells because the extracted core has no device names to
* probe. Its gate and drain follow vbn (vbn2) and the tail's voltage through 10 ns, so the
* latch's kickback at each clock edge does not reach the meter as displacement current.
emeterpreg meterpregs 0 xcol.vbn 0 1
rmeterpreg meterpregs meterpreg 10k
cmeterpreg meterpreg 0 1p
emeterpret meterprets 0 xcol.xcore.tail 0 1
rmeterpret meterprets meterpret 10k
cmeterpret meterpret 0 1p
emeterpre meterpres 0 meterpret 0 1
vmeterpre meterpres meterpred 0
xmeterpre meterpred meterpreg 0 0 sg13_lv_nmos w=1u l=2u

emetergain2g metergain2gs 0 xcol.vbn2 0 1
rmetergain2g metergain2gs metergain2g 10k
cmetergain2g metergain2g 0 1p
emetergain2t metergain2ts 0 xcol.xgain2.tail 0 1
rmetergain2t metergain2ts metergain2t 10k
cmetergain2t metergain2t 0 1p
emetergain2 metergain2s 0 metergain2t 0 1
vmetergain2 metergain2s metergain2d 0
xmetergain2 metergain2d metergain2g 0 0 sg13_lv_nmos w=1u l=2u

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time

.control
save v(xcol.xcore.outp) v(xcol.xcore.outn) i(vmeterpre) i(vmetergain2)
tran 1n 2.5u
let out_cm = (v(xcol.xcore.outp) + v(xcol.xcore.outn))/2
let preamp_tail = i(vmeterpre)
let gain2_tail = i(vmetergain2)
wrdata startup.dat out_cm preamp_tail gain2_tail
* CPU time, for the CI log
rusage time
.endc
.end
