Design failures
===============

Each entry is a circuit, logic or testbench that did not work when first run,
with its cause and the fix taken.

Preamplifier gain below 20 with plain current-source loads
    A current-source-loaded NMOS pair at 0.3 V drain-source voltage gave A1 of
    16 to 23, because gm/gds of the short input devices is only 18 to 30 there.
    A weak NMOS cross pair now cancels about half of the output conductance.

Cross pair gain set by a threshold
    The first cross pair had its sources on ground, so its gm followed vcmo minus
    the threshold and A1 ranged from 21 to 48 over the corners. It now shares one
    tail unit with a replica, so its current, and so its gm, follows the bias.

Long cross devices slowed the preamplifier
    Cross devices 12 um long added 33 fF a side and pushed tau1 to 33 ns. They
    were cut to 0.15 x 2 um.

CMFB unit off its mirror ratio
    A vbc unit with its drain at 0.83 V ran 13% high against the diode, which
    moved the output common mode by +29 mV at ff_hot. A cascode at vcmo now holds
    its drain at the sense pairs' tail voltage.

CMFB tails out of saturation at ss_cold
    The sense pairs' tails sat at 0.16 V at 1.08 V and 0 C, and the output common
    mode was 23 mV low. The sense devices were widened for a lower gate-source
    voltage.

CMFB margin with the real second stage
    The loop had 54 degrees with lc_gain2 as its load, which is lighter than the
    28 fF stand-in it was sized on. The PMOS loads were made smaller, which moved
    the pole at their gates up.

Bias mirror ran 13% high at ff_hot
    The first lc_bias copied ibias through a PMOS mirror whose NMOS reference sat
    at 0.82 V against 0.32 V at the input diode. Every tail ran 13% high at ff_hot
    and the cmfb figure failed its tail check. Each bias line is now a filtered
    copy of the input diode's gate, with no DC current in the filter.

Floating nodes pulled down by gmin in the noise testbench
    The top plates were first held for the operating point by 1 TOhm to vcm.
    ngspice's gmin of 1 pS to ground made that a divider, the pair sat at 0.37 V,
    and G read 7.7. The hold resistors are now 10 GOhm.

Auto-zero state missing at power-up in cosimulation
    Verilator sees no falling edge of rst_n when rst_n is already low at time 0,
    so asynchronously reset flops that reset to 1 started at 0 and the auto-zero
    switches were open until the first clock. Every flop of lc_seq now resets to
    0, and the five auto-zero switches are driven from inverted "open" flags, so
    the all-zero start is the auto-zero state.

Ramp generator off its start level before the window
    The counter first loaded the window's start count only at clock 64, three
    clocks after sr closes, so a ramp generator driven by the count sat at the
    previous conversion's last level while Cs was first connected to it. The
    count is now loaded when the conversion starts.

Operating point lost under mismatch in cosimulation
    With the kit's mismatch models every offset, ripple and delay sample failed
    its operating point (all nodes nan). d_cosim gives 0 on every output until
    its first evaluation, so every switch was open at the operating point and
    the top plates had no DC path. The bench-side wrapper now holds the five
    auto-zero lines high for the first 2 ns, as the logic's asynchronous reset
    does in silicon.

Offset sigma over the limit: preamplifier output offset
    The first full sign-off run missed offset_sigma (0.75 mV at tt, 20 samples)
    and ripple_shift on one sample. On the worst sample the preamplifier's own
    offset times an A1 of 45 stored 290 mV on Caz, one output sat near 0.51 V
    with its input device close to triode, and the incremental G at the trip
    fell from 28 to about 7, so the second stage's and the latch's offsets
    reached the input. The trip of that sample also moved by 2.4 mV when rampn
    moved by 20 mV. Attempts, each with 8 samples at tt:

    * input pair 2 x 2 um with the cross pair kept: 0.61 mV, but A1 rose to 134
      at ff_hot because the cross pair cancels more of a smaller gds;
    * input pair 1.4 x 2 um with the cross pair kept: 0.94 mV, A1 of 487 at
      ff_hot;
    * cross pair removed, input pair 1 x 1 um: 0.60 mV, A1 of 22 at every
      corner;
    * cross pair removed, input pair 2 x 2 um: 0.37 mV, A1 of 26 to 29.

    These fixed-seed figures are only a guide, because the kit draws mismatch in
    instance order, so a change in the number of preamplifier devices redraws the
    second stage and the latch as well. The cross pair is gone and the pair is
    back at 1 x 1 um, because a 2 x 2 um pair's gate current put 30 to 35 pA on
    the floating top plates at 85 C. With the rebalanced CMFB below, the full
    sign-off run gives 0.415 mV at tt, 0.434 mV at ss_cold and 0.469 mV at
    ff_hot (20 samples). The
    offset is now set mostly by the second stage and the latch over a G of
    about 14.

