.subckt lc_bias ibias vbn vbc vbn2 vcmo vb2 vdd vss

* INPUT DIODE
* Every NMOS current source of the column is a copy of this unit at 2 uA. Its
* drain sits near the tails' own drains, so the copies are within a few percent.
xmin ibias ibias vss vss sg13_lv_nmos w=1u l=2u

* FILTERED COPIES
* One RC a line, so the latch's kickback on vbn2 and the sense pairs' on vbc do
* not reach the preamplifier's tail. No DC current flows in the resistors.
xrbn ibias vbn vss rhigh w=0.5u l=20u        ; about 55 kOhm, 5 ns with the cap
xrbc ibias vbc vss rhigh w=0.5u l=20u
xrbn2 ibias vbn2 vss rhigh w=0.5u l=20u
xcbn vbn vss cap_cmim w=8u l=8u               ; 100 fF against the tail's drain coupling
xcbc vbc vss cap_cmim w=8u l=8u
xcbn2 vbn2 vss cap_cmim w=8u l=8u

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
