* lc_gain2 loaded by lc_latch, block testbench

.include sg13g2_stdcell.spice

* RUN SETTINGS
* The .control block switches these between the offset run and the decision run. The
* operating point and the ac run see the latch in precharge.
.param ramp=0 step=0 shift=0 running=0 held=1 held_az=0

* The latch's regeneration at ff_hot stopped the offset run on "timestep too small" at the
* latch supply once vbn2 had its RC. Tighter current and charge tolerances let the step
* control resolve the edge, as in the start-up testbench.
.option abstol=1e-13 chgtol=1e-16

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vddd}

* BIAS STAND-IN
* vbn2 from a 2 uA diode unit through the RC that lc_bias puts on the line. Without it the
* latch's kickback reached the bare diode node, and the slow ramp stopped on "timestep too
* small" at its trip at ff, 1.08 V and 85 C. vb2 from the replica that lc_bias carries: a
* diode-connected copy of one input device at 2/5 width over a diode-connected unit, fed 2 uA.
Ibn vdda vbn2d 2u
XBN vbn2d vbn2d 0 0 sg13_lv_nmos w=1u l=2u
XRBN2 vbn2d vbn2 0 rhigh w=0.5u l=20u
XCBN2 vbn2 0 cap_cmim w=8u l=8u
Ib2 vdda vb2 2u
XBR vb2 vb2 vbs 0 sg13_lv_nmos w=1.6u l=0.3u
XBU vbs vbs 0 0 sg13_lv_nmos w=1u l=2u
Vb3 vb3 0 {0.7*vdd}

* OUTPUT STORAGE
* azo holds o2p and o2n at vb3 for the first 5 ns of every run, with the input at zero,
* so each run starts from the stage's own auto-zero. The inductors give the floating o2p,
* o2n a DC level for the operating point of the ac run and are open above 1 kHz.
Vazo azo 0 pwl(0 {vdd*held_az} 5n {vdd*held_az} 5.1n 0)
Ven en 0 pwl(0 {vdd*(1-held_az)} 5n {vdd*(1-held_az)} 5.1n {vdd})   ; the latch's compare phase starts as azo opens
Lhp o2p vb3 1e6
Lhn o2n vb3 1e6

* INPUTS AS CAZ DRIVES THEM
* Each side sits 100 kOhm from vb2 with 100 fF to ground. The series sources carry half of
* the differential input each: a slow ramp for the offset, the sample's own offset (shift),
* and steps of +-step. step=0.78m gives +-1.56 mV, 0.1 LSB at the comparator input times a
* gain of 20.
Vrp rp vb2 dc 0 ac 0.5 pwl(0 0 20n 0 20.1n {-ramp} 2000n {ramp})
Vrn rn vb2 dc 0 ac 0.5 180 pwl(0 0 20n 0 20.1n {ramp} 2000n {-ramp})
Vsp srcp rp pwl(0 0 6n 0 6.1n {shift+step} 30n {shift+step} 30.1n {shift-step} 210n {shift-step}
+ 210.1n {shift+step})
Vsn srcn rn pwl(0 0 6n 0 6.1n {-shift-step} 30n {-shift-step} 30.1n {-shift+step} 210n {-shift+step}
+ 210.1n {-shift-step})
Rsp srcp in2p 100k
Rsn srcn in2n 100k
Csp in2p 0 100f
Csn in2n 0 100f

* CLOCK
* Offset run: 100 MHz from 5 ns, falling at 10 ns plus every 10 ns. Decision run: held high
* (precharge) while the input settles, with single falling edges at 20, 195 and 375 ns, so
* that cmp flips on a settled input.
Vck ck 0 pwl(0 {held*vddd} 20n {held*vddd} 20.1n 0 25n 0 25.1n {held*vddd}
+ 195n {held*vddd} 195.1n 0 200n 0 200.1n {held*vddd} 375n {held*vddd} 375.1n 0 380n 0
+ 380.1n {held*vddd})
Vrun ckr 0 pulse(0 {running*vddd} 5n 100p 100p 4.9n 10n)
XOR ckmix ck ckr vddd 0 sg13g2_or2_1
XCK clkl ckmix vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
XG in2p in2n o2p o2n vbn2 vb3 azo vdda 0 lc_gain2
XL o2p o2n clkl en cmp cmpb vddl 0 lc_latch

