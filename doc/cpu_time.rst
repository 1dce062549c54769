CPU time
========

CI is budgeted in simulated clocks of the whole column (10 ns each): everything
that .ci/run simulates, the planted faults' reruns included, must stay within
32,000 clocks, so that a machine with two cores can finish it. After the
sign-off runs, .ci/run prints the count by testbench from the runs' own logs
(benches/post/clocks.tcl, which reads the length that every transient deck
measures with ``.meas tran tran_end_s max time``), with the budget beside it.
Its last line, counted clocks, weighs that count by ngspice's analysis time.
A testbench whose CPU time a clock is over 1.3 times the offset testbench's
counts its clocks times that ratio, and every other testbench counts them as
simulated.
The count is reported and gates nothing, but a run whose length cannot be read
fails CI.

Clock budget
------------

The phase clocks are parameters of lc_seq, and every testbench runs their
defaults (benches/lib/sequence.sp). A conversion takes 55 clocks of sequence
(auto-zero, sampling, 20 clocks of pixel settling and the 14 clocks of the
compare phase), its window and 8 clocks of tail and release. The windows hold
four sigma of the worst corner's offset about the measured mean trip. The
ripple testbench finds its trip on a coarser ramp first and centres the windows
of its clean reference and its four rippled conversions on it. The offset
testbench lifts the reset with its start, which the first clock edge takes,
while the others take their first start at clock 4. The budget by
testbench, from the decks' parameters (offset's 109 clocks were also read back
as tran_end_s from two runs at ss_cold, below):

.. list-table::
   :header-rows: 1

   * - Testbench
     - Rows
     - Runs
     - Clocks a run
     - Clocks
   * - conv
     - convert_tt, convert_corners, code_error_tt, code_error, power
     - 3
     - 577
     - 1,731
   * - offset
     - offset_sigma, offset_sigma_stretch
     - 60
     - 109
     - 6,540
   * - ripple
     - ripple_shift, ground_bounce
     - 24
     - 512
     - 12,288
   * - delay
     - delay_spread
     - 24
     - 278
     - 6,672
   * - startup
     - startup
     - 3
     - 250
     - 750
   * - model (block testbenches and the column)
     - model_agreement
     - 3
     - 648
     - 1,944
   * - model, rerun by fault_gain2_cross
     -
     - 3
     - 648
     - 1,944
   * - total
     -
     -
     -
     - 31,869

cmfb and noise run no transient, and the logic testbench and the flow run no
ngspice. The full_scale row (three runs of 1,238 clocks) did not fit beside
ground_bounce and moved to benches/fullscale.toml, which make fullscale runs.
The model's column run converts its middle level in digital auto-zero, with a
16-count reference window, in 30-count windows that start 18 steps before each
ideal trip and from clock 3, so its 648 clocks a run (back.sp 240, shift.sp 87,
column.sp 321, core.sp AC only) replace 628. The rows of digital auto-zero and
the gain modes (706 to 724 clocks a conversion run, 177 an offset run) did not
fit and live in benches/modes.toml, which make modes and make gain2 run.
Before the compare phase and the bounce cases, the same rows took about 34,000
clocks.

We kept ngspice's step limit of 0.2 ns (``.tran 0.2n``). In an earlier study
on one offset run at tt with the extracted core, a limit of 1 ns gave the same
code in 15% less time and 2 ns ended the run early without a message. The step
was not studied again on the present decks, and the budget in clocks does not
depend on it.

Run start and start-up tolerances
---------------------------------

The testbenches held the sequencer in reset to clock 2.5 and took the first
start at clock 4. Through those clocks the column only rests at its operating
point, with the auto-zero switches closed and the latch in precharge, and the
start is followed by 16 clocks of auto-zero in any case. The offset testbench
of 182ac44 therefore lifts the reset with the start and takes it at clock 1,
which saves 3 clocks a run and 180 clocks of the budget. The deck was run before
and after the change on the same samples at ss_cold with the extracted core,
and the codes did not move:

