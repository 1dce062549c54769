* liftcolumn comparator noise with the sampling capacitors ahead of the core

* The column is held in its conversion state at the trip: rs, ss, azp, azn and
* azo open, rr and sr closed, both top plates at vcm. .noise sees neither the
* sampled kT/C nor the auto-zero, so the post-processing adds them. The result is
* an estimate.

.param vddd=1.2
.param lsb={0.8/1024}
.param vrst=0.9
.param dramp=0.02
.param level=500.3

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.8
rvcm vcmsrc vcm 200
cvcm vcm 0 2p
ibias vdd ibias 2u
cibias ibias 0 1p
von on 0 {vdd}
voff off 0 0

* PIXEL AND RAMP LINES
* The ramp at a mid-scale trip, its source the input of the noise analysis.
vpix pix 0 {vrst-level*lsb}
rpix pix col 4k
ccol col 0 1p
vrampp rampsrc 0 dc {vrst+dramp-level*lsb} ac 1
rrampp rampsrc rampp 500
crampp rampp 0 1p
vrampn rampnsrc 0 {vrst+dramp}
rrampn rampnsrc rampn 500
crampn rampn 0 1p

* COMPARATOR
xsample col rampp rampn vcm inp inn off off on on off off vdd 0 lc_sample
xcore inp inn in2p in2n vcmo vbn vbc vb2 off vdd 0 lc_core
xgain2 in2p in2n o2p o2n vbn2 vb3 off vdd 0 lc_gain2
xlatch o2p o2n on on cmp cmpb vdd 0 lc_latch
xbias ibias vbn vbc vbn2 vcmo vb2 vb3 vdd 0 lc_bias

* WIRE LOADS
* As in the column netlist.
xwinp inp 0 cparasitic c=3f
xwinn inn 0 cparasitic c=3f
xwin2p in2p 0 cparasitic c=2f
xwin2n in2n 0 cparasitic c=2f
xwo2p o2p 0 cparasitic c=3f
xwo2n o2n 0 cparasitic c=3f

* FLOATING NODES
* The open top plates, in2p, in2n and the storage nodes o2p, o2n are tied to the levels that
* their switches left on them through 1 GH. At DC that is a short, so the gate leakage can not
* pull them off (through 10 GOhm it left the top plates at 0.69 to 0.76 V). At 16 kHz it is
* 100 TOhm against at most 250 MOhm of node capacitance, and an inductor makes no noise.
lholdp inp vcm 1e9
lholdn inn vcm 1e9
lhold2p in2p vb2 1e9
lhold2n in2n vb2 1e9
lhold3p o2p vb3 1e9
lhold3n o2n vb3 1e9

* CAPACITANCE METERS
* 1 A at 100 kHz into a node reads its capacitance, wiring and Miller terms included. Each
* node is driven alone with its partner quiet, as each switch samples its own node.
iinjp 0 inp dc 0 ac 0
iinj2p 0 in2p dc 0 ac 0

.control
op
let inp_mv = v(inp)*1e3
let inn_mv = v(inn)*1e3
let in2p_mv = v(in2p)*1e3
let in2n_mv = v(in2n)*1e3
echo "inp_mv = $&inp_mv"
echo "inn_mv = $&inn_mv"
echo "in2p_mv = $&in2p_mv"
echo "in2n_mv = $&in2n_mv"

* GAINS AND DIVISION
* At 100 kHz, far above the holds' resonance and below every pole
ac lin 1 100k 100k
let gain_out = mag(v(o2p) - v(o2n))
let gain_in2 = mag(v(in2p) - v(in2n))
let division = mag(v(inp))/mag(v(xsample.bots))
echo "gain_out = $&gain_out"
echo "gain_in2 = $&gain_in2"
echo "division = $&division"

* NODE CAPACITANCES
alter vrampp ac=0
alter iinjp ac=1
ac lin 1 100k 100k
let inp_susceptance = imag(1/v(inp))
echo "inp_susceptance_s = $&inp_susceptance"
alter iinjp ac=0
alter iinj2p ac=1
ac lin 1 100k 100k
let in2p_susceptance = imag(1/v(in2p))
let meter_freq = real(frequency)
echo "in2p_susceptance_s = $&in2p_susceptance"
echo "meter_freq_hz = $&meter_freq"
alter iinj2p ac=0
alter vrampp ac=1

* Circuit noise from the auto-zero corner up
* The integrated plot is the current one after noise, and its number follows the ac runs.
noise v(o2p, o2n) vrampp dec 20 16k 10g
echo "onoise_v = $&onoise_total"
* CPU time, for the CI log
rusage time
.endc
.end
