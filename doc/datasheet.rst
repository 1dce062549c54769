liftcolumn datasheet
====================

liftcolumn is one column of a column-parallel single-slope ADC for a 10-bit
CMOS image sensor on IHP SG13G2. Every device is sg13_lv at 1.2 V. The pixel's
reset and signal levels are sampled on two 300 fF cap_cmim capacitors (Cr and
Cs) against a differential ramp, so that supply and ground bounce from the
counter reach the comparator as common mode. A fully differential preamplifier
with common-mode feedback (CMFB) follows, with its offset stored on two 100 fF
auto-zero capacitors (Caz) at its output. A second gain stage that stores its
own offset at its outputs and a StrongARM latch make the decision. A
SystemVerilog sequencer (lc_seq) runs the phases and the down counter, and a
column register (lc_reg) keeps the count of the first decision.

The preamplifier with its CMFB and the auto-zero switches and capacitors form
lc_core, which is drawn in Magic at the 10 um column pitch. Every figure of the
column below simulates the extracted lc_core with the other blocks as
schematics, unless it says otherwise.

.. figure:: lc_core.png

   Drawn lc_core, turned by 90 degrees so that the column lies across the
   page. Made by ``make plot-layout`` from the layout script's GDS
   (build/layout/lc_core.gds).

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Resolution
     - 10 bits, 1024 ramp steps
   * - Full scale
     - 0.8 V differential (rampp less rampn)
   * - LSB
     - 0.78125 mV
   * - Clock
     - 100 MHz, one ramp step a rising edge
   * - Full conversion
     - 1094 clocks from the start edge to the next start (10.94 us)
   * - Sampling capacitors Cs, Cr
     - 300 fF each
   * - Auto-zero capacitors Caz
     - 100 fF a side
   * - lc_core width
     - at most 10 um, see ``core_width`` in the rows table

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - col
     - in
     - pixel column line, reset level then signal level
   * - rampp
     - in
     - ramp on Cs, steps up one LSB each rising clock edge
   * - rampn
     - in
     - ramp on Cr, static at the pixel's reset level
   * - vcm
     - in
     - top-plate reference, 0.8 V
   * - ibias
     - in
     - bias current, 2 uA sunk by the column
   * - clk
     - in
     - 100 MHz counter clock, buffered inside
   * - rs, ss, rr, sr
     - in
     - sampling and ramp switches from lc_seq, high closes
   * - azp, azn, azo
     - in
     - auto-zero switches from lc_seq, high closes
   * - conv
     - in
     - compare phase from lc_seq, the latch evaluates while high and is held
       in precharge with cmp cleared while low
   * - cmp
     - out
     - decision, high once the ramp passes the pixel
   * - vdd
     - supply
     - analog blocks and latch, 1.2 V
   * - vddd
     - supply
     - kit buffers on the control lines, the clock and cmp, 1.2 V
   * - vss
     - supply
     - ground

Every control line and the clock enter through an sg13g2_buf_2 on vddd. vcm and
ibias are shared by all columns and must be driven through their line
impedance, with vcm ramped no faster than vdd at power-up.