.. list-table::
   :header-rows: 1

   * - Run
     - code_1 before
     - code_1 after
     - tran_end_s after
   * - offset, ss_cold, sample 1
     - 1003
     - 1003
     - 1.09 us
   * - offset, ss_cold, sample 2
     - 1010
     - 1010
     - 1.09 us

The runs before the change were ``taskset -c 6,7 signoff sim
signoff/liftcolumn.toml offset --corner ss_cold --samples 2 -j 1``. The runs
after it were the same run.sp files with the two changed lines (n1 and
vreset), rerun with ``ngspice -b`` in their folders under build/runs. tt and
ff_hot were not run, nor the other 18 samples at ss_cold.

The same change in the ripple testbench would save 72 clocks, but its run of
sample 2 at ss_cold stopped with "timestep too small" at 4.096 us, 16 clocks
into the compare phase of the conversion with the vss square centred on it,
where the run before the change went through (shift_centred_lsb and
shift_droop_lsb 0.125, bounce_centred_lsb 0.25, bounce_droop_lsb 0). The ripple
deck was left as it was. conv and delay would save 9 and 72 clocks, but the
machine's load left no time to run them after the change, so they were not
changed either.

With the offset change the decks come to 31,749 simulated clocks. At the ratios
of the loaded two-core run above (conv 1.30 and start-up 1.54 times offset's CPU
a clock) they would count about 32,680, so the budget still holds only where
conv and start-up stay under 1.3.

The start-up testbench keeps ``abstol=1e-13 chgtol=1e-16``. At ss_cold,
ripple's ``abstol=1e-13 rshunt=1e15`` gave the same settle_us (1.155 us) on
14,481 time points against 33,019, but took 173 s against 105 s. With abstol
alone, and with ngspice's default tolerances, the supply ramp had reached only
0.93 us and 0.94 us after about five minutes of CPU each, so both runs were
stopped. Each of these was a single run of the start-up run.sp at ss_cold with
its option line changed.

CPU a clock was only compared between runs made together, because the load of
other simulations on the machine changed the CPU time of one deck by up to 30
times (offset at ss_cold, sample 2, took 39 s in the run before the change and
1,264 s in the run after it). The first runs at ss_cold, all before the change,
gave the figures below. Start-up ran beside the two offset runs, and conv beside
the rshunt start-up run, with the same five ngspice runs of other work on the
remaining cores.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU time (s)
     - Clocks
     - s a clock
     - Ratio to offset
     - Time points a clock
   * - offset
     - 2
     - 85.7
     - 224
     - 0.383
     - 1.00
     - 110
   * - startup
     - 1
     - 105.0
     - 250
     - 0.420
     - 1.10
     - 132
   * - conv
     - 1
     - 272.6
     - 577
     - 0.472
     - 1.23
     - 114

conv and offset take about the same number of time points a clock, so conv's
extra cost is in the work of each point. A run of the conv deck cut to its first
112 clocks (the sequence and 53 clocks of the first window), with ngspice's
``acct`` option, took 406 Newton iterations a clock with 17% of its time points
rejected, against 396 and 16% for offset's 109 clocks (sample 1, after the
change). The excess therefore comes from conv's later clocks, which hold the
comparator past its trip for about half of each 128-count window and carry two
more pixel transfers. It was not traced further, and no change to the conv deck
was tried.

Sign-off run on two cores
-------------------------