CMFB margin near 47 degrees without the cross pair
    Without the cross pair the common-mode loop gained 7 dB of low-frequency
    gain, and the pole of the load gates (about 220 fF on vgl) sat near the
    crossing. The loads were shortened to 1.2 um, 40 fF of cap_cmim on each output
    now sets the dominant pole, and the margin is 60 to 67 degrees.

Output common mode spread of 25 to 30 mV
    The sense pairs' tails follow vcmo at their drains, the feed units under xq1
    and xq2 drift from the tail at ss_cold, and the diodes run at a different
    source-drain voltage from the loads. A PMOS mirror now returns the output
    side of both sense pairs into the CMFB node, which cancels the sense tails
    and doubles the sense gain. The spread is 8.5 mV over the corners.

Start-up stopped at ss_cold
    The start-up testbench stopped with "timestep too small" at a latch clock
    edge 2.44 us into the run at ss_cold, with the preamplifier static. The deck
    now sets abstol to 1e-13 A and chgtol to 1e-16 C, and the run settles in
    1.16 us.

Dark codes early over a full-scale conversion
    A full 1024-count conversion at ff_hot read a black pixel 9 counts early
    against its window. For the first microseconds of a dark conversion the
    signal-side plate sits 0.66 V below vcm, the preamplifier railed (outputs at
    0.09 and 1.32 V), and Caz carried the swing to in2p at a few mV, where the
    NMOS half of its auto-zero gate leaks with no gate drive left. Antiparallel
    NMOS diodes (2 x 0.5 um) across outp and outn now hold the outputs within
    about 0.2 V of vcmo at ff_hot, so in2p and in2n stay within about 0.3 V of
    vb2 and the tail stays saturated. The same black pixel reads 13 over the
    full conversion against 12 in its window at ff_hot on the schematic, and
    11 against 9 on the extracted core.
    The top plates still lose about 0.8 mV differentially over a full dark
    conversion at ff_hot, because the input pair's gate current changes sign
    on the side whose gate is 0.66 V low (about 35 pA between inp and inn at
    the start, against 0 at balance). That is about 1 LSB at the input, above
    the 0.3 LSB that the drift should stay under, and it stays open in
    signoff/pending with its figure. Attempts on the full_scale row (a black
    pixel over 1024 counts within 1 LSB of its window code):

    * attempt 1, the output clamp: the shift at ff_hot fell from 9 counts to
      1 on the schematic and 2 on the extracted core (black pixel), and to 2
      for the pixel 5 mV above reset and the 40.5 LSB level on the schematic;
    * attempt 2, second-stage storage of 80 fF instead of 40 fF: the storage
      drift fell from 9.3 to 7.7 mV at ff_hot for the pixel 5 mV above reset,
      and the shift stayed at 2, since the top plates set it. The storage was
      kept at 40 fF.

    * attempt 3, shorter input devices, since the gate current of a device
      that is on is channel tunnelling and scales with its area (about 14 pA
      a device of 1 um2 at ff and 85 C, against 0.6 pA with the gate 0.66 V
      low). At 0.5 um the black pixel read 12 over 1024 counts against 11 in
      its window at ff_hot (1 LSB, plate drift 0.42 mV), but A1 fell from 19.2
      to 15.5 and G from 10.8 to 9.1, and the offset sigma rose to 0.674 mV
      over 20 samples at ff_hot, over the 0.6 mV row. At 0.7 um the black
      pixel read 12 against 11 (1 LSB, plate drift 0.54 mV), G was 9.98 and
      the offset sigma 0.517 mV (signoff sim fullscale and offset at ff_hot on
      the extracted core). The input devices are now 1 x 0.7 um.

    The drift of the plates (0.54 mV, about 0.7 LSB) still misses the 0.3 LSB
    design target, which stays in signoff/pending.

