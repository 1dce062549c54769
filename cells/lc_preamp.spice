* lc_preamp
.subckt lc_preamp inp inn outp outn vcmo vbn vbc vdd vss

* INPUT PAIR, COMMON-CENTROID QUAD
* Two devices a side, drawn ABBA. W of 2 um a side keeps Cgd near 1.2 fF, so the Miller
* term stays near 50 fF against the 300 fF sampling capacitor. L of 1 um for intrinsic gain.
xin1a outn inp tail vss sg13_lv_nmos w=1u l=1u
xin2a outp inn tail vss sg13_lv_nmos w=1u l=1u
xin2b outp inn tail vss sg13_lv_nmos w=1u l=1u
xin1b outn inp tail vss sg13_lv_nmos w=1u l=1u

* TAIL, 8 UNITS
xt1 tail vbn vss vss sg13_lv_nmos w=1u l=2u
xt2 tail vbn vss vss sg13_lv_nmos w=1u l=2u
xt3 tail vbn vss vss sg13_lv_nmos w=1u l=2u
xt4 tail vbn vss vss sg13_lv_nmos w=1u l=2u
xt5 tail vbn vss vss sg13_lv_nmos w=1u l=2u
xt6 tail vbn vss vss sg13_lv_nmos w=1u l=2u
xt7 tail vbn vss vss sg13_lv_nmos w=1u l=2u
xt8 tail vbn vss vss sg13_lv_nmos w=1u l=2u

* PMOS LOADS
* Two copies of the CMFB diode a side, so each load carries twice the diode current.
* Small, so that vgl carries about 20 fF and the CMFB's second pole sits above the loop's
* 200 to 260 MHz crossing (60 degrees at the three corners). Longer loads add gain but cost
* phase margin.
xl1a outp vgl vdd vdd sg13_lv_pmos w=0.7u l=0.35u
xl1b outp vgl vdd vdd sg13_lv_pmos w=0.7u l=0.35u
xl2a outn vgl vdd vdd sg13_lv_pmos w=0.7u l=0.35u
xl2b outn vgl vdd vdd sg13_lv_pmos w=0.7u l=0.35u

* CROSS PAIR
* The NMOS pair's gds alone limits A1 near 20 at vds 0.3 V. A cross pair cancels about half
* of the output conductance. Its devices share one unit with xr and the 22 fingers of xf,
* so each carries 1/27 of a unit (74 nA at 2 uA) and its gm follows a bias current rather
* than vcmo against the threshold. The tail caps its current, so it cannot latch.
xx1a outp outn xs vss sg13_lv_nmos w=0.15u l=2u
xx1b outp outn xs vss sg13_lv_nmos w=0.15u l=2u
xx2a outn outp xs vss sg13_lv_nmos w=0.15u l=2u
xx2b outn outp xs vss sg13_lv_nmos w=0.15u l=2u
xf sense vcmo xs vss sg13_lv_nmos w=3.3u l=2u ng=22
xtx xs vbn vss vss sg13_lv_nmos w=1u l=2u

* CMFB SENSE PAIRS
* Wide enough for low vgs, so the CMFB tails keep 0.22 V at 1.08 V and 0 C.
xs1 sense outp cs1 vss sg13_lv_nmos w=1u l=1u
xs2 cmfb vcmo cs1 vss sg13_lv_nmos w=1u l=1u
xs3 sense outn cs2 vss sg13_lv_nmos w=1u l=1u
xs4 cmfb vcmo cs2 vss sg13_lv_nmos w=1u l=1u
xc1 cs1 vbc vss vss sg13_lv_nmos w=1u l=2u
xc2 cs2 vbc vss vss sg13_lv_nmos w=1u l=2u

* CMFB DIODE
* xc3 adds one unit so the diode carries half a load current (4 uA), which doubles gm at
* vgl against a diode fed by the sense pairs alone. Its cascode holds its drain at the
* sense pairs' tail voltage so the three vbc units match. xr is half of one cross device
* and returns the cross pair's current to the mirror.
xk1 cmfb vcmo c3 vss sg13_lv_nmos w=1u l=1u
xk2 cmfb vcmo c3 vss sg13_lv_nmos w=1u l=1u
xc3 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xr cmfb vcmo xs vss sg13_lv_nmos w=0.15u l=2u
xd cmfb cmfb vdd vdd sg13_lv_pmos w=0.7u l=0.35u
xds sense sense vdd vdd sg13_lv_pmos w=0.7u l=0.35u

* LOOP PROBE POINT
* Splits the CMFB output from the load gates so that a testbench can inject in series there.
* About 16 Ohm against 20 fF, no pole below 100 GHz.
xrp cmfb vgl vss rsil w=0.5u l=0.5u

.ends lc_preamp
