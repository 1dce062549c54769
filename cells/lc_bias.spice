.subckt lc_bias ibias vbn vbc vbn2 vcmo vb2 vdd vss

* INPUT DIODE
* Every NMOS current source of the column is a copy of this unit at 2 uA.
xmin ibias ibias vss vss sg13_lv_nmos w=1u l=2u

* PMOS COPIES
xmref pref ibias vss vss sg13_lv_nmos w=1u l=2u      ; pulls 2 uA from the PMOS diode
xmpd pref pref vdd vdd sg13_lv_pmos w=2u l=2u        ; long, so vdd ripple barely moves the copies
xmp1 vbn pref vdd vdd sg13_lv_pmos w=2u l=2u
xmp2 vbc pref vdd vdd sg13_lv_pmos w=2u l=2u
xmp3 vbn2 pref vdd vdd sg13_lv_pmos w=2u l=2u

* OUTPUT DIODES
* One diode a line, so the latch's kickback on vbn2 does not reach the preamplifier's tail.
xmbn vbn vbn vss vss sg13_lv_nmos w=1u l=2u
xmbc vbc vbc vss vss sg13_lv_nmos w=1u l=2u
xmbn2 vbn2 vbn2 vss vss sg13_lv_nmos w=1u l=2u
xcbn vbn vss cap_cmim w=6u l=6u       ; 54 fF against the tail's drain coupling
xcbc vbc vss cap_cmim w=6u l=6u
xcbn2 vbn2 vss cap_cmim w=6u l=6u

* COMMON-MODE REFERENCES
* Ratios of rhigh track vdd, which keeps the preamplifier's loads and the CMFB
* tails in saturation from 1.08 to 1.32 V. About 1.8 uA a divider.
xr1 vdd vcmo vss rhigh w=0.5u l=100u       ; 5/12 of vdd
xr2 vcmo vss vss rhigh w=0.5u l=140u       ; vcmo 0.70 V at 1.2 V
xcmo vcmo vss cap_cmim w=8u l=8u            ; 100 fF holds vcmo against the sense pairs' kickback
xr3 vdd vb2 vss rhigh w=0.5u l=110u
xr4 vb2 vss vss rhigh w=0.5u l=130u        ; vb2 0.65 V at 1.2 V
xcb2 vb2 vss cap_cmim w=8u l=8u
.ends lc_bias