Second stage's offset in the sum
    The offset row was set by the second stage (about 4 mV at in2) and the
    latch over a G of about 14. The second stage now stores its own offset on
    40 fF at its outputs while azo is closed, with PMOS switches to vb3, a new
    tap at 0.7 vdd on the vcmo divider. Only the latch's offset over G A2 is
    left of the two. Attempts on the stretch row (0.4 mV), 20 samples at
    ff_hot on the schematic:

    * first cut, no output storage on the second stage: 0.469 mV;
    * attempt 1, output storage on the second stage with the output clamp and
      the gated latch clock: 0.467 mV (signoff sim offset at ff_hot), with a
      mean of 0.99 mV and one sample at 2.34 mV.

    The second stage's offset was therefore not the term that sets the sigma.
    With the drawn core and 0.7 um input devices the sigma was 0.517 mV at
    ff_hot (A2 4.73, G 10.0). Two further attempts went at the latch, whose
    12 mV over G A2 of about 47 was the largest term left (20 samples at
    ff_hot on the extracted core, signoff sim offset):

    * attempt 2, latch input pair 3 x 0.3 um instead of 1.5 x 0.15 um:
      0.402 mV, which puts the latch's share at about 0.38 mV and the rest at
      about 0.35 mV;
    * attempt 3, latch input pair 4 x 0.4 um: 0.362 mV at ff_hot, 0.227 mV at
      tt and 0.172 mV at ss_cold, with the conv codes unchanged at tt and
      ss_cold and A2 through the storage down to 4.26 at ff_hot. In the
      clean-clone sign-off run of that design, ripple sample 4 at ss_cold
      stopped with "timestep too small" at 3.69 us, where the latch met its
      balance point, so ripple_shift had no figure, and the delay's stretch
      row missed (6.3 ns at ff_hot). The pair went back to 1.5 x 0.15 um.

    The stretch row stays printed as missed (0.517 mV at ff_hot) after these
    three recorded attempts. The larger pair meets it once the ripple and
    delay testbenches run through the latch's balance point with it.

Latch stuck at its balance point during auto-zero
    With the second stage's outputs stored, both latch inputs sit on vb3
    through equal switches during auto-zero. A nominal run has no asymmetry
    and no noise, so the StrongARM took each evaluation to its exact balance
    point and ngspice stopped with "timestep too small" (conv at tt after
    125 ns, ripple at ss_cold). The latch clock is now gated by azo, so the
    latch rests in precharge through auto-zero. The conv, ripple and full-scale
    testbenches run at every corner with the default tolerances, and no
    kickback lands on o2p and o2n at the instant their storage opens.

Leakage testbench states
    The first leakage testbench set in2p below vb2 with a parameter expression
    of the form {start > 0.5 ? -swing : 0}, which ngspice evaluated with the
    wrong sign, so both sides sat above vb2. With the offsets taken from a copy
    of vb2 through a VCVS, the operating point then found a solution with vb2
    at -0.77 V through the off switches' junctions. The testbench now reads
    vb2 and vb3 from a first operating point and sets both sides as constants
    with the sign outside the conditional.

Drawn core slower than its schematic, with a Miller load on the plates
    The first drawn lc_core ran inp and inn on the Metal3 tracks next to outp
    and outn along most of the strip. The extraction showed 7.6 fF from inp to
    outp (and inn to outn), which the preamplifier's gain turns into positive
    feedback onto the floating plates, and 43 fF of wiring on each output. The
    column's latency rose from 2 to 6 or 7 counts at tt. inp and inn now run
    beside the bias lines, 0.2 fF from the outputs, and the rails run beside
    outp and outn. The outputs then carry about 65 fF of wiring each, so the
    band-limit caps went from 40 to 30 fF, which keeps 55 degrees of CMFB
    margin on the schematic and gives 70 degrees on the extracted core. The
    latency at tt is 4.7 counts and the fixed delay count is 5.

