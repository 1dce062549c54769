.subckt lc_gain2 in2p in2n o2p o2n vbn2 vb3 azo vdd vss

* INPUT PAIR
* Wide for gm near weak inversion at 5 uA a side. W L of 1.6 um2 holds the pair offset near
* 4 mV, and l=0.4u halves gds against l=0.3u. Input capacitance 21 to 30 fF with Miller.
XM1 d2n in2p tail vss sg13_lv_nmos w=4u l=0.4u
XM2 d2p in2n tail vss sg13_lv_nmos w=4u l=0.4u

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
XC1 d2p d2n cross vss sg13_lv_nmos w=0.7u l=0.7u
XC2 d2n d2p cross vss sg13_lv_nmos w=0.7u l=0.7u
XT6 cross vbn2 vss vss sg13_lv_nmos w=1u l=2u       ; its 1 uA a side also drops across the loads

* DIVIDER LOADS
* A divider of one material ties the output common mode to 0.86 vdd less a small drop, so it
* stays inside 0.65 to 0.95 V from 1.08 to 1.32 V without a common-mode loop.
XRU1 vdd d2p vss rppd w=0.5u l=87u       ; 44.7 kOhm, narrowest rppd for least capacitance
XRD1 d2p vss vss rppd w=0.5u l=533u      ; 274 kOhm, k = 0.86
XRU2 vdd d2n vss rppd w=0.5u l=87u
XRD2 d2n vss vss rppd w=0.5u l=533u

* OUTPUT STORAGE
* The stage's own offset (about 4 mV at in2, 20 mV here) is stored on these caps while azo
* holds o2p and o2n at vb3, so only the latch's offset is left behind the stage. 40 fF
* against the latch's 4 fF keeps 0.9 of the swing. Bottom plates face the driven drains.
xcop o2p d2p cap_cmim w=5.2u l=5.2u
xcon o2n d2n cap_cmim w=5.2u l=5.2u

* STORAGE SWITCHES
* PMOS only, since vb3 sits at 0.7 vdd. l=0.3u cuts the drain-induced leakage when o2p or
* o2n swings up towards vdd during a conversion.
xsp o2p azob vb3 vdd sg13_lv_pmos w=0.5u l=0.3u
xsn o2n azob vb3 vdd sg13_lv_pmos w=0.5u l=0.3u
xia azob azo vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib azob azo vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends lc_gain2