* LOADS
XLP cmpq cmp vddd 0 sg13g2_buf_2
XLN cmpbq cmpb vddd 0 sg13g2_buf_2

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time

.control
set num_threads=1
save v(o2p) v(o2n) v(xg.d2p) v(xg.d2n) v(in2p) v(in2n) v(srcp) v(clkl) v(cmp) v(vddl) v(vb2) v(xg.tail)
+ vddl#branch vdda#branch

* OPERATING POINT, ZERO INPUT
op
let half = 0.5 * v(vddl)
set halfv = $&half
let cm = (v(xg.d2p) + v(xg.d2n)) / 2
echo "cm_v = $&cm"
let ig = -vdda#branch * 1e6
echo "i_gain2_ua = $&ig"
echo "vb2_v = $&v(vb2)"
echo "tail_v = $&v(xg.tail)"

* GAIN, BANDWIDTH, INPUT CAPACITANCE
* The ratio of output to input removes the 100 kOhm source network.
ac dec 40 1e5 1e10
let h = (v(o2p) - v(o2n)) / (v(in2p) - v(in2n))
let h2 = abs((v(xg.d2p) - v(xg.d2n)) / (v(in2p) - v(in2n)))
let a2d = h2[0]
echo "a2_drain = $&a2d"
let hm = abs(h)
let a2 = hm[0]
echo "a2 = $&a2"
let lim = a2 / sqrt(2)
meas ac f3db when hm=lim fall=1
let tau2 = 1e9 / (2 * pi * f3db)
echo "tau2_ns = $&tau2"
let yin = (v(srcp) - v(in2p)) / 100k / v(in2p)
let cin = imag(yin[40]) / (2 * pi * frequency[40]) * 1e15 - 100
echo "cin_ff = $&cin"

* OFFSET ON A SLOW RAMP
* -10 to +10 mV over 2 us with the clock running. The flip is taken from 30 ns on, after
* the first edges have set cmp low.
alterparam ramp=5m
alterparam held_az=1
alterparam running=1
alterparam held=0
reset
tran 0.1n 2000n
meas tran tflip when v(cmp)=$halfv rise=1 from=30n
let din = v(in2p) - v(in2n)
let dout = v(o2p) - v(o2n)
meas tran off_in find din at=tflip
let off_mv = off_in * 1e3
echo "offset_in2_mv = $&off_mv"
let tedge = 10n + 10n * floor((tflip - 10.5n) / 10n)
set tedgev = $&tedge
meas tran off_o2 find dout at=$tedgev
let off_o2_mv = off_o2 * 1e3
echo "offset_o2_mv = $&off_o2_mv"

* KICKBACK AND LATCH SUPPLY
let o2cm = (v(o2p) + v(o2n)) / 2
meas tran kick_cm pp o2cm from=400n to=410n
meas tran kick_dm pp dout from=400n to=410n
let kcm = kick_cm * 1e3
let kdm = kick_dm * 1e3
echo "kick_cm_mv = $&kcm"
echo "kick_dm_mv = $&kdm"
meas tran il avg vddl#branch from=400n to=1400n
let pl = -il * v(vddl)[0] * 1e6
echo "latch_uw = $&pl"

* DECISIONS ON +-1.56 MV ABOUT THE OFFSET
let shift = off_in / 2
set shiftv = $&shift
alterparam ramp=0
alterparam running=0
alterparam held=1
alterparam step=0.78m
alterparam shift=$shiftv
reset
tran 0.1n 400n
meas tran tck_neg when v(clkl)=$halfv fall=2
meas tran tcmp_neg when v(cmp)=$halfv fall=1 from=190n to=205n
let dneg = (tcmp_neg - tck_neg) * 1e9
echo "dec_neg_ns = $&dneg"
meas tran tck_pos when v(clkl)=$halfv fall=3
meas tran tcmp_pos when v(cmp)=$halfv rise=1 from=370n to=385n
let dpos = (tcmp_pos - tck_pos) * 1e9
echo "dec_pos_ns = $&dpos"
rusage time
.endc

.end
