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
xgain2 in2p in2n o2p o2n vbn2 vdd 0 lc_gain2
xlatch o2p o2n on cmp cmpb vdd 0 lc_latch
xbias ibias vbn vbc vbn2 vcmo vb2 vdd 0 lc_bias

* WIRE LOADS
* As in the column netlist.
xwinp inp 0 cparasitic c=3f
xwinn inn 0 cparasitic c=3f
xwin2p in2p 0 cparasitic c=2f
xwin2n in2n 0 cparasitic c=2f
xwo2p o2p 0 cparasitic c=3f
xwo2n o2n 0 cparasitic c=3f

* FLOATING NODES
* 10 GOhm gives the open top plates and in2p, in2n the levels that the switches
* left on them, for the operating point alone. A larger value loses against
* ngspice's gmin to ground. Its noise above 16 kHz is about 5 uV on these nodes.
rholdp inp vcm 10G
rholdn inn vcm 10G
rhold2p in2p vb2 10G
rhold2n in2n vb2 10G

.control
op
let cs = @c.xsample.xcs.c1[capacitance]
let caz = @c.xcore.xaz.xcazp.c1[capacitance]

* Gains and capacitive divisions at 100 kHz, far above the hold resistors' corner
ac lin 1 100k 100k
let gain_out = mag(v(o2p) - v(o2n))
let gain_in2 = mag(v(in2p) - v(in2n))
let division = mag(v(inp))/mag(v(xsample.bots))
let division2 = mag(v(in2p))/mag(v(xcore.outp))
let cnode = op1.cs/division
let cin2 = op1.caz/division2
echo "cs_f = $&op1.cs"
echo "cnode_f = $&cnode"
echo "cin2_f = $&cin2"
echo "gain_out = $&gain_out"
echo "gain_in2 = $&gain_in2"

* Circuit noise from the auto-zero corner up
noise v(o2p, o2n) vrampp dec 20 16k 10g
setplot noise2
echo "onoise_v = $&onoise_total"
* CPU time, for the CI log
rusage time
.endc
.end
