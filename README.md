# liftcolumn

liftcolumn is one column of a column-parallel single-slope ADC for a 10-bit
CMOS image sensor on IHP SG13G2. Every device is sg13_lv at 1.2 V (1.08 to
1.32 V, 0 to 85 C). The pixel's reset and signal levels are sampled on two
300 fF cap_cmim capacitors against a differential ramp, so supply and ground
bounce from the counter reach the comparator as common mode. A fully
differential preamplifier with common-mode feedback follows, with its offset
stored on the auto-zero capacitors at its output, then a second gain stage and
a StrongARM latch. A SystemVerilog sequencer runs the phases and the down
counter, and a column register keeps the count of the first decision.

```
 pixel --4k--+--------------------------+
             | rs (T-switch)            | ss
 rampn ---rr-+-[Cr 300f]- inn   inp -[Cs 300f]-+-sr--- rampp
                        |        |    (PMOS azn, azp to vcm)
                    lc_preamp  NMOS pair, PMOS loads, CMFB to vcmo, output clamp
                        |        |  outp outn
                      lc_az     Caz 100f, azo ties in2p in2n to vb2
                        |        |  in2p in2n          (lc_core, drawn)
                    lc_gain2    NMOS pair, weak cross pair, rppd dividers,
                        |        |  40f output storage, azo ties o2p o2n to vb3
                    lc_latch    StrongARM on the falling clock edge, held in
                             |  precharge with cmp cleared while conv is low
                             |  cmp
                         lc_reg  stores cnt at the first decision
 lc_bias: 2 uA into a unit diode, filtered to every tail, vcmo, vb2 and vb3
 lc_seq:  phases, pixel transfer, window, down counter
```

With its mode input daz high, lc_seq converts the column's own zero before
the pixel transfers, and lc_reg stores signal count - reference count + 16,
saturated at 0 and 1023, which takes the residual offset and the latency out
of the code. The ramp generator's step sets the gain (0.8, 0.4 or 0.2 V full
scale). doc/datasheet.rst describes both modes.