The logic is delivered as RTL (lc_digital, which wires lc_seq and lc_reg) and
runs once per column. Its phase clocks are parameters of lc_seq, and the
table under "Conversion" gives their defaults, which every testbench runs.

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Description
   * - clk, rst_n
     - lc_seq, lc_reg
     - in
     - clock, asynchronous reset (low)
   * - start
     - lc_seq
     - in
     - starts a conversion at the next rising edge
   * - win_start[9:0]
     - lc_seq
     - in
     - first ramp step of the window, 0 for full scale
   * - win_len[10:0]
     - lc_seq
     - in
     - counts in the window, 1024 for full scale
   * - daz
     - lc_seq
     - in
     - digital auto-zero, taken at the start edge (see "Digital auto-zero
       and gain modes")
   * - ref_first[5:0], ref_len[5:0]
     - lc_seq
     - in
     - first count and length of the reference window
   * - rs, ss, rr, sr, azp, azn, azo
     - lc_seq
     - out
     - switch controls to the column
   * - tx
     - lc_seq
     - out
     - pixel transfer
   * - conv
     - lc_seq
     - out
     - compare phase, high while the counter runs and for 4 clocks after, to
       the column's conv and to lc_reg
   * - cnt[9:0]
     - lc_seq
     - out
     - down count, which the ramp generator follows
   * - cmp
     - lc_reg
     - in
     - decision from the column
   * - code[9:0], valid
     - lc_reg
     - out
     - stored count (in digital auto-zero the corrected code) and its flag
   * - flag
     - lc_reg
     - out
     - with valid, in digital auto-zero: the reference decision fell on the
       reference window's first count, in its tail, or did not come

Operating conditions
--------------------

The column is specified from 1.08 to 1.32 V and from 0 to 85 C. Every row is
judged at the three corners below, and vddd follows vdd at each of them.
Mismatch uses the kit's models with fixed seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd, vddd
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

The crossings of these ranges (ss and ff at 1.08 V and 85 C, fs and sf at
1.2 V and 27 C) are run outside the sign-off and recorded in the note
"Crossings of the ranges".

Conversion
----------

The code of a pixel level L, in LSB below its reset level, is ideally
1023 - ceil(1008 - L). rampp starts 1008 LSB below rampn, so the last 16 steps
lie above the reset level. A black pixel then reads about 15 less the column's
latency, and a pixel up to 15 LSB above its reset level still converts. The
column's latency is taken off as one fixed delay count of 4, measured at tt on
the extracted core and used at every corner.

Clocks below count rising edges from the edge that sees start high. A window of
win_len counts starting win_start steps up the ramp is converted the same way.

.. list-table::
   :header-rows: 1

   * - Clock
     - Signals
     - Event
   * - reset, idle
     - rs, ss, azp, azn, azo closed, rr and sr open
     - asynchronous with rst_n, the input pair's gates sit at vcm
   * - start edge
     - cnt = 1023 - win_start
     - window latched, the ramp generator sits at its start level
   * - 0 to 15
     - auto-zero state
     - reset level on col, offsets stored on Caz and on the second stage's outputs
   * - 16
     - azo opens
     - stored offsets held
   * - 17
     - azn opens
     - reset level sampled on Cr
   * - 18
     - rs opens
     - Cr's bottom plate holds the reset level
   * - 19 to 22
     - tx high
     - pixel transfer, col settles to the signal level
   * - 39
     - azp opens
     - signal level sampled on Cs
   * - 40
     - ss opens
     -
   * - 41
     - rr and sr close
     - both ramps reach the bottom plates
   * - 55
     - conv rises
     - compare phase: the latch leaves precharge, cnt counts down one a
       rising edge, never below 0
   * - 55 + win_len
     - cnt holds
     -
   * - 59 + win_len
     - conv falls
     - latch held in precharge, cmp cleared, lc_reg stores 0 with valid if no
       decision came
   * - 60 + win_len
     - rr and sr open
     -
   * - 61 + win_len
     - rs, ss, azp, azn, azo close
     - ready for the next start

The 14 clocks from the ramps' closing to conv are about five time constants of
the preamplifier, which settles there from the sampling phase. The latch is
held in precharge with cmp cleared until conv rises, so no decision taken
before the ramps have settled on the plates can reach the register. lc_reg
clears when conv rises and stores cnt at the first rising edge inside conv
that sees cmp high after an edge that saw it low. Later toggles of cmp are
ignored. The latch evaluates on the falling clock edge, so cmp has half a
clock to settle before the count is stored. A pixel past the ramp's start
reads the first count.

Digital auto-zero and gain modes
--------------------------------

With daz high at the start edge, the column converts its own zero before the
pixel transfers, and lc_reg subtracts that reference count from the signal's.
The residual offset, the latency and the delay of the comparator are common
to both conversions, so they leave the code, which needs no delay count:

  code = signal count - reference count + 16, saturated at 0 and 1023

The pedestal of 16 keeps a pixel a little above its reset level at a dark code
above 0, and saturation keeps a pixel past the ramp's start at 1023 where a
wrapped sum would read black. A pixel L LSB below its reset level ideally reads
floor(L) + 16 at every gain, so a black pixel reads 16.

.. list-table::
   :header-rows: 1

   * - Clock
     - Signals
     - Event
   * - 0 to 16
     - as the base mode
     - auto-zero, azo opens at 16
   * - 17
     - azn and azp open
     - both top plates hold the reset level
   * - 18
     - rs and ss open
     - both bottom plates float for a clock
   * - 19
     - rr and sr close, cnt = ref_first
     - both ramps reach the bottom plates
   * - 33
     - conv rises
     - reference window, ref_len counts, then 4 held clocks
   * - 38 + ref_len
     - rr and sr open
     -
   * - 39 + ref_len
     - rs and ss close, cnt = 1023 - win_start
     - both bottom plates back on col, still at the reset level
   * - 40 + ref_len
     - azp closes
     - Cs's top plate back at vcm for the transfer
   * - from 41 + ref_len
     - the base mode's events from rs's opening, 23 + ref_len clocks later
     - transfer, signal sampled on Cs, signal conversion

Returning both bottom plates to col while it still holds the reset level puts
the top plates back on their auto-zero charge, so azp opens after the transfer
on a balanced preamplifier, exactly as in the base mode. A reference decision
on the reference window's first count, in its tail, or none at all raises flag
with the signal's code, never a silent code. The reference window must be
centred on the column's mean reference trip for the gain in use and hold four
sigma of offset in that gain's LSB plus the spread over corners.

The ramp generator's step sets the gain: 0.8, 0.4 and 0.2 V full scale for
gains 1, 2 and 4 (LSB 0.78, 0.39 and 0.195 mV). The column itself does not
change. At gains 2 and 4 the ramp's last step lies 31 LSB past rampn instead
of 15, because the reference window at gain 4 needs about 20 counts past the
ramp's zero and the counter stops at 0. The reference windows that the
testbenches use, centred on the reference trips of the refwin testbench at tt
and ff_hot (the nominal column and three mismatch samples at each, seven runs
a gain):

.. list-table::
   :header-rows: 1

   * - Gain
     - Ramp's last step
     - ref_first
     - ref_len
     - Mean trip past zero
     - Sigma
   * - 1
     - 15
     - 21
     - 20
     - 3.6 counts
     - 0.8 counts
   * - 2
     - 31
     - 37
     - 20
     - 4.0 counts
     - 1.4 counts
   * - 4
     - 31
     - 39
     - 26
     - 4.9 counts
     - 2.8 counts

The later refwin run at gain 4 on 20 mismatch samples at ff_hot (note "Digital
auto-zero and gain modes") put the mean trip 6.6 counts past zero with a sigma
of 2.1 counts, 1.7 counts past the window's centre; its four sigma (-1.7 to
+14.8 counts) still lie inside the unflagged counts (-7 to +17).

The modes at a glance. Conversion time is for a full 1024-count window at
100 MHz, from the start edge to the release. The noise estimates and the
base mode's figures come from the clean-clone sign-off run of commit a8328d9,
whose noise testbench prints both estimates. The other figures come from the
runs of ``make modes`` and ``make gain2`` on commit cb9878d, which the note
"Digital auto-zero and gain modes" records. All are simulated with the
extracted lc_core and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Mode
     - Conversion time
     - Noise estimate, worst of tt and ss_cold at 27 and 85 C
     - Offset, sigma of 20 samples (tt / ss_cold / ff_hot)
     - Code error, three levels, every corner
   * - base, gain 1
     - 1,085 clocks, 10.85 us
     - 257.4 uV
     - 0.257 / 0.248 / 0.415 mV, residual offset
     - 1 LSB after the fixed delay count of 4
   * - digital auto-zero, gain 1
     - 1,128 clocks, 11.28 us
     - 255.8 uV
     - 0.022 / 0.050 / 0.050 mV left after the subtraction
     - 1 LSB, no delay count
   * - digital auto-zero, gain 2
     - 1,128 clocks, 11.28 us
     - 255.8 uV (0.65 LSB)
     - not run at this gain; gain 1's 0.050 mV is 0.13 LSB here
     - 1 LSB
   * - digital auto-zero, gain 4
     - 1,134 clocks, 11.34 us
     - 255.8 uV (1.31 LSB)
     - not run as a sigma at this gain; gain 1's 0.050 mV is 0.26 LSB here,
       and the refwin run's 20 dark codes at ff_hot read 16 on 3 samples,
       1 LSB off on 16 and 2 LSB off on 1
     - 1 LSB, rampn 20 mV above reset

The noise estimate is at the comparator's input and does not depend on the
ramp, so the gain-2 and gain-4 entries give gain 1's estimate in their own LSB.
The offset left after the subtraction was measured at gain 1 alone (offset_daz
on a ramp of 0.098 mV a clock); a part of it that moves with the ramp's slope
would not show there, which is why the gain-4 entry also gives the dark codes
of the refwin run, whose ramp steps 0.195 mV a clock. At gain 4 the residual's mean of -0.15 mV at ff_hot (0.77 LSB) puts the
dark code of one of 20 mismatch samples 2 LSB from its ideal (open item
gain4_dark_spread).

Results
-------

The table below is generated from the sign-off runs of the column
(signoff/liftcolumn.toml) and of the drawn core alone (signoff/lc_core.toml).
Each figure is the worst at its corner over samples and conditions, and its
source says whether it was simulated with the extracted core or the schematic.
A row that has no figure in the run reads "not run". Rows marked stretch gate
nothing, and rows marked own are the project's own, beyond the specification.

.. include:: datasheet_rows.rst

Notes on the rows:

* The rows table and plots were made by ``make datasheet`` (with
  PLOT_PYTHON set to a Python with matplotlib) in the clean clone of commit
  a8328d9, from that clone's ``.ci/run`` sign-off runs, so they show the
  column with the compare phase and digital auto-zero. The column's rows
  simulate the extracted lc_core with the other blocks from their
  schematics.
* ``model_agreement`` is the worst difference between the real-number model,
  fitted at the corner from the block testbenches, and the transistors on the
  same three levels, the middle one in digital auto-zero, so both modes are
  compared. The model itself is described in the note "Linearity of
  the model".
* The specification holds power at typical only. The same sign-off run's conv
  testbench prints 66.6 uW at ss_cold and 95.2 uW at ff_hot.
* ``cmfb_pm`` on the schematic, from ``signoff sim signoff/liftcolumn.toml cmfb
  --corner tt,ss_cold,ff_hot --schematic``, is 56.6, 59.1 and 55.3 degrees.
  The drawn core's outputs carry about 65 fF of wiring each, which lowers the
  loop's dominant pole and gives it more margin.
* The noise row is an estimate, described below.

.. figure:: datasheet_conv.png

   Codes of the conv testbench's three pixel levels (960.7, 500.3 and 40.5 LSB,
   each in a 128-count window) at every corner, against the ideal code less the
   fixed delay count. The lower panel is the code error, with the 1 LSB limit at
   tt dotted and the 2 LSB limit at every corner dashed, its points spread apart
   by corner. Extracted lc_core. Made by ``python3 doc/plots/plots.py conv
   doc/datasheet_conv.png build/signoff/liftcolumn`` from the column's run
   named at the head of the rows table, which the plot prints at its foot.

