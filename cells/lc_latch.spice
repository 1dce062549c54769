.subckt lc_latch o2p o2n clk en cmp cmpb vdd vss

* CLOCK GATE
* The latch rests in precharge with cmp cleared while en is low, which is everything outside
* the compare phase. Through auto-zero its inputs sit on vb3 together, and a StrongARM that
* evaluates exactly balanced inputs resolves only on noise, which the simulator does not have.
* Between the ramps' closing and the compare phase the preamplifier is still settling, and a
* decision taken there would be stale.
XEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XIP1 clkm clk vdd vdd sg13_lv_pmos w=4u l=0.13u      ; two in series drive the tail and four precharge gates
XIP2 clkb enb clkm vdd sg13_lv_pmos w=4u l=0.13u
XIN1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
XIN2 clkb enb vss vss sg13_lv_nmos w=1u l=0.13u

* STRONGARM
XMT tail clkb vss vss sg13_lv_nmos w=2u l=0.13u      ; stronger than the pair, so it never limits
XM1 x1 o2p tail vss sg13_lv_nmos w=1.5u l=0.15u      ; about 12 mV offset, 0.9 ns from 0.68 V at ss_cold
XM2 x2 o2n tail vss sg13_lv_nmos w=1.5u l=0.15u      ; small gate keeps kickback onto o2p, o2n low
XM3 a1 a2 x1 vss sg13_lv_nmos w=1u l=0.13u
XM4 a2 a1 x2 vss sg13_lv_nmos w=1u l=0.13u
XM5 a1 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XM6 a2 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* PRECHARGE
XP1 a1 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XP2 a2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XP3 x1 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XP4 x2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT INVERTERS
* Every a node sees one fixed inverter load. An SR gate on a1 and a2 would load them by its
* own state and give the latch memory. Threshold skewed low, so the common dip of a1 and a2
* early in evaluation does not reach the SR latch.
XBP1 s1 a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XBN1 s1 a1 vss vss sg13_lv_nmos w=1u l=0.13u
XBP2 r1 a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XBN2 r1 a2 vss vss sg13_lv_nmos w=1u l=0.13u

* NOR SR LATCH
* s1 rises when o2p wins, which sets cmp. Both low during precharge, so cmp holds. enb is a
* third input of the cmp gate, which clears cmp outside the compare phase.
XSP0 sq enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XSP1 sp cmpb sq vdd sg13_lv_pmos w=1.5u l=0.13u
XSP2 cmp r1 sp vdd sg13_lv_pmos w=1.5u l=0.13u     ; three in series, widened to keep the rise time
XSN0 cmp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XSN1 cmp r1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XSN2 cmp cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u
XRP1 rp cmp vdd vdd sg13_lv_pmos w=1u l=0.13u
XRP2 cmpb s1 rp vdd sg13_lv_pmos w=1u l=0.13u
XRN1 cmpb s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRN2 cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends lc_latch
