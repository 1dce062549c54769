.subckt lc_preamp inp inn outp outn vcmo vbn vbc vdd vss

* INPUT PAIR, COMMON-CENTROID QUAD
* Two devices a side, drawn ABBA. W of 2 um a side keeps Cgd near 1.2 fF, so the Miller
* term stays near 50 fF at typical against the 300 fF sampling capacitor. L of 1 um for
* intrinsic gain. Wider devices raise the tail and cost more gds than they give in gm.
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
* The kit's PMOS has 1.85 times the thermal noise factor and three times the flicker
* coefficient of its NMOS, so the loads set most of the stage's noise. W/L of 1.2 puts them
* in strong inversion, with gm near 0.65 of a pair device, while vgl stays above 0.41 V at
* 1.08 V for xq1, xq2 and the sense pairs below. 4 um2 brings their flicker under the
* pair's. Each load carries one pair device and one cross device.
xl1a outp vgl vdd vdd sg13_lv_pmos w=2.2u l=1.8u
xl1b outp vgl vdd vdd sg13_lv_pmos w=2.2u l=1.8u
xl2a outn vgl vdd vdd sg13_lv_pmos w=2.2u l=1.8u
xl2b outn vgl vdd vdd sg13_lv_pmos w=2.2u l=1.8u

* CROSS PAIR
* The pair's gds at vds near 0.3 V holds A1 near 20 without help. The cross pair cancels
* about 0.4 of the output conductance at ss and 85 C and 0.6 at ff_hot, where the pair has
* more vds. Its devices share one unit with the three fingers of xr and the 34 of xf, so each
* carries 40 to 60 nA and its gm follows a bias current rather than vcmo against the
* threshold. The tail caps its current, so it cannot latch.
xx1a outp outn xs vss sg13_lv_nmos w=0.15u l=2u
xx1b outp outn xs vss sg13_lv_nmos w=0.15u l=2u
xx2a outn outp xs vss sg13_lv_nmos w=0.15u l=2u
xx2b outn outp xs vss sg13_lv_nmos w=0.15u l=2u
xf sense vcmo xs vss sg13_lv_nmos w=5.1u l=2u ng=34
xtx xs vbn vss vss sg13_lv_nmos w=1u l=2u

* CMFB SENSE PAIRS
* Wide enough for low vgs, so the CMFB tails keep 0.22 V at 1.08 V and 0 C.
xs1 sense outp cs1 vss sg13_lv_nmos w=1u l=1u
xs2 cmfb vcmo cs1 vss sg13_lv_nmos w=1u l=1u
xs3 sense outn cs2 vss sg13_lv_nmos w=1u l=1u
xs4 cmfb vcmo cs2 vss sg13_lv_nmos w=1u l=1u
xc1 cs1 vbc vss vss sg13_lv_nmos w=1u l=2u
xc2 cs2 vbc vss vss sg13_lv_nmos w=1u l=2u

* CMFB DIODES
* Three copies of a load, so the loads mirror 4/3 of the diode current. The lower mirror
* ratio and the diodes' gm keep the pole of the 220 fF on vgl well above the loop's 60 MHz
* crossing. The sense pairs give the diodes 2 uA and five units the other 10 uA.
* Those units feed xq1 and xq2, whose gates sit on the inputs, so c3 follows the tail within
* 25 mV from ss to ff and the units match the tail units. Held at vcmo less a vgs, they would
* run 2.5% under the tail units at ss and 5% over at ff, a 45 mV spread of the output common
* mode. xq1 and xq2 are short to keep their gate leakage into the floating inputs near 3 pA
* at 85 C, and W/L of 1.8 makes up for their higher threshold.
* xr is three cross devices and returns their share to the diodes. The diodes are 1% narrower
* than the loads because they run at up to 0.2 V more vsd, which centres the output common
* mode over the corners.
xq1 cmfb inp c3 vss sg13_lv_nmos w=0.9u l=0.5u
xq2 cmfb inn c3 vss sg13_lv_nmos w=0.9u l=0.5u
xc3 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc4 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc5 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc6 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc7 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xr cmfb vcmo xs vss sg13_lv_nmos w=0.45u l=2u ng=3
xd1 cmfb cmfb vdd vdd sg13_lv_pmos w=2.18u l=1.8u
xd2 cmfb cmfb vdd vdd sg13_lv_pmos w=2.18u l=1.8u
xd3 cmfb cmfb vdd vdd sg13_lv_pmos w=2.18u l=1.8u
xds sense sense vdd vdd sg13_lv_pmos w=2.2u l=1.8u

* LOOP PROBE POINT
* Splits the CMFB output from the load gates so that a testbench can inject in series there.
* About 16 Ohm against 220 fF, no pole below 40 GHz.
xrp cmfb vgl vss rsil w=0.5u l=0.5u

.ends lc_preamp