.. figure:: datasheet_offset.png

   Residual input offset after auto-zero of the offset testbench's mismatch
   samples at ff_hot, the trip on a 1/8 LSB a clock ramp less the ideal trip,
   with the mean and one sigma either side. The mean includes the column's
   latency on that ramp. Extracted lc_core with mismatch. Made by ``python3
   doc/plots/plots.py offset doc/datasheet_offset.png
   build/signoff/liftcolumn`` from the column's run named at the head of the
   rows table.

.. figure:: datasheet_cmfb.png

   Common-mode loop gain T of the preamplifier at tt, in the conversion state
   (auto-zero open) and the auto-zero state, each loaded by the second stage.
   Solid lines are the extracted lc_core, dashed lines its schematic, and the
   legend gives each margin. Made by ``python3 doc/plots/plots.py cmfb
   doc/datasheet_cmfb.png build/signoff/lc_core build/runs/cmfb_schematic``,
   from the sign-off run of lc_core and a ``signoff sim signoff/liftcolumn.toml
   cmfb --corner tt --schematic`` run, both printed at the plot's foot.

.. figure:: datasheet_fullscale.png

   Stored nodes of a black pixel at ff_hot, converted first in its 128-count
   window and then over all 1024 counts: the top plates (inp less inn), the
   charge on Caz and on the second stage's output storage, each a differential
   voltage, and the code. Extracted lc_core. Made by ``make datasheet``, which
   runs ``signoff sim signoff/liftcolumn.toml fullscale --corner ff_hot``, runs
   its deck again with an ASCII raw file, and plots it with ``python3
   doc/plots/plots.py fullscale``.

