* liftcolumn shift of the floating top plates at the trip, whole column with the ramp held at the sampled level

.include $ROOT/cells/liftcolumn.spice
.include $ROOT/benches/lib/sequence.sp

.param tclk=10n
.param lsb={0.8/1024}
.param vrst=0.9
.param dramp=0.02
.param vrampn={vrst+dramp}
.param level=500.3

* SEQUENCE
* The controls follow lc_seq for a conversion started at clock 4: each switch moves just
* after the rising edge of its phase clock.
* The ramp then stays at the sampled level, so the sampled difference is zero and
* in2p - in2n settles to G times the shift of the plates.
.param n0=4
.func edge(n) {(n0 + n)*tclk + 150p}
.param tmeas={(n0 + seq_ramp + 25)*tclk} tend={(n0 + seq_ramp + 30)*tclk}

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
vrs rs 0 pwl(0 {vddd} {edge(seq_rs)} {vddd} {edge(seq_rs)+100p} 0)
vazp azp 0 pwl(0 {vddd} {edge(seq_azp)} {vddd} {edge(seq_azp)+100p} 0)
vss ss 0 pwl(0 {vddd} {edge(seq_ss)} {vddd} {edge(seq_ss)+100p} 0)
vrr rr 0 pwl(0 0 {edge(seq_ramp)} 0 {edge(seq_ramp)+100p} {vddd})
vsr sr 0 pwl(0 0 {edge(seq_ramp)} 0 {edge(seq_ramp)+100p} {vddd})
* conv stays low, so the latch rests in precharge. With the ramp held at the sampled level
* its inputs sit near balance, and with the planted hysteretic second stage the first
* evaluation stopped the run at tt with "timestep too small". Only in2 is measured.
vconv conv 0 0

* PIXEL
vpix pix 0 pwl(0 {vrst} {(n0+seq_tx)*tclk} {vrst} {(n0+seq_tx)*tclk+1n} {vrst-level*lsb})
rpix pix col 4k
ccol col 0 1p

* RAMP LINES
vrampp rampsrc 0 {vrampn - level*lsb}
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
.meas tran in2_pp_mv param={in2_pp*1e3}
.meas tran shift_level param={level}

* Simulated length, for the count of CI's clocks
.meas tran tran_end_s max time
.end