Offset window set from the schematic
    On the extracted core the offset testbench's mismatch sample 2 at ff_hot
    made no decision inside its fine ramp, so offset_sigma and ripple_shift
    had no figure. The window (1/8 LSB a clock over 60 clocks) reached 3.1 mV
    above the ideal trip, set when the schematic stored its count about two
    clocks after the trip. The drawn core's latency was five counts and its
    plate wiring unequal (below), so the samples sat from 1 to over 3 mV. With
    the wiring balanced the 20 samples at ff_hot lie from 0.5 to 2.3 mV, and
    the window of the offset and ripple testbenches now runs from 3 LSB below
    to 4.4 LSB above the ideal trip.

Unequal wiring on the top plates
    In the first drawn core inp ran between vbc and vbn while inn had vb2 on
    one side and an empty track on the other, so inp carried 18.8 fF of
    wiring against 12.7 fF. A common step of the bottom plates then reached
    the two plates unequally, and the dark trip moved by 0.59 mV for rampn
    30 mV above or below the reset level (case_rampn). Putting vcmo on the
    empty track balanced the capacitance but moved the offset by 5.3 mV at
    tt, because azo's edge on the next track kicks vcmo while the switches
    open, and inn follows it. vss now has a second track there, and another
    beside outp, mirrored. inp and inn carry 18.4 and 18.2 fF, and case_rampn
    gives the same trip (0.98 mV) for rampn 0 and 30 mV above and below the
    reset level at tt. The track beside outp later became vdd (see "Ground
    bounce through the output tracks").

Start-up probe lost on the drawn core
    On the extracted core the start-up deck's operating point failed at every
    corner, with a singular matrix at xcol.xcore.xpre.tail. signoff renames a
    probe into an extracted cell only where the deck itself instantiates the
    cell, and the start-up deck reaches lc_core through the column, so the
    meter's source hung on a new, floating node. The tail is now a port of
    lc_preamp and a net of lc_core itself, labelled tail in the layout, and
    every testbench probes xcore.tail. The start-up row settles in 1.12 us at
    tt on the extracted core.

Second-stage testbench stopped at a crossing
    blk_back stopped with "timestep too small" at ff, 1.08 V and 85 C, at the
    slow ramp's trip, on node vbn2. Its bias stand-in fed vbn2 from a bare
    diode, where lc_bias puts an RC on the line. With the same rhigh and
    100 fF as lc_bias, the testbench ran at ff and ss at 1.08 V and 85 C, but
    its offset run at ff_hot then stopped at 30 ns on the latch supply. The
    testbench now also runs with the current and charge tolerances of the
    start-up testbench (abstol 1e-13, chgtol 1e-16), and runs at tt, ss_cold,
    ff_hot and both crossings.

Fixed delay count after the input devices were shortened
    With 0.7 um input devices and the balanced wiring, the conv run at tt on
    the extracted core read 972, 511 and 51 against ideal codes of 975, 515
    and 55, one count sooner than before, and the delay count of 5 gave a
    code error of 2 LSB at tt. The fixed delay count is now 4 and the delay
    row's nominal 26.2 ns, both from runs at tt on the extracted core.


A hysteretic second stage left no offset to fit
    With the planted second-stage fault, blk_back's offset ramp (+-10 mV at
    in2) made no decision, so no offset was measured, and a fit that needs it
    would have stopped the model testbench, which does not count as catching
    the fault. The fit now marks the offset as missing, the model runs
    without one, and code_diff_lsb is printed as found, with both sets of
    codes beside it (972, 512 and 52 from the model against 972, 509 and 49
    from the faulty column at tt, 3 LSB). A hysteresis small enough to fall
    inside the ramp would be fitted as the offset of the upward trip and
    copied by the model.

