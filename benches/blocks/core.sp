* lc_core between the sampling capacitors and lc_gain2, block testbench

* SUPPLIES
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}

* BIAS
Ibias vddb ibias 2u
XB ibias vbn vbc vbn2 vcmo vb2 vb3 vddb 0 lc_bias

* SAMPLED DIFFERENCE
* vcm through its line, the bottom plates driven differentially through 500 Ohm.
Vcm vcms 0 0.8
Rcm vcms vcm 500
Vbotp bps vcm dc 0 ac 0.5
Vbotn bns vcm dc 0 ac 0.5 180
Rbp bps bp 500
Rbn bns bn 500
XCS inp bp cap_cmim w=10u l=19.6u
XCR inn bn cap_cmim w=10u l=19.6u

* HELD CHARGE
* Once azp, azn and azo are open, the top plates, in2p, in2n and o2p, o2n float. 1 GH to
* their auto-zero levels sets the operating point and carries the gate leakage, and is open
* from 1 kHz up (through 10 GOhm the leakage left the top plates at 0.69 to 0.76 V).
Lhp inp vcm 1e9
Lhn inn vcm 1e9
Lh2p in2p vb2 1e9
Lh2n in2n vb2 1e9
Lh3p o2p vb3 1e9
Lh3n o2n vb3 1e9
Vazo azo 0 0

* DEVICE UNDER TEST
XCORE inp inn in2p in2n vcmo vbn vbc vb2 azo vdda 0 lc_core
XG in2p in2n o2p o2n vbn2 vb3 azo vddb 0 lc_gain2

* TAIL METER
* One unit at vbn with its drain held at the tail voltage carries an eighth of the tail.
XTM tmd vbn 0 0 sg13_lv_nmos w=1u l=2u
Etm tms 0 xcore.tail 0 1
Vtm tms tmd 0

.control
set num_threads=1
save all

* OPERATING POINT
op
let cm = (v(xcore.outp) + v(xcore.outn)) / 2
let out_cm_mv = cm * 1000
let cm_err_mv = (cm - v(vcmo)) * 1000
let tail_ua = 8 * i(vtm) * 1e6
let power_uw = -i(vdda) * v(vdda) * 1e6
echo "out_cm_mv = $&out_cm_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "tail_ua = $&tail_ua"
echo "power_uw = $&power_uw"
let inp_mv = v(inp)*1e3
let inn_mv = v(inn)*1e3
let in2p_mv = v(in2p)*1e3
let in2n_mv = v(in2n)*1e3
echo "inp_mv = $&inp_mv"
echo "inn_mv = $&inn_mv"
echo "in2p_mv = $&in2p_mv"
echo "in2n_mv = $&in2n_mv"

* SMALL SIGNAL
ac dec 40 1e3 1e10
let vin = v(inp) - v(inn)
let a = abs((v(xcore.outp) - v(xcore.outn)) / vin)
let g = abs((v(in2p) - v(in2n)) / (v(bp) - v(bn)))
let cin = imag(-i(vbotp) / v(inp)) / (2 * pi * frequency)
meas ac a1 find a at=1e5
meas ac g_lf find g at=1e5
meas ac cin_lf find cin at=1e5
let a3 = a1 / sqrt(2)
meas ac f3db when a=a3 fall=1
let tau1_ns = 1e9 / (2 * pi * f3db)
let cin_ff = cin_lf * 1e15
echo "a1 = $&a1"
echo "g = $&g_lf"
echo "tau1_ns = $&tau1_ns"
echo "cin_ff = $&cin_ff"
* CPU time
rusage time
.endc

.end
