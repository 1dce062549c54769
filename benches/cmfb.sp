* common-mode loop gain of lc_core loaded by lc_gain2, in the conversion and the auto-zero state

* Two copies of the core, each with its own bias, so that one run gives both states. The
* conversion copy has azo open and floating inputs, the auto-zero copy has azo closed and its
* top plates held at vcm through the column's PMOS switches.

* SUPPLIES
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vcm vcms 0 0.8

* HELD CHARGE
* With azo open the top plates, in2p, in2n and the second stage's storage nodes float. Each
* is tied to its auto-zero level through 1 GH, a short at DC that carries the gate leakage
* (through 10 GOhm the leakage left the top plates at 0.69 to 0.76 V). At 1 kHz it is 6 TOhm
* against at most 4 GOhm of node capacitance, so the loop is measured with the nodes open.
.param lhold=1e9

* CONVERSION STATE
Ibias vddb ibias 2u
XB ibias vbn vbc vbn2 vcmo vb2 vb3 vddb 0 lc_bias
Rcm vcms vcm 500
Rbp vcm bp 500
Rbn vcm bn 500
XCS inp bp cap_cmim w=10u l=19.6u
XCR inn bn cap_cmim w=10u l=19.6u
Lhp inp vcm {lhold}
Lhn inn vcm {lhold}
Lh2p in2p vb2 {lhold}
Lh2n in2n vb2 {lhold}
Lh3p o2p vb3 {lhold}
Lh3n o2n vb3 {lhold}
Vazo azo 0 0
XCORE inp inn in2p in2n vcmo vbn vbc vb2 azo vdda 0 lc_core
XG in2p in2n o2p o2n vbn2 vb3 azo vddb 0 lc_gain2

* AUTO-ZERO STATE
* azo closes both storage switch sets, so Caz loads outp, outn to vb2 and o2p, o2n sit at vb3.
Ibiasa vddb ibiasa 2u
XBA ibiasa vbna vbca vbn2a vcmoa vb2a vb3a vddb 0 lc_bias
Rcma vcms vcma 500
Rbpa vcma bpa 500
Rbna vcma bna 500
XCSA inpa bpa cap_cmim w=10u l=19.6u
XCRA inna bna cap_cmim w=10u l=19.6u
XAZP inpa 0 vcma vdda sg13_lv_pmos w=0.5u l=0.13u
XAZN inna 0 vcma vdda sg13_lv_pmos w=0.5u l=0.13u
Vazoa azoa 0 {vdd}
XCOREA inpa inna in2pa in2na vcmoa vbna vbca vb2a azoa vdda 0 lc_core
XGA in2pa in2na o2pa o2na vbn2a vb3a azoa vddb 0 lc_gain2

* LOOP INJECTION
* The CMFB output (cmfb) drives both halves' load gates (vgl) through the probe resistor.
* Vinj in parallel with it is the series voltage injection, Iinj the current injection.
Vinj xcore.xpre.vgl xcore.xpre.cmfb dc 0 ac 0
Iinj 0 xcore.xpre.vgl dc 0 ac 0
Vinja xcorea.xpre.vgl xcorea.xpre.cmfb dc 0 ac 0
Iinja 0 xcorea.xpre.vgl dc 0 ac 0

* TAIL METERS
* One unit at vbn with its drain held at the tail voltage carries an eighth of the tail.
XTM tmd vbn 0 0 sg13_lv_nmos w=1u l=2u
Etm tms 0 xcore.tail 0 1
Vtm tms tmd 0
XTMA tmda vbna 0 0 sg13_lv_nmos w=1u l=2u
Etma tmsa 0 xcorea.tail 0 1
Vtma tmsa tmda 0

.control
set num_threads=1
save all

* OPERATING POINT
* Rows of cmfb_STATE_op.dat: vcmo, outp, outn, inp, inn, in2p, in2n (V), tail meter (A).
op
let conv_op = vector(8)
let conv_op[0] = v(vcmo)
let conv_op[1] = v(xcore.outp)
let conv_op[2] = v(xcore.outn)
let conv_op[3] = v(inp)
let conv_op[4] = v(inn)
let conv_op[5] = v(in2p)
let conv_op[6] = v(in2n)
let conv_op[7] = i(vtm)
let az_op = vector(8)
let az_op[0] = v(vcmoa)
let az_op[1] = v(xcorea.outp)
let az_op[2] = v(xcorea.outn)
let az_op[3] = v(inpa)
let az_op[4] = v(inna)
let az_op[5] = v(in2pa)
let az_op[6] = v(in2na)
let az_op[7] = i(vtma)
setplot new
let index = vector(8)
let opdata = op1.conv_op
setscale index
wrdata cmfb_conv_op.dat opdata
let opdata = op1.az_op
setscale index
wrdata cmfb_az_op.dat opdata

* VOLTAGE INJECTION
* The two copies share no node that the injection moves, so both are injected at once.
alter vinj ac=1
alter vinja ac=1
ac dec 40 1e3 1e10
wrdata cmfb_conv_tv.dat v(xcore.xpre.cmfb) v(xcore.xpre.vgl)
wrdata cmfb_az_tv.dat v(xcorea.xpre.cmfb) v(xcorea.xpre.vgl)

* CURRENT INJECTION
alter vinj ac=0
alter vinja ac=0
alter iinj ac=1
alter iinja ac=1
ac dec 40 1e3 1e10
wrdata cmfb_conv_ti.dat i(vinj)
wrdata cmfb_az_ti.dat i(vinja)

* CPU time, for the CI log
rusage time
.endc

.end
