* liftcolumn leakage of the floating nodes with every switch open

* The floating nodes are held by sources at each end of their excursion and the
* current that the column draws from them is the leakage. Conversion state:
* rs, ss, azp, azn and azo open, rr and sr closed.

.param vddd=1.2
.param inlow=0.14 inhigh=0.8 in2low=0.25 in2high={vdd-0.27}
.param high=0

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
vinp inp 0 {high > 0.5 ? inhigh : inlow}
vinn inn 0 {high > 0.5 ? inhigh : inlow}
vin2p in2p 0 {high > 0.5 ? in2high : in2low}
vin2n in2n 0 {high > 0.5 ? in2high : in2low}

* BLOCKS
xsample col rampp rampn vcm inp inn off off on on off off vdd 0 lc_sample
xcore inp inn in2p in2n vcmo vbn vbc vb2 off vdd 0 lc_core
xgain2 in2p in2n o2p o2n vbn2 vdd 0 lc_gain2
xlatch o2p o2n on cmp cmpb vdd 0 lc_latch
xbias ibias vbn vbc vbn2 vcmo vb2 vdd 0 lc_bias

.control
op
let inp_low = 1e12*abs(i(vinp))
let in2p_low = 1e12*abs(i(vin2p))
echo "leak_in_low_pa = $&inp_low"
echo "leak_in2_low_pa = $&in2p_low"
alterparam high=1
reset
op
let inp_high = 1e12*abs(i(vinp))
let in2p_high = 1e12*abs(i(vin2p))
echo "leak_in_high_pa = $&inp_high"
echo "leak_in2_high_pa = $&in2p_high"
* CPU time, for the CI log
rusage time
.endc
.end
