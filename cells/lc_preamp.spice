.subckt lc_preamp inp inn outp outn tail vcmo vbn vbc vdd vss
* tail is a port so that the core names it at its own level, where the start-up and CMFB
* testbenches probe it on the schematic and on the drawn core alike.

* INPUT PAIR, COMMON-CENTROID QUAD
* Drawn ABBA, two devices a side. The gate area is held to 0.7 um2 a device because the
* channel tunnels about 14 pA per um2 into the floating top plates at ff and 85 C when on,
* and almost nothing when off. In a dark conversion the inp side is 0.66 V low and off for
* microseconds, so that difference drifts the plates apart (0.54 mV at ff_hot at 0.7 um,
* 0.77 mV at 1 um). Shorter than 0.7 um the pair's output resistance takes too much of A1.
xin1a outn inp tail vss sg13_lv_nmos w=1u l=0.7u
xin2a outp inn tail vss sg13_lv_nmos w=1u l=0.7u
xin2b outp inn tail vss sg13_lv_nmos w=1u l=0.7u
xin1b outn inp tail vss sg13_lv_nmos w=1u l=0.7u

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
* W/L of 1.2 keeps vgl above 0.41 V at 1.08 V, which the sense pairs and the feed below need.
* L is only 1.2 um so that the seven gates on vgl stay near 100 fF and their pole sits well
* above the 50 MHz crossing of the common-mode loop.
xl1a outp vgl vdd vdd sg13_lv_pmos w=1.47u l=1.2u
xl1b outp vgl vdd vdd sg13_lv_pmos w=1.47u l=1.2u
xl2a outn vgl vdd vdd sg13_lv_pmos w=1.47u l=1.2u
xl2b outn vgl vdd vdd sg13_lv_pmos w=1.47u l=1.2u

* OUTPUT BAND LIMIT
* 30 fF a side is the dominant pole of the common-mode loop on the schematic, where it leaves
* 50 degrees at ff_hot. The drawn outputs add about 60 fF of wiring each, mostly to the rails
* beside their tracks, which lifts the drawn margin and tau1.
xbwp outp vss cap_cmim w=4.4u l=4.4u
xbwn outn vss cap_cmim w=4.4u l=4.4u

* OUTPUT CLAMP
* Antiparallel diodes hold outp and outn within about 0.4 V of each other at ff_hot (0.47 V at
* ss_cold). A dark conversion starts 0.66 V below the trip, and without the clamp the outputs
* rail for microseconds, drive in2p to a few mV through Caz and let the auto-zero switches
* leak. Off near balance: a few nS at ff_hot against the 4.5 uS of the output.
xk1 outp outp outn vss sg13_lv_nmos w=2u l=0.5u
xk2 outn outn outp vss sg13_lv_nmos w=2u l=0.5u

* CMFB SENSE PAIRS
* Each pair compares one output with vcmo on its own tail unit, so the sensed common mode holds
* while the outputs swing apart.
xs1 sense outp cs1 vss sg13_lv_nmos w=1u l=1u       ; low vgs keeps the tails saturated at ss_cold
xs2 cmfb vcmo cs1 vss sg13_lv_nmos w=1u l=1u
xs3 sense outn cs2 vss sg13_lv_nmos w=1u l=1u
xs4 cmfb vcmo cs2 vss sg13_lv_nmos w=1u l=1u
xc1 cs1 vbc vss vss sg13_lv_nmos w=1u l=2u
xc2 cs2 vbc vss vss sg13_lv_nmos w=1u l=2u

* SENSE MIRROR
* The output side of both pairs is mirrored back into cmfb. The sense tails then cancel out of
* the diode current (their drains follow vcmo, so they run 3% under to 5% over the other units),
* and the sense gain doubles. The output common mode then spreads 9 mV over the corners instead
* of 25 mV, and its mismatch scatter drops by a third.
xds sense sense vdd vdd sg13_lv_pmos w=0.5u l=0.8u   ; small, keeps the pole on sense above 200 MHz
xdm cmfb sense vdd vdd sg13_lv_pmos w=0.5u l=0.8u

* FEED
* Six units carry the diodes' 12 uA. xq1 and xq2 hold c3 within 15 mV of the tail from ss to ff,
* because their gates sit on the inputs, so the feed units track the tail units. They are short
* to keep their share of the input leakage small, and W/L of 2.5 makes up for their higher
* threshold.
xq1 cmfb inp c3 vss sg13_lv_nmos w=1.26u l=0.5u
xq2 cmfb inn c3 vss sg13_lv_nmos w=1.26u l=0.5u
xc3 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc4 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc5 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc6 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc7 c3 vbc vss vss sg13_lv_nmos w=1u l=2u
xc8 c3 vbc vss vss sg13_lv_nmos w=1u l=2u

* CMFB DIODES
* Three copies of a load, so the loads carry 4/3 of the diode current. The diodes are 1% narrower
* than the loads because they run at up to 0.2 V more vsd, which centres the output common mode.
xd1 cmfb cmfb vdd vdd sg13_lv_pmos w=1.455u l=1.2u
xd2 cmfb cmfb vdd vdd sg13_lv_pmos w=1.455u l=1.2u
xd3 cmfb cmfb vdd vdd sg13_lv_pmos w=1.455u l=1.2u

* LOOP PROBE POINT
* Splits the CMFB output from the load gates so that a testbench can inject in series there.
* About 16 Ohm against 100 fF, no pole below 40 GHz.
xrp cmfb vgl vss rsil w=0.5u l=0.5u

.ends lc_preamp