No full-scale drift in the model
    The model holds no charge that can leak, so a level reads the same over a
    full 1024-count conversion as in its window (make linearity). The
    full-scale note records the transistors 1 count early for the black pixel
    and the 40.5 LSB level and 2 counts early for the pixel 5 mV above reset
    at ff_hot on the extracted core, from the top plates' drift through the
    input pair's gate current (0.54 mV). At tt both agree with no shift. A
    drift term would need a 1024-count transistor run at every corner to fit,
    while the windowed codes that the model is held to see under 0.1 LSB of
    it. The drift stays with the full_scale row on the transistors, and the
    model's full-scale codes stand for a column without drift.

A stale decision stored as the first count
    With a 40 mV square on vss at ff_hot, one mismatch sample read its 500.3 LSB
    pixel as 1023. The latch evaluated from azo's opening on, while the
    preamplifier still followed the sampling phase, and rr and sr closed only
    three clocks before conv, against a tau1 of 27 ns, so o2p - o2n was still
    positive at the first count and the register took it as a pixel past the
    ramp's start. The latch is now held in precharge with cmp cleared while
    conv is low, conv rises 14 clocks (about five tau1) after the ramps reach
    both bottom plates, and lc_reg stores a decision only where it saw cmp low
    at the clock edge before.

Pixel settling cut short in the shorter sequence
    The first shorter sequence opened azp 8 clocks after tx. It was checked
    against the old one on the dark level of the offset testbench at ff_hot,
    which has no transfer step, and read the same codes. At ss_cold the
    mid-scale level's 0.39 V step pulled inp 120 mV down through Cs against
    the on resistance of azp, drove the preamplifier into its clamp, and inp
    and the floating inn recovered with about tau1: inp was still 2.1 mV low
    when azp opened, and the clean conversion of the ripple testbench made no
    decision in its window. azp now opens 20 clocks after tx rises (7.5
    tau1), and the sequence was checked with a transfer step at ss_cold.

Ground bounce through the output tracks
    A 40 mV square on vss through 10 Ohm shifted the trip by 1.25 to 1.375 LSB
    at ff_hot, twice the shift of the same square on vdd. The extraction
    showed outp with 47.5 fF to vss and 1.0 fF to vdd, and outn with 8.1 fF
    to vss and 42.2 fF to vdd, because the second vss track ran beside outp
    as the mirror of vdd beside outn. Any bounce of either rail then reached
    the preamplifier's outputs as a differential step, about 12 mV peak to
    peak. Auto-zero stored it at azo's rising edge and the latch read the
    other half of the square at its falling edge, so the two did not cancel.
    Splitting vss block by block in a copy of the testbench ranked the core's
    own vss first. The second track is now vdd, so outp and outn both run
    beside vdd (41.5 and 42.4 fF to vdd, 7.0 and 7.9 fF to vss), and the
    centred shift at ff_hot fell to 0.625 LSB on two samples.

Held and floating top plates under ground bounce
    What is left of the bounce comes from the sampling phase. From rs's
    opening until rr closes, Cr's bottom plate floats on the T-switch, and
    inn floats with it, while inp is still held at vcm through azp. The
    floating pair follows the bounce by about 70% (29 mV peak to peak at
    ff_hot) through the bottom plate's junctions and gate overlaps, which
    face vss, while the held plate does not. Its charge is taken when rs
    opens on a rising edge, in the square's high half, so its mean sits 5.6
    to 7.3 mV below the held plate for the rest of the float, and the
    preamplifier is off balance when azp opens. A quarter of an LSB of the
    remaining shift enters this way, through lc_sample's vss. Holding azn
    closed until azp opens, so that the reset level is kept on the floating
    bottom plate alone, removed the asymmetry but moved the offset by several
    mV through the charge of rs's gate, and the clean trips left the fine
    windows at ss_cold and ff_hot, so it was dropped. The float stays, and the
    ground_bounce row shows it within the limit.

