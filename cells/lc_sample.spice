.subckt lc_sample col rampp rampn vcm inp inn rs ss rr sr azp azn vdd vss

* SAMPLING CAPACITORS
* Top plates face the preamplifier, bottom plates are switched.
xcs inp bots cap_cmim w=10u l=19.8u      ; 300 fF with fringe, kT/C 117 uV alone
xcr inn botr cap_cmim w=10u l=19.8u      ; matched to Cs, same orientation

* LOCAL COMPLEMENTS
xirs rsb rs vdd vss lc_sample_inv
xiss ssb ss vdd vss lc_sample_inv
xirr rrb rr vdd vss lc_sample_inv
xisr srb sr vdd vss lc_sample_inv
xiazp azpb azp vdd vss lc_sample_inv
xiazn aznb azn vdd vss lc_sample_inv

* SIGNAL SIDE
* Bottom-plate gates pass the pixel's 0.1 to 0.9 V, so both halves are needed.
xss col bots ss ssb vdd vss lc_sample_tg
* The ramp gates stay on through the conversion and hold the bottom plates against
* ground bounce. At ss, 1.08 V and 0 C a 2u/4u gate is 21 kOhm at mid-scale against
* under 1 kOhm on rampn, and the plates then recover unequally from each vss edge.
xsr rampp bots sr srb vdd vss lc_sample_tg wn=6u wp=12u    ; 4.5 kOhm at mid-scale at ss_cold

* RESET SIDE
* rs is a T-switch. While it is open the middle node is tied to vcm, so the
* pixel's transfer edge on col can not reach Cr's floating bottom plate.
xrs1 col rsmid rs rsb vdd vss lc_sample_tg
xrs2 rsmid botr rs rsb vdd vss lc_sample_tg
xrsh rsmid vcm rsb rs vdd vss lc_sample_tg
xrr rampn botr rr rrb vdd vss lc_sample_tg wn=6u wp=12u    ; same as rampp's, equal kicks from vss

* TOP-PLATE SWITCHES
* PMOS only, because an NMOS half leaks into the floating plate at 85 C when the
* plate sits near 0.14 V at the start of a dark conversion.
xmazp inp azpb vcm vdd sg13_lv_pmos w=0.5u l=0.13u   ; small, its charge lands on the plate
xmazn inn aznb vcm vdd sg13_lv_pmos w=0.5u l=0.13u   ; same as azp so the pedestals cancel
.ends lc_sample

.subckt lc_sample_tg a b on onb vdd vss params: wn=1u wp=2u
xmn a on b vss sg13_lv_nmos w={wn} l=0.13u     ; 1 um is about 2 kOhm, 300 fF settles in under 5 ns
xmp a onb b vdd sg13_lv_pmos w={wp} l=0.13u    ; twice the NMOS for a flat on-resistance
.ends lc_sample_tg

.subckt lc_sample_inv out in vdd vss
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends lc_sample_inv
