.subckt lc_az outp outn in2p in2n vb2 azo vdd vss

* HOLD CAPACITORS
* 100 fF each, 3.6 x 18.2 um. The bottom plate (MINUS) faces the driven preamplifier output.
xcazp in2p outp cap_cmim w=3.6u l=18.2u
xcazn in2n outn cap_cmim w=3.6u l=18.2u

* AUTO-ZERO SWITCHES
* Transmission gates, because neither half alone passes vb2 from 0.55 to 0.8 V at 1.08 V and
* 0 C (about 120 kOhm at 0.55 V, 40 kOhm at 0.65 V, against 128 fF and 280 ns). When open,
* each gate leaks under 5 pA at 1.32 V and 85 C with in2p at 0.25 or 1.05 V. The PMOS is
* 0.3 um long to cut its drain-induced leakage near vdd at 1.08 V.
xnp in2p azo vb2 vss sg13_lv_nmos w=0.3u l=0.13u
xpp in2p azob vb2 vdd sg13_lv_pmos w=0.6u l=0.3u
xnn in2n azo vb2 vss sg13_lv_nmos w=0.3u l=0.13u
xpn in2n azob vb2 vdd sg13_lv_pmos w=0.6u l=0.3u

* LOCAL INVERTER
xia azob azo vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib azob azo vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends lc_az
