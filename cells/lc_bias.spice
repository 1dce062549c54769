.subckt lc_bias ibias vbn vbc vbn2 vcmo vb2 vb3 vdd vss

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

* PREAMPLIFIER OUTPUT LEVEL AND LATCH INPUT LEVEL
* A ratio of rhigh tracks vdd, which keeps the preamplifier's loads and the CMFB
* tails in saturation from 1.08 to 1.32 V. It draws about 1.8 uA. vb3 is the latch's
* input common mode while the second stage stores its offset.
xr1 vdd vb3 vss rhigh w=0.5u l=72u         ; vb3 0.84 V at 1.2 V, 0.7 of vdd
xr3 vb3 vcmo vss rhigh w=0.5u l=28u
xr2 vcmo vss vss rhigh w=0.5u l=140u       ; vcmo 0.70 V at 1.2 V
xcmo vcmo vss cap_cmim w=8u l=8u            ; 100 fF holds vcmo against the sense pairs' kickback
xcb3 vb3 vss cap_cmim w=8u l=8u             ; the latch kicks vb3 through the closed storage switches

* SECOND-STAGE INPUT LEVEL
* vb2 copies the second stage's input device at its own current density, on a
* unit diode, so its tail keeps the unit's drain voltage at every corner and the
* tail stays saturated at ss_cold.
xmref pref ibias vss vss sg13_lv_nmos w=1u l=2u      ; pulls 2 uA from the PMOS diode
xmpd pref pref vdd vdd sg13_lv_pmos w=2u l=2u        ; long, so vdd ripple barely moves the copy
xmp2 vb2 pref vdd vdd sg13_lv_pmos w=2u l=2u
xmrin vb2 vb2 tailr vss sg13_lv_nmos w=1.6u l=0.4u   ; 2/5 of a 4 um input device at 2 of its 5 uA
xmrt tailr tailr vss vss sg13_lv_nmos w=1u l=2u      ; the tail unit's own drain voltage
xcb2 vb2 vss cap_cmim w=8u l=8u
.ends lc_bias