A clean clone of 24145a5 with an empty HOME ran the whole .ci/run pinned to
cores 0 and 1 (``taskset -c 0,1 bash .ci/run``) in 6,367 s (106 minutes)
against CI's limit of 120 minutes. Record runs outside CI (the ripple-phase,
case, full-scale and linearity runs) used the other six cores for most of
it, so the time is an upper bound for an idle two-core machine. Every row of
both configurations was met, but the model's rerun under the planted
second-stage fault stopped at tt with "timestep too small", so the faults
check and the clock count failed and the run did not pass. The model's shift
testbench was changed after it (doc/failures.rst). ngspice's analysis time by
testbench, and the clocks with their cost from the same
runs (benches/post/clocks.tcl on the run's folders, the failed fault rerun
left out):

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU time (s)
     - Clocks
     - s a clock
     - Ratio to offset
     - Counted clocks
   * - conv
     - 3
     - 744
     - 1,731
     - 0.430
     - 1.30
     - 2,256
   * - offset
     - 60
     - 2,215
     - 6,720
     - 0.330
     - 1.00
     - 6,720
   * - ripple
     - 24
     - 4,660
     - 12,288
     - 0.379
     - 1.15
     - 12,288
   * - delay
     - 24
     - 2,648
     - 6,672
     - 0.397
     - 1.20
     - 6,672
   * - startup
     - 3
     - 380
     - 750
     - 0.507
     - 1.54
     - 1,154
   * - model
     - 3
     - 430
     - 1,884
     - 0.228
     - 0.69
     - 1,884
   * - noise, cmfb
     - 7
     - 4
     - 0
     -
     -
     - 0

CI printed 11,277 s of analysis time in all (benches/post/cputime.tcl
gives the model 625 s from its run logs, where clocks.tcl finds 430 s in the
ngspice logs below them), against 15,094 s before the ripple
testbench dropped chgtol=1e-16. With the fault's model rerun (1,884 clocks at
the model's cost) the decks come to 31,929 simulated clocks and about 32,860
counted clocks. conv (just over 1.3 times offset's cost a clock) and start-up
(which keeps abstol=1e-13 and chgtol=1e-16) count at their ratios, so the
counted clocks miss the budget of 32,000 by about 860 (then open in
signoff/pending as ci_two_cores).

Sign-off run on two cores
-------------------------

A clean clone of f0832e4 with an empty HOME ran the whole .ci/run pinned to
cores 0 and 1 (``taskset -c 0,1 bash .ci/run``) in 6,292 s (105 minutes), with
no other simulation on the machine for all but the first seven minutes, when
one ``make conv`` ran on core 7. It ended with SIGNOFF PASS on both
configurations, every planted fault caught, 388 passed and 0 failed.
liftcolumn's rows took 5,633 s and its faults 612 s. clocks.tcl printed:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Clocks
     - CPU (s)
     - s a clock
     - Ratio to offset
     - Counted
   * - conv
     - 3
     - 1,731
     - 708
     - 0.409
     - 1.19
     - 1,731
   * - delay
     - 24
     - 6,672
     - 2,613
     - 0.392
     - 1.14
     - 6,672
   * - offset
     - 60
     - 6,540
     - 2,254
     - 0.345
     - 1.00
     - 6,540
   * - ripple
     - 24
     - 12,288
     - 4,309
     - 0.351
     - 1.02
     - 12,288
   * - startup
     - 3
     - 750
     - 336
     - 0.448
     - 1.30
     - 750
   * - model, and its rerun under the planted second-stage fault
     - 6
     - 3,768
     - 797
     - 0.21
     - 0.61
     - 3,768

That is 31,749 simulated and 31,749 counted clocks of 32,000. Start-up stood
exactly at the 1.3 boundary, so a loaded machine can still push the count over
the budget (then open in signoff/pending as ci_two_cores).

Sign-off run on eight cores
---------------------------

After the model's shift testbench was changed, a clean clone of 53a772a with
an empty HOME ran the whole .ci/run on all eight cores in 1,700 s (28
minutes), with no other runs on the machine: SIGNOFF PASS on both
configurations, 388 passed and 0 failed. It printed 10,780 s of analysis time
and 31,929 simulated clocks of 32,000. Every testbench stayed under 1.3 times
offset's CPU a clock (conv 1.11, start-up 1.24, ripple 1.02), so the counted
clocks were 31,929 as well. The ratios of conv and start-up move with the
machine's load, which is why the loaded two-core run above counted them over
the limit.

Sign-off run with digital auto-zero
-----------------------------------

A clean clone of a8328d9 with an empty HOME ran the whole .ci/run on all eight
cores in 1,853 s (31 minutes), with no other runs on the machine: SIGNOFF PASS
on both configurations, 517 passed and 0 failed, 10,825 s of analysis time.
It printed 31,869 simulated clocks of 32,000, with every testbench under 1.3
times offset's CPU a clock (conv 1.08, start-up 1.06, ripple 0.96, model
0.48), so the counted clocks were 31,869 as well. The 120 clocks over the
two-core run of f0832e4 are the model's column run in both modes, at 0.18 s a
clock.