Ground bounce at ss_cold through the ramp gates
    With the second vdd track in place, the vss droop case still shifted the
    trip by 1.125 and 1.375 LSB on samples 5 and 8 at ss_cold, and by a
    different amount on every sample. Bouncing one block's vss at a time did
    not find one block that carries it, and a DC sweep of the whole column's
    vss by 40 mV moved outp - outn by under 0.1 mV at the input. In the
    transient each rising edge of vss kicks inp up by about 16 mV and inn by
    3 mV, and only the ramp gates hold the plates to their lines. At ss, 1.08
    V and 0 C the 2u/4u gate on rampp is 21 kOhm at mid-scale (0.53 V), while
    the one on rampn at 0.92 V is under 1 kOhm, so inp recovers over about
    1.5 ns and inn almost at once, and inp - inn averages 1 to 1.6 mV off over
    a clock. The PMOS half's gate is driven from vss and the NMOS half's body
    is vss, so the bounce also modulates the weak gate's resistance, and the
    recovery does not cancel between the rising and falling edges.

    Both ramp gates are now 6u/12u (4.5 kOhm at mid-scale at ss_cold). With
    the old ripple testbench the vss shifts at ss_cold went from -0.125 to
    -1.375 LSB to +0.125 to +0.875 LSB on the same eight samples, and one
    sample stopped on the solver (below). On the testbench with its clean
    reference on the tracked window, ground_bounce reads at most 0.25, 0.25
    and 0.75 LSB at ss_cold, tt and ff_hot, and ripple_shift at most 0.25,
    0.25 and 0.375 LSB (signoff sim signoff/liftcolumn.toml ripple --corner
    ss_cold,tt,ff_hot, 8 samples each, extracted core). The worst case is
    now the centred square on vss at ff_hot, -0.5 to -0.75 LSB on every
    sample, which keeps 25% margin against the 30% aimed at.

Ripple run stopped while the latch resolved
    Without chgtol=1e-16, and with the 6u/12u ramp gates, mismatch sample 8
    of the ripple testbench at ss_cold stopped with "timestep too small" at
    4.556 us, 0.94 ns after a falling clock edge in the vss droop conversion.
    The saved nodes showed the latch resolving normally (a1 at 0.60 V, a2 at
    0.46 V, o2n 17 mV above o2p), so it was no balance point. The same run
    went through with chgtol=1e-15 (284 s), chgtol=1e-16 (392 s) or a shunt
    of 1e15 Ohm from every node to ground (195 s). The deck now carries
    abstol=1e-13 and rshunt=1e15. The shunt leaks 1 fA a volt, four decades
    under the top plates' leakage budget of 10 pA.

Ripple shifts biased by the window's start
    The four rippled conversions ran on 28-count windows centred on the clean
    trip, while the clean conversion that they were compared with ran on a
    45-count window that started further below its trip. Without ripple
    such a tracked conversion read one or two fine counts (0.125 to 0.25
    LSB) off the clean one, and at ss_cold every vdd shift came out positive
    (+0.125 to +0.75 LSB). The clean conversion also started from the
    operating point and the rippled ones two clocks after a release, so the
    rippled ones carried the release's residue (see "Delay spread from the
    second conversion's auto-zero"), which fits the size and sign seen at
    ss_cold. The testbench now runs a short clean conversion
    to centre the windows, then a clean reference on the same tracked window
    as the four rippled ones, and takes every shift against that reference.
    At ss_cold the vdd shifts now lie between -0.25 and +0.125 LSB.