.. figure:: datasheet_noise.png

   Terms of the noise estimate at each corner and temperature of the noise
   testbench, with the 350 uV limit dashed. The row holds tt and ss_cold, each
   at 27 and 85 C, and ff_hot is shown for reference. Extracted lc_core. Made by
   ``python3 doc/plots/plots.py noise doc/datasheet_noise.png
   build/signoff/liftcolumn`` from the
   column's run named at the head of the rows table.

Noise estimate
--------------

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the comparator's noise is an estimate from .noise plus the
sampled kT/C terms. The noise testbench runs .noise with Cs and Cr ahead of
lc_core and lc_gain2 and refers the output noise at o2p less o2n to the
sampled difference. The total is the root sum of three terms:

* the circuit's noise, counted twice, because auto-zero stores one sample of
  it and the trip sees another;
* kT/C of Cs and Cr, each kT times the top-plate node's capacitance over Cs
  squared;
* kT/C of Caz with the second stage's input, divided by the gain ahead of it.

The capacitances are read from the netlist by AC injection, so the extracted
core's wiring is counted. The pixel's own noise is excluded. In the
clean-clone sign-off run of commit a8328d9 the estimate is 257.4 uV at tt and
252.5 uV at ss_cold (each the worse of 27 and 85 C), of which the sampled kT/C
of Cs and Cr is the largest term.