Sign-off run on two cores with digital auto-zero
------------------------------------------------

A clean clone of f82fcd5 (the same sources as a8328d9, with the docs and
generated plots after it) with an empty HOME ran the whole .ci/run pinned to
cores 0 and 1 (``taskset -c 0,1 bash .ci/run``) in 5,942 s (99 minutes), with
no other simulation on the machine: SIGNOFF PASS on both configurations, every
planted fault caught, 517 passed and 0 failed. liftcolumn's rows took 5,394 s
and its faults 505 s, with 10,296 s of analysis time. clocks.tcl printed:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Clocks
     - CPU (s)
     - s a clock
     - Ratio to offset
     - Counted
   * - conv
     - 3
     - 1,731
     - 636
     - 0.367
     - 0.96
     - 1,731
   * - delay
     - 24
     - 6,672
     - 2,222
     - 0.333
     - 0.87
     - 6,672
   * - offset
     - 60
     - 6,540
     - 2,505
     - 0.383
     - 1.00
     - 6,540
   * - ripple
     - 24
     - 12,288
     - 4,092
     - 0.333
     - 0.87
     - 12,288
   * - startup
     - 3
     - 750
     - 331
     - 0.442
     - 1.15
     - 750
   * - model, and its rerun under the planted second-stage fault
     - 6
     - 3,888
     - 694
     - 0.18
     - 0.47
     - 3,888

That is 31,869 simulated and 31,869 counted clocks of 32,000, and 21 minutes
under CI's limit of 120. Start-up, the dearest testbench a clock, stood at
1.15 times offset's CPU a clock, under the 1.3 at which it would count more.
The budget has 131 clocks left, so the extracted leaves and the column's own
row must be paid for by cutting length or sharing runs.

Sign-off run on eight cores after the mode records
--------------------------------------------------

A clean clone of 72e39b8 (the same sources again, with the datasheet's and
the modes note's text on the gain-2 and gain-4 figures changed) with an empty
HOME ran the whole .ci/run on all eight cores in 1,808 s (30 minutes), with no
other runs on the machine: SIGNOFF PASS on both configurations, every planted
fault caught, 517 passed and 0 failed, 10,488 s of analysis time. It printed
31,869 simulated clocks, but 32,167 counted clocks of 32,000: start-up took
346 s (0.461 s a clock, as 331 s on two cores), while the offset testbench
took 2,158 s (0.330 s a clock, against 0.383 s on two cores), so start-up
stood at 1.40 times offset's CPU a clock and counted its 750 clocks as 1,048.
conv and ripple stood at 1.12, delay at 1.02 and the model at 0.62 and 0.53.
Start-up's cost a clock barely moves between runs; the offset testbench's,
the ratio's base, moves by about 15% with the machine's load, and the
counted clocks with it (signoff/pending, ci_clock_margin).

Sign-off run with the compare phase
-----------------------------------

A clean clone of 3931135 with an empty HOME took 81.8 minutes of wall time for
the whole .ci/run on this 8-core machine (508 minutes of user CPU), with two
other ngspice runs sharing the machine for most of it. It printed 30,873
simulated clocks against the budget of 32,000, which the table gave before the
ripple testbench gained its reference conversion (476 clocks a run), and this
ngspice analysis time:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU time (s)
     - Longest run (s)
   * - conv
     - 3
     - 2282
     - 782
   * - offset
     - 60
     - 7739
     - 152
   * - ripple
     - 24
     - 18978
     - 983
   * - delay
     - 24
     - 4658
     - 213
   * - model
     - 3
     - 927
     - 316
   * - startup
     - 3
     - 695
     - 236
   * - noise, cmfb
     - 7
     - 6
     - 1

The total is 35,284 s, about 1.1 s a simulated clock with every core busy,
against 0.37 s a clock in the run with the drawn core alone. The ripple runs
are the longest, since they carry the start-up tolerances and the vss bounce.
At that cost two cores would take about 5 hours, so the budget in clocks does
not yet bring CI within 120 minutes on two cores on this machine.

Earlier measurements
--------------------

The plan first counted CI in units of one whole-column transient of 1.5 us and
allowed 50 s of one core a unit. Every figure below is ngspice's own analysis
time on this 8-core machine, one thread a run.

Whole-column unit
-----------------

One conv run at ss_cold (``signoff sim signoff/liftcolumn.toml conv --corner
ss_cold``) simulates 6.4 us, three conversions of 64 clocks of sequence and a
128-count window each. It took 228 s, so one 1.5 us unit costs 53 s at
ss_cold, slightly over the plan's 50 s. The same run at tt took 162 s (38 s a
unit).