Delay spread from the second conversion's auto-zero
    With the compare phase the delay testbench read 29.975 ns at tt, and
    -5.63 and +5.48 ns about it at ff_hot and ss_cold. Its first conversion
    starts from the operating point. The second started two clocks after the
    first one's release, which kicks the plates and drives the preamplifier
    into its clamp (about 0.4 V), and the output recovers with about 42 ns
    while it drives Caz. azo now opens 18 clocks after the release instead of
    30, so the output was still 7.7 mV off at ss_cold, 5.2 mV at tt, when
    Caz stored it, and the second conversion tripped up to 0.45 mV away from
    the trip that the first found on its fine ramp. The testbench read this
    as delay (+5.8, +3.8 and +1.5 ns at ss_cold, tt and ff_hot on the
    nominal, 3.4 to 7.8 ns over four ss_cold samples). Probes on both trees
    showed the preamplifier's output crossing zero at the same time, with
    only the crossings at in2 and o2 moved. The second start now waits 12
    idle clocks, which leaves under 6% of the residue, and the nominal was
    measured again.

    The residue itself is real. Conversions that start two clocks after the
    previous release, as rows converted back to back do, store up to about
    0.45 mV of it at ss_cold, and no row of the specification sees it,
    because the offset testbench converts once from the operating point. It
    is listed in signoff/pending (back_to_back_residue). The conv and ripple
    testbenches run back to back, and their reference conversions carry the
    same residue as the rippled ones.

Planted second-stage fault stopped the model's shift testbench
    In the two-core CI run with the 6u/12u ramp gates, the model testbench's
    rerun under the planted second-stage fault stopped at tt with "timestep
    too small" at 595 ns, the first falling clock edge after conv rose, so
    model_agreement gave no figure and the fault counted as not caught. The
    shift testbench holds the ramp at the sampled level, so the latch
    evaluated inputs near balance behind the hysteretic second stage. That
    testbench measures in2 alone, and now keeps conv low, so the latch rests
    in precharge. The fault then read 3 LSB at tt and ss_cold, and the
    eight-core CI run caught it.

Ground bounce at a later phase of the clock (open)
    make ripple-phase runs the ripple testbench at ff_hot on 8 samples with the
    square's edges 0, 2.5, 5 and 7.5 ns after the clock's (doc/ripple_phase.rst).
    The supply ripple stays within 0.5 LSB at every phase, but the centred
    square on vss shifts the trip by up to 0.75, 1.0 and 0.625 LSB at 0, 2.5
    and 5 ns, and at 7.5 ns seven of eight samples trip more than 1.375 LSB
    early, so the conversion decides at its tracked window's first count and
    the run gives no figure. The compare phase held: the latch first evaluated
    at conv, on a preamplifier whose output had settled off by that much.

    Bouncing one block's vss at a time (sample 1, edge 7.5 ns, in fine counts
    of 1/8 LSB) gave +6 for lc_core, +2 for lc_sample, +1 each for the buffers
    and lc_gain2, 0 for lc_latch and -2 for lc_bias. In the extracted core inn
    runs beside vss (9.50 fF) and vb2 (7.41 fF), while inp runs beside vbc and
    vbn (7.58 and 7.55 fF) with 1.86 fF to vss, so the totals match but the
    nets do not. Each plate keeps the bounce's level at the instant its
    top-plate switch opens, both on rising clock edges, and a 2% difference in
    their coupling to vss turns the square's level there into an offset.
    Setting inn's coupling to vss equal to inp's in a copy of the extracted
    netlist brought the same conversion from beyond 1.375 LSB to 0.5 LSB, and
    raising inp's to inn's brought it to 0.625 LSB.

    Two track changes were then drawn, simulated and taken back. In the first,
    inp ran between vss and vbn and inn between vss and vbc (a second vss
    track mirrored on the first). The 7.5 ns case at ff_hot hardly moved: six
    of eight samples still tripped more than 1.25 LSB early and the other two
    read +7 fine counts (0.875 LSB). In the second, both plates ran between
    vss and vb2 with equal total loads (18.75 fF each). The 7.5 ns case was
    the same, and the case with the edges on the clock's got worse at
    ff_hot: five of eight samples tripped more than 1.25 LSB early, where the
    tracks above read at most 0.75 LSB, so ground_bounce would have failed
    at ff_hot. The layout is back to the tracks above. On sample 1 with the
    second change, bouncing only the core's vss gave +5 fine counts against
    +6 before. With that bounce kept off parts of the core in a copy of the
    extracted netlist, the input pair's bulks or the band-limit capacitors
    changed nothing, the tail sources one count, and the CMFB sinks or the
    wiring capacitance to vss two each. The plates' coupling to vss is
    therefore not the core's path, and the edit of the extracted netlist
    above changed the plates' total load as well. The present tracks' larger
    coupling of inn to vss seems to offset part of a shift from elsewhere at
    the clock's own phase. No single path was found. bounce_phase stays in
    signoff/pending.

