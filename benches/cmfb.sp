* common-mode loop gain of lc_core loaded by lc_gain2, auto-zero open

* SUPPLIES
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}

* BIAS
Ibias vddb ibias 2u
XB ibias vbn vbc vbn2 vcmo vb2 vddb 0 lc_bias

* INPUTS AT VCM
Vcm vcms 0 0.8
Rcm vcms vcm 500
Rbp vcm bp 500
Rbn vcm bn 500
XCS inp bp cap_cmim w=10u l=19.6u
XCR inn bn cap_cmim w=10u l=19.6u

* HELD CHARGE
* Once azp, azn and azo are open, the top plates and in2p, in2n float. 10 GOhm to their
* auto-zero levels stands in for the held charge and sets the operating point.
Rhp inp vcm 10g
Rhn inn vcm 10g
Rh2p in2p vb2 10g
Rh2n in2n vb2 10g
Vazo azo 0 0

* DEVICE UNDER TEST
XCORE inp inn in2p in2n vcmo vbn vbc vb2 azo vdda 0 lc_core
XG in2p in2n o2p o2n vbn2 vddb 0 lc_gain2

* LOOP INJECTION
* The CMFB output (cmfb) drives both halves' load gates (vgl) through the probe resistor.
* Vinj in parallel with it is the series voltage injection, Iinj the current injection.
Vinj xcore.xpre.vgl xcore.xpre.cmfb dc 0 ac 0
Iinj 0 xcore.xpre.vgl dc 0 ac 0

* TAIL METER
* One unit at vbn with its drain held at the tail voltage carries an eighth of the tail.
XTM tmd vbn 0 0 sg13_lv_nmos w=1u l=2u
Etm tms 0 xcore.xpre.tail 0 1
Vtm tms tmd 0

.control
set num_threads=1
save all

* OPERATING POINT
* Rows of cmfb_op.dat: vcmo, outp, outn (V), tail meter current (A).
op
let vcmo_v = v(vcmo)
let outp_v = v(xcore.outp)
let outn_v = v(xcore.outn)
let meter_a = i(vtm)
setplot new
let index = vector(4)
let opdata = vector(4)
let opdata[0] = op1.vcmo_v
let opdata[1] = op1.outp_v
let opdata[2] = op1.outn_v
let opdata[3] = op1.meter_a
setscale index
wrdata cmfb_op.dat opdata

* VOLTAGE INJECTION
alter vinj ac=1
ac dec 40 1e3 1e10
wrdata cmfb_tv.dat v(xcore.xpre.cmfb) v(xcore.xpre.vgl)

* CURRENT INJECTION
alter vinj ac=0
alter iinj ac=1
ac dec 40 1e3 1e10
wrdata cmfb_ti.dat i(vinj)
* CPU time, for the CI log
rusage time
.endc

.end
