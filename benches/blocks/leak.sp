* liftcolumn leakage of the floating nodes with every switch open

* The floating nodes are held by sources at each end of their excursion and the
* current that the column draws from them is the leakage. Conversion state:
* rs, ss, azp, azn and azo open, rr and sr closed.

.param vddd=1.2
.param inlow=0.14 inhigh=0.8 in2low=0.25 in2high=1.05

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.8
ibias vdd ibias 2u

* CONTROLS
von on 0 {vdd}
voff off 0 0
vrampp rampp 0 0.5
vrampn rampn 0 0.92
vcol col 0 0.5

* FLOATING NODES
vinp inp 0 {inlow}
vinn inn 0 {inlow}
vin2p in2p 0 {in2low}
vin2n in2n 0 {in2low}

* BLOCKS
xsample col rampp rampn vcm inp inn off off on on off off vdd 0 lc_sample
xcore inp inn in2p in2n vcmo vbn vbc vb2 off vdd 0 lc_core
xgain2 in2p in2n o2p o2n vbn2 vdd 0 lc_gain2
xlatch o2p o2n on cmp cmpb vdd 0 lc_latch
xbias ibias vbn vbc vbn2 vcmo vb2 vdd 0 lc_bias

.control
op
let inp_low = abs(i(vinp))
let in2p_low = abs(i(vin2p))
alterparam inlow=0.8
alterparam in2low=1.05
reset
op
let inp_high = abs(i(vinp))
let in2p_high = abs(i(vin2p))
let leak_in_pa = 1e12*((inp_low gt inp_high)*inp_low + (inp_low le inp_high)*inp_high)
let leak_in2_pa = 1e12*((in2p_low gt in2p_high)*in2p_low + (in2p_low le in2p_high)*in2p_high)
echo "leak_in_pa = $&leak_in_pa"
echo "leak_in2_pa = $&leak_in2_pa"
.endc
.end
