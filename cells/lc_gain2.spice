.subckt lc_gain2 in2p in2n o2p o2n vbn2 vdd vss

* INPUT PAIR
* Wide for gm near weak inversion at 5 uA a side. W L of 1.6 um2 holds the pair offset near
* 4 mV, and l=0.4u halves gds against l=0.3u. Input capacitance 21 to 30 fF with Miller.
XM1 o2n in2p tail vss sg13_lv_nmos w=4u l=0.4u
XM2 o2p in2n tail vss sg13_lv_nmos w=4u l=0.4u

* TAIL, 5 UNITS
XT1 tail vbn2 vss vss sg13_lv_nmos w=1u l=2u
XT2 tail vbn2 vss vss sg13_lv_nmos w=1u l=2u
XT3 tail vbn2 vss vss sg13_lv_nmos w=1u l=2u
XT4 tail vbn2 vss vss sg13_lv_nmos w=1u l=2u
XT5 tail vbn2 vss vss sg13_lv_nmos w=1u l=2u

* CROSS PAIR ON ONE UNIT
* Fixed current and moderate inversion keep gm near 17 uS at every corner, about 0.55 of the
* load and pair conductance, so A2 doubles with no hysteresis. A cross pair fed from vdd
* would change its current tenfold across the corners.
XC1 o2p o2n cross vss sg13_lv_nmos w=0.7u l=0.7u
XC2 o2n o2p cross vss sg13_lv_nmos w=0.7u l=0.7u
XT6 cross vbn2 vss vss sg13_lv_nmos w=1u l=2u       ; its 1 uA a side also drops across the loads

* DIVIDER LOADS
* A divider of one material ties the output common mode to 0.86 vdd less a small drop, so it
* stays inside 0.65 to 0.95 V from 1.08 to 1.32 V without a common-mode loop.
XRU1 vdd o2p vss rppd w=0.5u l=87u       ; 44.7 kOhm, narrowest rppd for least capacitance
XRD1 o2p vss vss rppd w=0.5u l=533u      ; 274 kOhm, k = 0.86
XRU2 vdd o2n vss rppd w=0.5u l=87u
XRD2 o2n vss vss rppd w=0.5u l=533u

.ends lc_gain2
