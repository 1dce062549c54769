* liftcolumn leakage of the floating nodes with every switch open

* The floating nodes are held by sources and the current that the column draws
* from each is its leakage. Conversion state: rs, ss, azp, azn and azo open, rr
* and sr closed. State "start" is the opening of a dark full-scale conversion,
* with the signal-side plate 0.66 V below vcm, the preamplifier clamped and the
* second stage fully switched. The excursions are the extremes that the
* fullscale testbench saw at ff_hot with margin. State "trip" has every node at
* its auto-zero level.

.param vddd=1.2
.param inlow=0.12 in2swing=0.3 o2swing=0.25
.param start=1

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
* in2p and o2p swing down, in2n and o2n up, as at the start of a dark conversion.
vinp inp 0 {start > 0.5 ? inlow : 0.8}
vinn inn 0 0.8
* vb2 and vb3 are taken from a first operating point with the nodes at their
* auto-zero levels and then set as constants, so that no leakage current returns
* through the bias lines.
.param vb2v=0.6 vb3v=0.84
vin2p in2p 0 {vb2v - (start > 0.5 ? in2swing : 0)}
vin2n in2n 0 {vb2v + (start > 0.5 ? in2swing : 0)}
vo2p o2p 0 {vb3v - (start > 0.5 ? o2swing : 0)}
vo2n o2n 0 {vb3v + (start > 0.5 ? o2swing : 0)}

* BLOCKS
xsample col rampp rampn vcm inp inn off off on on off off vdd 0 lc_sample
xcore inp inn in2p in2n vcmo vbn vbc vb2 off vdd 0 lc_core
xgain2 in2p in2n o2p o2n vbn2 vb3 off vdd 0 lc_gain2
xlatch o2p o2n on on cmp cmpb vdd 0 lc_latch
xbias ibias vbn vbc vbn2 vcmo vb2 vb3 vdd 0 lc_bias

.control
* BIAS LEVELS
alterparam start=0
reset
op
let level2 = v(vb2)
let level3 = v(vb3)
set level2v = "$&level2"
set level3v = "$&level3"
echo "vb2_v = $&level2"
echo "vb3_v = $&level3"
alterparam vb2v = $level2v
alterparam vb3v = $level3v

* Each node's current in pA, positive into the node, and the differential drift
* in mV that it gives over one full conversion of 10.3 us.
foreach state 1 0
  alterparam start=$state
  reset
  op
  let ip = -1e12*i(vinp)
  let in = -1e12*i(vinn)
  let i2p = -1e12*i(vin2p)
  let i2n = -1e12*i(vin2n)
  let i3p = -1e12*i(vo2p)
  let i3n = -1e12*i(vo2n)
  let dplates = (ip - in)*1e-12*10.3e-6/358e-15*1e3
  let dcaz = (i2p - i2n)*1e-12*10.3e-6/128e-15*1e3
  let do2 = (i3p - i3n)*1e-12*10.3e-6/45e-15*1e3
  echo "leak_inp_$state = $&ip"
  echo "leak_inn_$state = $&in"
  echo "leak_in2p_$state = $&i2p"
  echo "leak_in2n_$state = $&i2n"
  echo "leak_o2p_$state = $&i3p"
  echo "leak_o2n_$state = $&i3n"
  echo "drift_plates_mv_$state = $&dplates"
  echo "drift_caz_mv_$state = $&dcaz"
  echo "drift_o2_mv_$state = $&do2"
end
* CPU time, for the CI log
rusage time
.endc
.end