Simulator tolerance
-------------------

The runs use Gear integration at reltol 1e-3. At reltol 1e-4, one conv run at
tt took 377 s against 162 s, with the same three codes (973, 513 and 53). Two
offset samples at tt stored the same counts at both tolerances (963 and 949, on
the 1/16 LSB ramp), in 55 s against 117 s each. We keep 1e-3 for that reason,
and go back to 1e-4 for any run whose figure moves by more than one fine step
between the two.

Sign-off run
------------

The whole ``signoff run signoff/liftcolumn.toml`` of the first complete
schematic took 27.7 minutes of wall time on 8 cores and 212 minutes of CPU time.
The present schematic took 26.2 minutes, with 11,900 s of ngspice analysis
time as CI prints it (conv 606 s, offset 3968 s, ripple 3345 s, delay 3216 s,
startup 787 s, noise and cmfb about 1 s). The first run's transients:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU time (s)
     - Longest run (s)
   * - conv
     - 3
     - 688
     - 237
   * - offset
     - 60
     - 4372
     - 79
   * - ripple
     - 24
     - 3647
     - 162
The delay (24 runs), startup, noise and cmfb decks ran their analyses from a
control section, where ngspice printed no analysis time in that run. A delay
run simulates as long as a ripple run. They now end with
``rusage time``, and CI prints the time of every testbench after the sign-off
run (benches/post/cputime.tcl).

Sign-off run with the drawn core
--------------------------------

A clean clone of the column with the extracted lc_core, the model, the logic
testbench and the flow took 36.1 minutes of wall time for the whole .ci/run
(223 minutes of user CPU) on 8 cores, both configurations at SIGNOFF PASS.
Other simulations shared the machine for most of that run (about four cores
of full-scale, model and datasheet runs outside CI), so its wall time is an
upper bound. liftcolumn's rows took 1917 s of wall time and its two planted
faults 212 s. CI printed this ngspice analysis time:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU time (s)
     - Longest run (s)
   * - conv
     - 3
     - 759
     - 262
   * - offset
     - 60
     - 3155
     - 60
   * - ripple
     - 24
     - 3486
     - 163
   * - delay
     - 24
     - 2696
     - 121
   * - fullscale
     - 3
     - 1583
     - 541
   * - model
     - 3
     - 659
     - 228
   * - startup
     - 3
     - 381
     - 135
   * - noise, cmfb
     - 7
     - 4
     - 1

The total is 12,723 s. The full-scale runs of 1024 counts are the longest
single runs (541 s at one corner), so they set the end of the run once the
sampled testbenches have shared out the cores. The model testbench's time
counts its block testbenches and its whole-column run, each in 48-count
windows.

Logic flow
----------

The flow testbench (``tclsh flow/flow.tcl``) takes the sequencer and column
register through the stock OpenROAD flow on sg13g2_stdcell with two threads,
then times them at the slow and fast Liberty corners and runs KLayout's DRC on
one thread. In ``signoff sim signoff/liftcolumn.toml flow`` it took 168 s of
wall time and 219 s of CPU time, of which detailed routing took 86 s. It runs
once per sign-off run, since no ngspice corner bears on it. It writes no
run.log, so benches/post/cputime.tcl does not count it.
