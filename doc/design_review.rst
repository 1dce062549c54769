Design review
=============

The plan was reviewed before design against the specification, by working
concrete cases through it: a whole conversion at typical, the corners and mode
changes, and the budgets with the CI time. Each finding below was shown with a
failing case. The table gives the fix we took and the testbench, test or run
that covers it. A cover that is not built yet is named with its key in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A pixel within about 3 LSB of black trips after the last ramp step,
       because of the preamplifier's lag and a code latency of 2 to 3 clocks, so
       the code is stale or wraps to 1023. A pixel above its reset level never
       trips.
     - fatal
     - The ramp runs 16 LSB past rampn (pedestal). conv runs 4 clocks past
       the last step, cnt stops at 0, and the register clears when conv rises and
       stores 0 with valid when no decision came.
     - lc_reg and lc_seq as written. The logic testbench
       (benches/logic/column_tb.sv, logic_bench): no decision, a decision
       after the last step, cmp high from the first count, no wrap. Case
       testbench case_black (tests/cases/black_conv.sp, make cases), rampn at
       reset, at tt with the extracted core and the 6u/12u ramp gates: a
       black pixel read 11, a pixel 5 mV above reset 5 and the 40.5 LSB level
       52, against ideal codes less the fixed delay count of 11, 4 and 51. The
       full_scale row
       (make fullscale) converts a black pixel over all 1024 counts.
   * - DR2
     - rampn's level, rampp's start, the window's first count and the latch
       edge were left open. Read one way, every code is 0 and a rising-edge
       StrongARM evaluates during the ramp step.
     - serious
     - rampn sits at the pixel's reset level (20 mV off in the testbenches),
       rampp starts 1008 LSB below it and steps up on each rising edge, with
       cnt = 1023 minus the step. A window starts win_start steps up. The latch
       evaluates on the falling edge.
     - conv testbench: the 960.7 LSB level in the window from 0 and the 40.5 LSB
       level in the window from 896, rampn 20 mV above reset (convert_tt,
       convert_corners, code_error_tt, code_error).
   * - DR3
     - At 1 LSB a clock the time to the second stage's zero crossing moves by
       several ns with the trip's place inside a step, and by 12.8 ns a mV of
       offset, so the delay spread fails on quantisation and offset alone.
     - serious (stretch row)
     - The delay testbench finds each sample's own trip level on a fine ramp
       first, then times a 1 LSB a clock conversion from that level against
       the line through the step midpoints.
     - tests/delay.test: first-order RC of 8 ns, trip fractions 0.1, 0.5 and 0.9,
       offsets of +-0.5 LSB, swapped outputs must fail. delay testbench
       (delay_spread).
   * - DR4
     - With the CMFB sense reversed, the operating point latches to a rail or
       sits at the unstable balance, and an unwrapped phase reads 245 degrees,
       so a minimum on the margin alone passes the planted fault.
     - serious
     - The cmfb figure fails unless the output common mode is within 20 mV of
       vcmo, the tail within 10% of 16 uA, the loop gain has the negative
       feedback sign at low frequency and its magnitude crosses 1.
     - tests/cmfb.test: a 60 degree two-pole loop, the same loop inverted, a
       loop below unity everywhere, common mode and tail misses, missing and
       garbled data. fault_cmfb_sense in signoff/lc_core.toml, a reversed
       sense pair in the schematic and the layout, caught by cmfb_pm.
   * - DR5
     - Cs against the pair's input capacitance and Caz against the second
       stage's input divide the gain ahead of the second stage to about 10,
       which takes the offset total to 0.58 mV at ff_hot, and the noise budget
       lacked flicker noise.
     - serious
     - Effective gain G of at least 20 at ff_hot, Caz 100 fF, a small pair Cgd,
       Cs and Cr 300 fF. Noise is run with Cs and Cr ahead of the core and counts
       flicker noise from 16 kHz.
     - blk_core prints G at ff_hot. offset testbench at ff_hot (offset_sigma).
       noise testbench at the slow corner at 85 C (noise). The first cut runs
       at G of about 14 (14.2 at ss_cold, 14.9 at ff_hot, 12.3 at ff, 1.08 V,
       85 C), not 20: a weak cross pair that lifted A1 to 45 made the output
       offset stored on Caz large enough to collapse the incremental gain on
       some samples, and the offset row was missed (doc/failures.rst). Without
       it the offset row is met at every corner (0.469 mV worst, at ff_hot), and the shortfall against
       the plan stays open in signoff/pending (key plan_gain).
   * - DR6
     - rr closing at clock 31 opens azp with the preamplifier unbalanced by
       rampn's distance from the reset level, and the trip moves by 1 mV for
       20 mV.
     - serious
     - rr closes with sr at clock 61. rs is a T-switch, so Cr's floating bottom
       plate does not see the pixel's transfer. Both top plates open with the
       preamplifier balanced.
     - conv testbench with rampn 20 mV above reset. Case testbench
       case_rampn (tests/cases/rampn_offset.sp, make cases) at dramp of 0,
       +-5 and +-30 mV, at tt and ss_cold, on a 1/32 LSB (0.024 mV) ramp that
       starts 20 steps below the ideal trip. With the 6u/12u ramp gates the
       trip reads 0.586 mV at tt for dramp 0 and -5 mV, 0.610 mV for +5 mV,
       and 0.635 and 0.562 mV for +30 and -30 mV, and at ss_cold 0.439 mV for
       dramp 0 and +-5 mV, 0.464 and 0.415 mV for +30 and -30 mV: at most two
       steps (0.049 mV) from dramp 0, at tt for +30 mV, against 0.05 mV. With
       the 2u/4u gates it was at most one step. The two plates' loads must
       stay matched: a track change that left them 0.8 fF apart moved the
       trip by 0.1 mV (doc/failures.rst, "Core tracks: plate loads and bias
       lines").
   * - DR7
     - With diode loads the second stage's output common mode falls to 0.3 to
       0.55 V at ss_cold, and the StrongARM needs 4 to 10 ns against a 5 ns half
       clock.
     - serious
     - lc_gain2 loads that hold its output common mode in 0.65 to 0.95 V at
       every corner with no new loop, tau2 of 3 ns at most, and a latch sized
       to decide from 0.65 V in 3 ns at ss_cold.
     - blk_back: lc_gain2 loaded by lc_latch at ss_cold, ss at 85 C and ff_hot,
       output common mode and decision time for 0.1 LSB at the input, with
       mismatch.
   * - DR8
     - A transmission gate on a top plate leaks through its NMOS at 85 C and
       trips a black pixel 2.5 to 10 counts early at ff_hot.
     - fatal for the dark codes
     - PMOS-only top-plate switches. A leakage budget of 10 pA on inp and inn
       and 45 pA on in2p and in2n at both ends of their excursion.
     - blk_leak (benches/blocks/leak.sp) at ff_hot and ff at 1.08 V, run by
       make cases: at the excursions of a dark conversion inp and inn leak
       9.3 and 15.0 pA at 1.32 V, 7.3 and 27.8 pA at 1.08 V, so inn misses
       the plan's 10 pA (signoff/pending, input_leakage). Its effect over a
       full conversion is the full_scale row and make fullscale, and the
       top-plate drift stays open (full_scale_drift).
   * - DR9
     - With every control at 0 through reset, the top plates float near 0 V from
       power-up, the pair and the CMFB are off, and the startup row never sees
       the tails settle.
     - serious
     - Reset and idle hold rs, ss, azp, azn and azo closed asynchronously with
       rst_n. Testbenches ramp vcm no faster than vdd.
     - startup testbench with rst_n low and no start (startup). The Icarus
       reset test (benches/logic/reset_tb.sv, logic_reset) checks the five
       switches closed, conv low and no unknown output, before the first clock
       and with the clock running.
   * - DR10
     - The plan counted 110 whole-column units of 1.5 us for CI where about 200
       are needed, at 15 to 90 s each.
     - minor
     - Short windows for offset, ripple and delay, and a budget of 50 s a unit.
     - One conv run at ss_cold timed with signoff sim: 53 s a 1.5 us unit,
       recorded in doc/cpu_time.rst. CI prints every testbench's CPU time after
       the sign-off run.

Second review
-------------

A second reading of the plan against the specification found the case below.
It held for the plan, and the ripple testbench was written to its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The ripple row compared whole codes of one mid-scale level with and
       without ripple. A trip that moves by 1.8 LSB reads as a shift of 1 or
       2 codes depending on where the level falls inside a step, so most pixel
       levels of such a sample would miss the binding limit while the row
       passed.
     - serious
     - The ripple testbench finds both trips on the offset testbench's fine
       ramp (1/16 LSB a clock) with the 100 MHz ripple kept, and reports the
       unrounded shift in LSB as code_shift_lsb, with the signed shift in mV
       beside it.
     - ripple testbench (ripple_shift). tests/ripple.test: a shift of 1.8 LSB
       reads 1.81, a shift of 16 fine steps reads 1.0, either order gives the
       same magnitude.

Review of the first cut
-----------------------

The first landing was read cell by cell and run as a user runs it, with one
conversion's inner nodes saved and the conv and ripple testbenches driven with
other stimuli. The findings and their covers:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - A full 1024-count conversion at ff_hot trips about 10 counts early (a
       black pixel 22 against 15 ideal), because the preamplifier rails for
       microseconds at the start of a dark conversion, in2p falls to a few mV
       through Caz and the off auto-zero gates leak. No row converts more than
       128 counts.
     - fatal for the dark codes
     - Output clamp across outp and outn in lc_preamp, which bounds the
       excursion of in2p and in2n to about 0.3 V from vb2, output storage
       on the second stage (RV3), whose swing is bounded by its own loads,
       and input devices of 1 x 0.7 um, whose channel tunnels less into the
       plates while the inp side is off.
     - Row full_scale (fullscale testbench, a black pixel over 1024 counts
       against its 80-count window, every corner), which moved out of CI's
       clock budget into benches/fullscale.toml. make fullscale runs it,
       with 5 mV above reset and 40.5 LSB at tt and ff_hot and eight mismatch
       samples at ff_hot, recorded in doc/fullscale.rst. blk_leak at the
       excursions of a dark conversion. The top-plate drift of about 0.7 LSB
       stays open (pending key full_scale_drift).
   * - RV2
     - The ripple testbench applies the ripple centred on vdd from before
       auto-zero. A counter ripples the supply only while it counts, as a
       droop, which the row never saw.
     - serious
     - The ripple testbench adds a third conversion with a 0 to -40 mV square
       from the first count, and code_shift_lsb is the worse of the centred
       and the droop case for each sample.
     - ripple_shift. tests/ripple.test picks the worse case in both orders.
   * - RV3
     - The offset is set by the second stage and the latch over G of about 14,
       with a thin margin for the drawn core.
     - serious
     - Cascaded output storage: lc_gain2 stores its own offset on 40 fF at its
       outputs while azo is closed.
     - offset_sigma and offset_sigma_stretch. Attempts in doc/failures.rst.
   * - RV4
     - The CMFB loop is shown only in the conversion state, while its load
       changes with azo.
     - serious
     - The cmfb testbench runs two copies of the core, one in each state, each
       with its own operating-point, sign and crossing checks. pm_deg is the
       worse.
     - cmfb_pm, with pm_az_deg and pm_conv_deg printed beside it.
       tests/cmfb.test picks the worse state in both orders.
   * - RV5
     - 10 GOhm holds put the floating inputs at 0.69 to 0.76 V instead of vcm.
     - moderate
     - 1 GH inductors to the auto-zero levels, a short at DC and open over the
       .ac and .noise ranges. The inputs' operating point is printed.
     - cmfb and noise testbenches, blk_core.
   * - RV6
     - conv stops with "timestep too small" at ss, 1.08 V, 85 C, and the
       crossings were not run.
     - serious
     - make crossings runs conv and the block testbenches at ss and ff at
       1.08 V and 85 C and at fs and sf. The latch clock gate removed the
       stops of conv (see doc/failures.rst).
     - make crossings, recorded in doc/crossings.rst.
   * - RV7
     - The fixed delay count and the delay nominal came from an earlier
       preamplifier.
     - minor
     - Both measured again at tt on the column with the extracted lc_core
       as drawn now. conv read 972, 511 and 51 against 975, 515 and 55, a
       latency of 3.7 counts, so the count is 4 (benches/post/conv.tcl).
       delay_nominal read 26.2 ns (benches/post/delay_nominal.txt), up from
       18.8 ns on the schematic because the drawn outputs carry about 65 fF
       of wiring each.
     - code_error_tt, delay_spread, with the run cited beside each constant.
   * - RV8
     - CI took 26 minutes before the drawn core and the new rows.
     - minor
     - Offset on a 1/8 LSB ramp over 60 clocks, delay windows of 104 and 48
       clocks, ripple on a 1/8 LSB ramp over 60 clocks.
     - CI's CPU table in doc/cpu_time.rst.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - Extraction renumbers devices, so probes of device currents and
       capacitances inside lc_core stop with "no such vector".
     - serious
     - Replica meters outside the cells for the tail currents (startup),
       node capacitances by AC injection (noise), and every inner net that a
       testbench probes labelled on metal.
     - startup, noise and cmfb on the extracted core. tests/probes.test fails
       on any probe into lc_core other than outp, outn, tail, xpre.vgl and
       xpre.cmfb.
   * - PR2
     - Two Caz side by side leave 0.16 um to the neighbouring column.
     - serious
     - Every shape at least half its spacing rule inside the cell's edge.
     - DRC of a three-column array of lc_core in signoff/lc_core.toml.
   * - PR3
     - The stored-node drift scatters about 50% from column to column.
     - serious
     - Design for at most 0.3 LSB of drift at ff_hot and record eight
       mismatch samples.
     - full_scale row and make fullscale (eight samples at ff_hot).
   * - PR4
     - Crossing corners in signoff/ would run every row at them.
     - serious
     - ss and ff crossings with --at on the existing corners, fs and sf in
       benches/crossings.toml outside signoff/.
     - make crossings. CI's corners unchanged.

Review of the plan for the model
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR5
     - The second stage's cross pair runs on one 2 uA tail unit, so at any
       size its gm stays under the 31 uS of its loads and pair. A planted
       cross pair sized past its loads only raises A2, the model fitted from
       the same faulty cell follows it, and model_agreement still passes.
     - serious
     - The planted fault also feeds the cross pair from three tail units,
       which gives the stage hysteresis that a first-order model does not
       have, and the model testbench prints code_diff_lsb whatever values
       the fit gives.
     - fault_gain2_cross, which must fail model_agreement.

Review of the drawn core, the model and the flow
------------------------------------------------

The third landing was read as a designer reads it and run: CI on a clean clone
with an empty HOME, the main job on another clean clone, and copies of the
ripple and full-scale testbenches with other stimuli.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV9
     - A 40 mV square on vss through 10 Ohm at ff_hot made one mismatch
       sample of eight read its 500.3 LSB pixel as 1023, the first count. The
       latch evaluated from azo's opening while Cr's bottom plate floated, the
       bounce set cmp before the conversion, and rr and sr closed only three
       clocks before conv with tau1 of 27 ns, so lc_reg stored the stale cmp.
     - serious
     - A compare phase: the latch is held in precharge with cmp cleared while
       conv is low (a third input on the cmp gate of its SR latch, and the
       clock gate on conv instead of azo, both through a kit buffer), conv
       rises 14 clocks (five tau1) after rr and sr close, and lc_reg stores
       only a decision that follows an edge with cmp low. Cr keeps floating on
       the T-switch until azp has opened (DR6, PR6).
     - ground_bounce, which fails on any first-count code (the post-processing
       refuses a trip at the window's first count). The logic testbench's
       cases: cmp high before the compare phase and released, cmp held high
       into it without a low, and cmp high from the compare phase's first
       count, which stores the first count. fault_register_last.
   * - RV10
     - The same square on vss shifted the trip by 1.25 to 1.375 LSB at ff_hot
       on the seven samples that converted, twice the shift of the square on
       vdd in ripple_shift.
     - serious
     - The drawn core's second rail track beside outp is vdd instead of vss, so
       outp and outn both run beside vdd (41.5 and 42.4 fF to vdd, 7.0 and
       7.9 fF to vss, against 47.5 and 8.1 fF to vss before). The path was
       found by splitting vss block by block in a copy of the testbench
       (doc/failures.rst, "Ground bounce through the output tracks"). The
       float of Cr's bottom plate leaves a smaller term ("Held and floating
       top plates under ground bounce").
     - Row ground_bounce of the project's own: the ripple testbench's centred
       and droop cases on vss through 10 Ohm, 8 samples, every corner, at
       most 1 LSB. With the second vdd track alone, ss_cold read 1.125 and
       1.375 LSB on samples 5 and 8 (the droop case), through the ramp gate
       on rampp, 21 kOhm at mid-scale at ss_cold against under 1 kOhm on
       rampn. Both ramp gates are now 6u/12u (doc/failures.rst, "Ground
       bounce at ss_cold through the ramp gates"). In the clean-clone CI run
       of 24145a5 the row read at most 0.25, 0.25 and 0.75 LSB at tt, ss_cold
       and ff_hot, with no first-count code. At other phases of the square it
       is not met yet (RV11).
       tests/ripple.test: the bounce figure takes conversions 5 and 6 alone,
       the worse case in both orders, a first-count code fails.
   * - RV11
     - With the counter's edges 2.5 ns after the clock's, the centred ripple
       shifted 0.75 to 0.875 LSB at tt against 0.625 aligned.
     - moderate
     - Margin at the worst phase: the ripple testbench takes a delay edge of
       the square against the clock.
     - make ripple-phase: ripple_shift's stimulus with edges 0, 2.5, 5 and
       7.5 ns after the clock's, at ff_hot on 8 samples, written up by the
       target in doc/ripple_phase.rst. On the column with the 6u/12u ramp gates
       ripple_shift reads at most 0.375, 0.5 and 0.375 LSB at edges of 0,
       2.5 and 5 ns, and 0.375 LSB at 7.5 ns on the one sample that gave a
       figure (the other seven runs' vdd codes lie within 0.5 LSB of their
       references). The bounce cases on vss read 0.75, 1.0 and
       0.625 LSB at 0, 2.5 and 5 ns, and at 7.5 ns seven of eight samples
       trip more than 1.375 LSB early, so those runs give no figure. Two
       track changes that gave both top plates the same neighbours left six of
       eight samples there and made the aligned case worse at ff_hot, so they
       were taken back, and no single path was found (doc/failures.rst,
       "Ground bounce at a later phase of the clock"). Open in
       signoff/pending (bounce_phase).
   * - RV12
     - make conv stopped on a clean clone, because the layout it simulates was
       not built.
     - moderate
     - make conv depends on make layout.
     - make conv on a clean clone of the column with the 6u/12u ramp gates
       (commit 24145a5), with an empty HOME, built the logic and the layout and
       read 972, 511 and 51 at tt (convert_tt and code_error_tt met) in 7
       minutes with the machine busy.
   * - RV13
     - Covers named pending keys that no longer existed, the datasheet left
       out the full-scale record's 2 LSB on 2 of 8 samples at ff_hot, and
       lc_seq and lc_reg were wired together three times.
     - minor
     - Every cover above names what covers it today. One plain top,
       rtl/lc_digital.sv, which the cosimulation wrapper, the model and the
       flow instantiate. The datasheet and signoff/pending list every miss.
     - This table, the datasheet's "What is not met", signoff/pending.
       ``duplicates`` no longer pairs the three wirings.
   * - RV14
     - CI spent 12,100 to 16,300 s of ngspice time, and .ci/run pinned to two
       cores took 118 minutes against CI's limit of 120.
     - serious
     - CI is counted in simulated clocks of the whole column, with a budget of
       32,000 for all that .ci/run simulates, faults included. The phase clocks
       became parameters of lc_seq with shorter defaults (conv at clock 43
       instead of 64, with the compare phase inside), the fine windows hold
       four sigma of offset about the measured mean, the ripple testbench
       shares its clean conversion between the vdd and vss cases and centres
       the windows of its four rippled conversions on the clean trip, and the
       start-up, full-scale and model runs were shortened.
     - benches/post/clocks.tcl, which .ci/run prints against the budget, with
       tests/clocks.test. tests/sequence.test holds the decks' phase clocks to
       lc_seq's defaults. doc/cpu_time.rst. The clean-clone CI run of that
       column printed 30,873 simulated clocks against the budget of 32,000,
       and the present decks give 31,749 (RV15).

Review of the plan for clean decisions, digital auto-zero and the whole column
------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR6
     - Closing rr on the clock after rs opens puts inn about 17 mV off before
       azp opens, and moves the trip by about 1 mV with rampn's level. In
       digital auto-zero Cs's second sample is unbalanced whatever rr does.
     - serious (fatal at gain 4)
     - Cr keeps floating on the T-switch until azp has opened, and rr closes
       with sr after it. In digital auto-zero the reference conversion comes
       before the transfer, both bottom plates return to col at the reset
       level, azp closes, and after the transfer azp opens as in the base
       mode.
     - case_rampn and case_rampn_daz at rampn 0, +-5 and +-30 mV at tt and
       ss_cold on a 0.024 mV a clock ramp, 1/32 LSB at gain 1 and 1/8 LSB at
       gain 4 (make cases): the base trip, the reference trip, the signal
       trip and the residual after the subtraction each move by at most two
       steps (0.049 mV, DR6, note "Digital auto-zero and gain modes").
       daz_code_error and gain4_code_error (benches/modes.toml, make modes)
       with rampn 20 mV above reset: 1 LSB at every corner.
   * - PR7
     - signal count - reference count loses the 16-count pedestal, and a
       pixel above its reset level wraps to near white.
     - serious
     - code = signal count - reference count + 16, saturated at 0 and 1023
       (lc_reg).
     - The logic testbench's digital auto-zero cases: signal counts 16 and 17
       under the reference count give 0, a pixel past the ramp's start gives
       1023, never a wrapped code. The planted fault register_noref, which
       drops the reference count, is caught by logic_bench. case_black_daz
       (make cases, tt): a black pixel reads 16 and one 5 mV above reset 10.
   * - PR8
     - A reference window around zero misses samples at gain 4 and ff_hot, and
       a trip in the tail clocks is stored unflagged.
     - serious
     - A reference window centred on the measured mean with four sigma and
       the corner spread, and a flagged code (lc_reg's flag) for a reference
       decision on the window's first count, in the tail, or none. At gains
       2 and 4 the ramp's last step lies 31 LSB past rampn, so that the window
       fits above count 0.
     - The logic testbench's cases with no reference decision, one in the
       tail and one on the first count (flag high) and one inside (flag
       low). refwin at gain 4, ff_hot, 20 samples (make modes): every
       decision 9 to 17 counts from the window's first count and 8 to 16 from
       its last, none flagged (gain4_reference_first, gain4_reference_last).
   * - PR9
     - fault_gain2_cross edits only the schematic, so once lc_gain2 is drawn
       the extracted layout hides it.
     - serious
     - The patch changes the layout script alike and rebuilds with make
       layout.
     - Not built yet: lc_gain2 has no layout (signoff/pending, leaf_layouts).
   * - PR10
     - The planned additions take CI to about 56,000 clocks against a budget
       that two cores can finish.
     - serious
     - Budget in simulated clocks (32,000), share runs between rows, windows
       from the measured spread, phase clocks as parameters, and rows of the
       project's own that do not fit moved to recorded make targets.
     - The clock count that .ci/run prints: 31,869 simulated and counted of
       32,000 in the eight-core clean-clone run of a8328d9, with the model's
       column run in both modes, and the same in the two-core clean-clone
       run of f82fcd5, which passed in 99 minutes (RV15); counted at the
       1.3 ratio rule, 32,167 in the eight-core run of 72e39b8
       (signoff/pending, ci_clock_margin). The full_scale row moved to benches/fullscale.toml, run by make
       fullscale, and the rows of digital auto-zero and the gain modes to
       benches/modes.toml, run by make modes and make gain2.

Review of the compare phase, the ground-bounce row and CI in clocks
-------------------------------------------------------------------

The column with the compare phase, one logic top, the ground_bounce row and CI
counted in clocks was read and run: CI on a clean clone on eight cores and
pinned to two, the ripple testbench at ss_cold with its tolerance options
changed, and held-out copies of the conv testbench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV15
     - CI did not fit two cores. .ci/run pinned to two cores took 125 minutes
       against CI's limit of 120 while it printed 30,873 clocks of 32,000,
       because the ripple testbench spent 0.81 s of CPU a clock against 0.32 s
       for the offset testbench.
     - serious
     - The ripple testbench lost its costly tolerance option (RV16). The clock
       count now also prints every testbench's CPU a clock and its ratio to the
       offset testbench's, and a testbench above 1.3 times offset's counts its
       clocks at that ratio.
     - benches/post/clocks.tcl with tests/clocks.test (a known answer, the
       1.3 boundary from both sides, both orders, a missing or garbled
       analysis time and a missing offset testbench fail). A clean clone of
       24145a5 pinned to cores 0 and 1 ran the whole .ci/run in 106 minutes
       (6,367 s), with record runs outside CI on the other six cores
       (doc/cpu_time.rst). Its own fault rerun stopped on the solver, so the
       run failed. The decks give 31,929 simulated clocks, and the counted
       clocks come to about 32,860, because conv (1.30 times offset's CPU a
       clock) and start-up (1.54) count at their ratios (then open in
       signoff/pending as ci_two_cores). After the fix, the clean-clone run of 53a772a on eight
       cores passed in 28 minutes with 31,929 simulated and counted clocks.
       The offset testbench then took its start at clock 1, and a clean clone
       of f0832e4 pinned to cores 0 and 1, with the machine otherwise idle,
       passed in 6,292 s (105 minutes) with 31,749 simulated and counted
       clocks. Start-up cost exactly 1.30 times offset's CPU a clock there.
       With digital auto-zero, a clean clone of f82fcd5 pinned to cores 0
       and 1 passed in 5,942 s (99 minutes) with 31,869 simulated and counted
       clocks and start-up at 1.15 times offset's CPU a clock
       (doc/cpu_time.rst). An eight-core clean-clone run of 72e39b8 with the
       same decks counted 32,167 clocks, start-up at 1.40 times offset's
       CPU a clock (signoff/pending, ci_clock_margin).
   * - RV16
     - ``.option abstol=1e-13 chgtol=1e-16`` in the ripple testbench made
       every ripple run 2.3 times longer for the same shifts.
     - serious
     - chgtol is dropped. abstol=1e-13 stays, and a 1e15 Ohm shunt from every
       node to ground carries the one run that stopped without chgtol
       (doc/failures.rst, "Ripple run stopped while the latch resolved").
     - The ripple testbench at ss_cold, tt and ff_hot on 8 samples each,
       run once with ``abstol=1e-13 rshunt=1e15`` and once with ``abstol=1e-13
       chgtol=1e-16`` on the final column (signoff sim signoff/liftcolumn.toml
       ripple): all 96 signed shifts agree within one fine step (0.125 LSB),
       17 of them differ by one step, and a run takes 178 s against 411 s on
       average. ripple_shift and ground_bounce in the sign-off run.
   * - RV17
     - The delay stretch row missed (-5.63 ns at ff_hot, +5.48 ns at
       ss_cold) after the compare phase, with no explanation.
     - moderate (stretch row)
     - The cause is the second conversion's auto-zero. It starts two clocks
       after the first conversion's release, which clamps the preamplifier,
       and azo now opens 18 clocks after that instead of 30, so Caz stores up
       to 7.7 mV of the output's recovery and the timed conversion trips up
       to 0.45 mV away from the trip found by the first, which the row read
       as delay (doc/failures.rst, "Delay spread from the second
       conversion's auto-zero"). The timed conversion now starts after 12
       idle clocks. The residue is real for conversions run back to back
       and is listed in signoff/pending (back_to_back_residue).
     - delay_spread on 8 samples at each corner (signoff sim
       signoff/liftcolumn.toml delay): -2.04 to +2.25 ns about the nominal of
       26.097 ns, measured again at tt with the wider ramp gates. The
       clean-clone CI run read the same (stretch row met).