Core tracks: plate loads and bias lines
    The track changes above failed in simulation in three further ways. With
    vbc moved beside azo, azo's falling edge pulled the CMFB tails' gates down
    as Caz was storing the outputs, both outputs fell by 0.5 V, inn floated
    71 mV above inp, and every offset run at ff_hot ran off its window, so
    azo was put between two rails. A vb2 track over the whole height beside
    both outputs added 41 fF to each and raised tau1 from 26.8 to 32.9 ns at
    tt. With vbn beside inp and vbc beside inn, case_rampn moved 0.1 mV
    between rampn 0 and +30 mV at tt and ran off its window at -30 mV: the
    dummy above xin1a gave inp 0.8 fF more to vss than inn (18.75 against
    17.93 fF in all), so the two plates divided the common step on their
    bottom plates unequally when the ramps closed. Running inn's track
    1.95 um further gave both plates 18.75 fF and brought case_rampn to one
    step (0.024 mV). The present tracks carry 18.17 and 17.93 fF, and
    case_rampn reads at most two steps (0.049 mV) from rampn 0. Any later
    track change must keep the two plates' loads within about 0.2 fF.

Second-stage testbench stopped at fs (open)
    blk_back stopped with "timestep too small" at fs, 1.2 V, 27 C in its
    offset run, on node o2p at 360.1 ns (signoff sim benches/crossings.toml
    blk_back --corner fs, schematics). That instant is the end of a falling
    edge of the running clock. The latch sits in precharge with o2p 44 mV
    below o2n, and the second stage is static, so no input is held at the
    latch's balance point. The stop needs both the deck's chgtol=1e-16 and
    the 1 MH inductors on o2p and o2n, and it moves with the step control:

    - with a 0.2 ns print step it stopped at 420.1 ns on vazo#branch, and
      with chgtol alone at 1235 ns
    - with the running clock starting at 25 ns, so that the edges at 10 and
      20 ns no longer evaluate balanced inputs, the run went through, but
      with a 0.2 ns print step it stopped at 1610 ns on o2n
    - abstol alone, 1e3 or 1e9 H in place of 1e6 H, or 1e12 Ohm in place of
      the inductors let the offset run go through (the offset run alone, on
      the deck of the failed run)

    Neither option that carried fs kept the figures. With abstol alone the
    slow ramp flipped one clock earlier at tt (offset_in2_mv 0.086 to -0.016,
    kick_dm_mv 12.5 to 9.9). With rshunt=1e15 added to the present options,
    every figure at tt, ss_cold and ff_hot held except offset_o2_mv (0.598 to
    0.580 at tt, 0.294 to 0.311 at ff_hot) and kick_dm_mv (up to 1.7%), and
    the run then stopped at sf at 745 ns on vazo#branch. The deck is
    unchanged. The stops gather on the floating storage nodes and their
    switch, which take a kick of about 125 mV from the latch at every edge,
    so the step control seems to fail on those floating nodes at the tight
    charge tolerance. No cause in a cell was shown.

Sequencer held in reset by a 38-bit cosimulation vector
    The first build of the digital auto-zero inputs carried them in one
    38-bit input vector of the d_cosim top. Every deck ran through, but the
    sequencer never took its start, so the case_rampn run at tt stored no
    decision. ngspice's Verilator shim sets and reads each bit with a shift
    of a 32-bit int, so bits past 31 of a vector are lost. The mode inputs
    now travel in a vector of their own (mode[12:0]), every vector is at
    most 31 bits wide, and the decks list mode before stimulus, which is
    the order that the shim takes from Verilator's header. The case_rampn
    run at tt then read 0.586 mV as before.

Ramp parameter named last
    The conv testbench stopped on its ramp source once the ramp's last step
    became a parameter named last, since ngspice 45 drops a parameter of
    that name. It is now ramp_last.