The ramp on the reset capacitor (rampn) is static at the pixel's reset level.
rampp starts 1008 LSB below it and rises one LSB (0.78125 mV) on each rising
clock edge while cnt counts down from 1023, so a brighter pixel gives a larger
code. The 16 LSB above rampn are a pedestal, so a black pixel reads about 11
(15 less the column's latency of 4 counts) and never runs past the end of the ramp.

## Results

lc_core is drawn (layout/lc_core.tcl, doc/lc_core.png) and every row of
signoff/liftcolumn.toml simulates its extracted netlist with the other blocks
as schematics. A clean-clone `.ci/run` of commit a8328d9 with an empty HOME on
the machine's eight cores ended with SIGNOFF PASS for signoff/lc_core.toml and
signoff/liftcolumn.toml (18 of 18 rows met, every planted fault caught), 517
passed and 0 failed, in 1,853 s (31 minutes), with 31,869 simulated and 31,869
counted clocks of 32,000. The same sources (commit f82fcd5) pinned to two
cores with `taskset -c 0,1` passed alike in 5,942 s (99 minutes) against CI's
120. A later eight-core clean-clone run of the same decks (commit 72e39b8)
passed too, but counted 32,167 clocks, since start-up stood at 1.40 times the
offset testbench's CPU a clock there (signoff/pending, ci_clock_margin). Main
figures:

| figure | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| CMFB phase margin, both states | `signoff run signoff/lc_core.toml`, extracted | 69.9 deg | 70.9 deg | 70.0 deg |
| code error after the fixed delay count of 4 | `signoff run signoff/liftcolumn.toml`, extracted | 1 LSB | 1 LSB | 1 LSB |
| offset sigma, 20 samples | same run, extracted | 0.257 mV | 0.248 mV | 0.415 mV |
| ripple code shift on vdd, worst of 8 samples | same run, extracted | 0.25 LSB | 0.25 LSB | 0.375 LSB |
| ground bounce code shift on vss, worst of 8 samples | same run, extracted | 0.25 LSB | 0.25 LSB | 0.75 LSB |
| delay against the nominal of 26.097 ns, 8 samples | same run, extracted | -1.53 to +0.52 ns | -1.51 to +2.25 ns | -2.04 to +1.41 ns |
| noise estimate, worse of 27 and 85 C, base / digital auto-zero | same run, extracted | 257.4 / 255.8 uV | 252.5 / 250.9 uV | |
| start-up settling | same run, extracted | 1.12 us | 1.16 us | 1.14 us |
| power | same run, extracted | 79.8 uW | | |
| model against transistors, both modes | same run, model and extracted | 0 LSB | 1 LSB | 1 LSB |
| simulated clocks of CI, against 32,000 | decks' lengths, benches/post/clocks.tcl | 31,869 | | |
| code error in digital auto-zero, gains 1, 2 and 4 | `make modes`, `make gain2` on cb9878d, extracted | 1, 0, 0 LSB | 1, 0, 1 LSB | 1, 1, 1 LSB |
| offset left after the subtraction, 20 samples | `make modes` on cb9878d, extracted | 0.022 mV | 0.050 mV | 0.050 mV |

The offset misses the 0.4 mV stretch row at ff_hot. Ground bounce is met
with the square's edges on the clock's, but with them 7.5 ns later seven of
eight samples at ff_hot trip more than 1.375 LSB early (doc/ripple_phase.rst).
Top-plate tracks with the same neighbours on both plates did not cure it and
were taken back, and no single path in the core carries it. These, a residue
that conversions run back to back store, the plan's targets that have no
row, and the CI time are open in signoff/pending with their causes, and
doc/failures.rst records the attempts. doc/fullscale.rst, doc/linearity.rst
and doc/ripple_phase.rst hold runs outside CI on the present column. The noise figure is an estimate
from .noise, counted twice for auto-zero, plus the sampled kT/C of Cs, Cr and
Caz, because ngspice has no periodic noise analysis.

## Tools

- `signoff`, the project's sign-off command, installed on the build machine.
  Its last line is the verdict, and only SIGNOFF PASS is signed off.
  signoff/lc_core.toml (the drawn core) and signoff/liftcolumn.toml (the
  column) are its two configurations. Every open item is in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, Verilator (through
  ngspice's vlnggen and d_cosim), Icarus Verilog (the model and the logic
  testbenches), OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys
  (the logic's flow), Magic, netgen and KLayout (with its Python module under
  $PYTHON_EXE for the layout plot), tclsh 8.6 with tcllib, GNU make.
- For `make datasheet` only, a Python 3 with matplotlib and numpy, named by
  PLOT_PYTHON.

## Use

```
make layout      # lc_core and a three-column array from layout/lc_core.tcl, in build/layout
make conv        # the layout and logic, then three pixel levels converted at typical, codes printed
.ci/run          # what CI runs: builds, signoff run on both configurations, own tests, open items
```

`.ci/run` installs any missing Debian package and calls `make ci`. The own
tests (`make test`) cover the measurement scripts under benches/post and end
in a line `N passed, N failed`. Longer runs stay outside CI and write their
records into doc/: `make fullscale` (the full_scale row and full 1024-count
conversions, doc/fullscale.rst), `make ripple-phase` (the ripple and bounce
cases at four phases of the square against the clock, doc/ripple_phase.rst), `make crossings` (the crossings of the ranges,
doc/crossings.rst), `make cases` and `make blocks` (review cases and block
testbenches, logs in build/runs/), `make modes` and `make gain2` (the rows of
digital auto-zero and the gain modes in benches/modes.toml, logs in build/runs/,
written up in doc/modes.rst), `make linearity` (the model over all 1024
codes, doc/linearity.rst), `make datasheet` (the datasheet's rows table and
plots from the last sign-off run) and `make plot-layout` (doc/lc_core.png).

## Column ports

| port | direction | meaning |
|---|---|---|
| col | in | pixel column line |
| rampp, rampn | in | ramp lines, rampp stepping, rampn at the reset level |
| vcm | in | top-plate reference, 0.8 V |
| ibias | in | bias current, 2 uA sunk |
| clk | in | 100 MHz counter clock, buffered inside |
| rs, ss, rr, sr, azp, azn, azo | in | switch controls from lc_seq, high closes, buffered inside |
| conv | in | compare phase from lc_seq, high lets the latch evaluate, buffered inside |
| cmp | out | comparator decision, high once the ramp passes the pixel |
| vddd | supply | kit buffers |
| vdd, vss | supply | analog blocks and latch |

## Conversion sequence

| clock | event |
|---|---|
| reset, idle | rs, ss, azp, azn, azo closed, rr and sr open, conv low, asynchronously with rst_n |
| 0 to 15 | reset level on col, preamplifier offset stored on Caz |
| 16, 17, 18 | azo, then azn, then rs open |
| 19 to 22 | tx, the pixel settles to its signal level |
| 39, 40 | azp, then ss open |
| 41 | rr and sr close, the ramps reach both bottom plates |
| 55 on | conv, the compare phase: cnt counts down from 1023 minus win_start for win_len counts and holds 4 more, the latch evaluates and the register takes the first decision |

The clocks are parameters of lc_seq (rtl/lc_seq.sv), and the table gives their defaults,
which every testbench runs (benches/lib/sequence.sp holds the same numbers for the decks).
The 14 clocks between the ramps' closing and conv are five time constants of the
preamplifier, so no decision taken while it still settles from the sampling phase can reach
the register.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, and the column |
| layout | Magic Tcl script of lc_core, its array's netlist, the plot script |
| rtl | lc_seq, lc_reg, their plain top lc_digital and the cosimulation wrapper |
| model | real-number model of the column, its fitting testbench and the linearity record's generator |
| flow | OpenROAD flow of lc_digital on sg13g2_stdcell |
| benches | testbenches of the rows, block testbenches, the logic testbenches, their Tcl post-processing |
| signoff | the two configurations, the locked limits and the open items |
| tests | tests of the post-processing, cases, planted faults |
| doc | datasheet with its plots and their scripts, design review table, failure notes, CPU time, full-scale, crossings and linearity records, layout plot |
