* liftcolumn shift of the floating top plates in both conversions of digital auto-zero, whole column with the ramp held at the sampled level

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/sequence.sp

.param tclk=10n
.param lsb={0.8/1024}
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}
.param level=500.3

* SEQUENCE
* The controls follow lc_seq for a conversion in digital auto-zero started at clock n0: each
* switch moves just after the rising edge of its phase clock. The ramp stays at the sampled
* level in both conversions, so the sampled difference is zero and in2p - in2n settles to
* G times the shift of the plates. The reference conversion opens azp and azn on one clock
* and the signal conversion opens azp after azn, so the two shifts are measured apart.
* A reference window of 2 counts holds the ramps on the plates for 21 clocks, 15 of
* settling and 5 of measure.
.param n0=1 ref_len=2 lag={seq_daz(ref_len)}
.func edge(n) {(n0 + n)*tclk + 150p}
.param ref_back={seq_ref_conv + ref_len + seq_tail + 1}
.param tref={(n0 + seq_ref_ramp + 15)*tclk} tref_end={(n0 + seq_ref_ramp + 20)*tclk}
.param tmeas={(n0 + seq_ramp + lag + 15)*tclk} tend={(n0 + seq_ramp + lag + 20)*tclk}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.8
rvcm vcmsrc vcm 200
cvcm vcm 0 2p
ibias vdd ibias 2u
cibias ibias 0 1p

* CLOCK AND CONTROLS
vclk clk 0 pulse(0 {vddd} 0 100p 100p {tclk/2-100p} {tclk})
vazo azo 0 pwl(0 {vddd} {edge(seq_azo)} {vddd} {edge(seq_azo)+100p} 0)
vazn azn 0 pwl(0 {vddd} {edge(seq_azn)} {vddd} {edge(seq_azn)+100p} 0)
vrs rs 0 pwl(0 {vddd} {edge(seq_azn+1)} {vddd} {edge(seq_azn+1)+100p} 0
+ {edge(ref_back+1)} 0 {edge(ref_back+1)+100p} {vddd} {edge(seq_rs+lag)} {vddd} {edge(seq_rs+lag)+100p} 0)
vazp azp 0 pwl(0 {vddd} {edge(seq_azn)} {vddd} {edge(seq_azn)+100p} 0
+ {edge(ref_back+2)} 0 {edge(ref_back+2)+100p} {vddd} {edge(seq_azp+lag)} {vddd} {edge(seq_azp+lag)+100p} 0)
vss ss 0 pwl(0 {vddd} {edge(seq_azn+1)} {vddd} {edge(seq_azn+1)+100p} 0
+ {edge(ref_back+1)} 0 {edge(ref_back+1)+100p} {vddd} {edge(seq_ss+lag)} {vddd} {edge(seq_ss+lag)+100p} 0)
vrr rr 0 pwl(0 0 {edge(seq_ref_ramp)} 0 {edge(seq_ref_ramp)+100p} {vddd}
+ {edge(ref_back)} {vddd} {edge(ref_back)+100p} 0 {edge(seq_ramp+lag)} 0 {edge(seq_ramp+lag)+100p} {vddd})
vsr sr 0 pwl(0 0 {edge(seq_ref_ramp)} 0 {edge(seq_ref_ramp)+100p} {vddd}
+ {edge(ref_back)} {vddd} {edge(ref_back)+100p} 0 {edge(seq_ramp+lag)} 0 {edge(seq_ramp+lag)+100p} {vddd})
* conv stays low, so the latch rests in precharge. With the ramp held at the sampled level
* its inputs sit near balance, and with the planted hysteretic second stage the first
* evaluation stopped the run at tt with "timestep too small". Only in2 is measured.
vconv conv 0 0

* PIXEL
vpix pix 0 pwl(0 {vrst} {(n0+seq_tx+lag)*tclk} {vrst} {(n0+seq_tx+lag)*tclk+1n} {vrst-level*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP LINES
* rampp steps to the signal's level with the transfer, while the ramp switches are open.
vrampp rampsrc 0 pwl(0 {vrampn} {(n0+seq_tx+lag)*tclk} {vrampn} {(n0+seq_tx+lag)*tclk+1n} {vrampn - level*lsb})
rrampp rampsrc rampp 500
crampp rampp 0 1p
vrampn rampnsrc 0 {vrampn}
rrampn rampnsrc rampn 500
crampn rampn 0 1p

* COLUMN
xcol col rampp rampn vcm ibias clk rs ss rr sr azp azn azo conv cmp vddd vdd 0 liftcolumn

.save v(xcol.in2p) v(xcol.in2n) v(xcol.o2p) v(xcol.o2n)
.tran 0.2n {tend}

.meas tran in2_avg avg par('v(xcol.in2p) - v(xcol.in2n)') from={tmeas} to={tend}
.meas tran in2_pp pp par('v(xcol.in2p) - v(xcol.in2n)') from={tmeas} to={tend}
.meas tran in2_mv param={in2_avg*1e3}
.meas tran in2_ref_avg avg par('v(xcol.in2p) - v(xcol.in2n)') from={tref} to={tref_end}
.meas tran in2_ref_mv param={in2_ref_avg*1e3}
.meas tran in2_pp_mv param={in2_pp*1e3}
.meas tran shift_level param={level}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