In digital auto-zero the kT/C of Cr and the sample stored on Caz are common to
the reference and the signal conversion and cancel, while the kT/C of Cs and
the circuit's noise at the trip enter once in each conversion:

* the circuit's noise, counted twice;
* kT/C of Cs, counted twice.

The same run prints this estimate beside the base one: 255.8 uV at tt and
250.9 uV at ss_cold (each at 85 C).

What is not met
---------------

Every row of the specification and the project's ground_bounce row are met in
the sign-off run, and the rows of digital auto-zero and the gain modes in
their recorded runs. The open items in signoff/pending are the offset stretch
row, design targets of the plan that have no row of their own, and two
findings beyond the rows:

* ``offset_sigma_stretch``: 0.415 mV at ff_hot over 20 samples against
  the 0.4 mV stretch limit (0.257 and 0.248 mV at tt and ss_cold).
  The latch and the second stage over a G of about 10 set it. Three attempts
  are recorded in the failure notes.
* Ground bounce at other phases of the clock: with the square's edges 7.5 ns
  after the clock's, seven of eight samples at ff_hot trip more than 1.375
  LSB early under the centred square on vss, and at 2.5 ns the worst sample
  reads 1.0 LSB (note "Ripple phase"). Supply ripple stays within 0.5 LSB at
  every phase. Bouncing one block at a time puts five or six eighths of an
  LSB in lc_core, spread over the CMFB sinks, the wiring to vss and the tail,
  and two eighths in lc_sample. Top-plate tracks with the same neighbours on
  both plates did not cure it and were taken back.
* Back-to-back conversions: a conversion started two clocks after the
  previous one's release stores the preamplifier's recovery from the
  release's clamp on Caz, up to about 0.45 mV at ss_cold. Twelve idle clocks
  between the release and the next start leave under 6% of it.
* The stored-node drift over a full conversion: the top plates drift 0.54 mV
  apart (about 0.7 LSB) over a dark conversion at ff_hot against the design
  target of 0.3 LSB, because the input pair's channel tunnels into the plates
  only while on, and the signal side sits 0.66 V low and off for
  microseconds. In the full-scale record on the present column, a black pixel reads
  11 over 1024 counts against 11 in its window at tt and ss_cold and 12
  against 11 at ff_hot, but six of eight mismatch samples of it at ff_hot
  read 2 counts early, against the project's own 1 LSB. The full conversion
  there follows the window conversion two clocks after its release, so it
  also carries the release residue, and the two terms were not separated. Three attempts are recorded in the
  failure notes. The top plates' leakage at the start of a dark conversion
  (up to 27.8 pA on inn at ff, 1.08 V, 85 C) misses the plan's 10 pA.
* Digital auto-zero leaves a mean of -0.09 to -0.15 mV after the
  subtraction (a systematic difference between the reference conversion and
  the signal's), so at gain 4 one dark pixel of 20 mismatch samples at ff_hot
  read 2 LSB from its ideal. The mode rows themselves are met (note "Digital
  auto-zero and gain modes").
* The plan's gain ahead of the second stage (G of 20, about 10 to 11 here),
  the preamplifier's time constant (6 to 10 ns planned, about 27 ns here) and
  the second stage's gain through its storage (4.73 at ff_hot against 5).
* The crossings record on the present column is incomplete. conv converted
  the three levels within 1 LSB at ss and ff at 1.08 V and 85 C and at fs
  and sf, but the second-stage block testbench stopped with "timestep too
  small" at fs, so the note "Crossings of the ranges" lists that run as
  stopped.

Records outside the sign-off
----------------------------

Runs too long for CI are recorded in their own notes, each generated by a make
target:

* "Full-scale conversions" (``make fullscale``): the full_scale row (a black
  pixel over all 1024 counts) at every corner, 5 mV above reset and 40.5 LSB at
  tt and ff_hot, and eight mismatch samples at ff_hot.
* "Ripple phase" (``make ripple-phase``): ripple_shift's stimulus and the
  ground-bounce cases with the square's edges 0, 2.5, 5 and 7.5 ns after the
  clock's, at ff_hot on eight samples.
* "Crossings of the ranges" (``make crossings``): conv and the shortest block
  testbenches at ss and ff at 1.08 V and 85 C and at fs and sf.
* "Linearity of the model" (``make linearity``): full-scale linearity over
  1024 codes on the real-number model.
* "Digital auto-zero and gain modes" (``make modes``, ``make gain2``): the
  rows of benches/modes.toml, digital auto-zero at gains 1, 2 and 4, the
  offset left after the subtraction and the reference window at gain 4. This
  note is not generated; it was written from the runs' logs.
