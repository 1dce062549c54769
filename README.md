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
                             |  precharge while azo is high, SR latch
                             |  cmp
                         lc_reg  stores cnt at the first decision
 lc_bias: 2 uA into a unit diode, filtered to every tail, vcmo, vb2 and vb3
 lc_seq:  phases, pixel transfer, window, down counter
```

The ramp on the reset capacitor (rampn) is static at the pixel's reset level.
rampp starts 1008 LSB below it and rises one LSB (0.78125 mV) on each rising
clock edge while cnt counts down from 1023, so a brighter pixel gives a larger
code. The 16 LSB above rampn are a pedestal, so a black pixel reads about 10
(15 less the column's latency of 5 counts) and never runs past the end of the ramp.

## Results

All figures come from the schematic (cells/*.spice with estimated wire loads),
from the whole sign-off run that CI makes (`signoff run signoff/liftcolumn.toml`,
at every corner and with 20 or 8 fixed-seed mismatch samples where a row asks
for them). lc_core is not drawn yet, so the rows that the specification takes
on the extracted core are judged on the schematic and stay open in
signoff/pending.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pixel levels converted (conv) | 3 | 3 | 3 | 3 |
| code error after the fixed delay count of 2 | 1 LSB at tt, 2 at corners | 1 LSB | 1 LSB | 1 LSB |
| column power | 90 uW at tt | 80 uW | 67 uW | 96 uW |
| residual offset sigma, 20 samples | 0.6 mV (0.4 stretch) | 0.415 mV | 0.434 mV | 0.469 mV |
| code shift under 40 mV of 100 MHz ripple, 8 samples | 1 LSB | 0.19 LSB | 0.13 LSB | 0.44 LSB |
| CMFB phase margin | 50 deg | 61.2 deg | 63.7 deg | 59.6 deg |
| start-up to 2% | 2 us | 1.15 us | 1.16 us | 1.17 us |
| comparator noise at 85 C, estimate | 350 uV | 277 uV | 280 uV | |
| delay less the typical nominal, 8 samples (stretch) | +-5 ns | | 3.65 ns worst over the corners | |

The codes at tt were 973, 512 and 52 against ideal codes of 975, 515 and 55.
The noise figure is an estimate from .noise, counted twice for auto-zero, plus
the sampled kT/C of Cs, Cr and Caz, because ngspice has no periodic noise
analysis. The whole table of the last run lands in
build/signoff/liftcolumn/spec/table.md, and the CPU time of the run in
doc/cpu_time.rst.

## Tools

- `signoff`, the project's sign-off command, installed on the build machine.
  Its last line is the verdict, and only SIGNOFF PASS is signed off.
  signoff/lc_core.toml (the drawn core) and signoff/liftcolumn.toml (the
  column) are its two configurations. Every open item is in signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, Verilator (through
  ngspice's vlnggen and d_cosim), Magic, netgen and KLayout (with its Python
  module under $PYTHON_EXE for the layout plot), tclsh 8.6 with tcllib, GNU
  make.

## Use

```
make layout      # lc_core and a three-column array from layout/lc_core.tcl, in build/layout
make conv        # three pixel levels converted at typical, codes printed
.ci/run          # what CI runs: builds, signoff run on both configurations, own tests, open items
```

`.ci/run` installs any missing Debian package and calls `make ci`. The own
tests (`make test`) cover the measurement scripts under benches/post and end
in a line `N passed, N failed`. Longer runs stay outside CI and write their
records into doc/: `make fullscale` (full 1024-count conversions,
doc/fullscale.rst), `make crossings` (the crossings of the ranges,
doc/crossings.rst), `make cases` and `make blocks` (review cases and block
testbenches, logs in build/runs/), and `make plot-layout` (doc/lc_core.png).

## Column ports

| port | direction | meaning |
|---|---|---|
| col | in | pixel column line |
| rampp, rampn | in | ramp lines, rampp stepping, rampn at the reset level |
| vcm | in | top-plate reference, 0.8 V |
| ibias | in | bias current, 2 uA sunk |
| clk | in | 100 MHz counter clock, buffered inside |
| rs, ss, rr, sr, azp, azn, azo | in | switch controls from lc_seq, high closes, buffered inside |
| cmp | out | comparator decision, high once the ramp passes the pixel |
| vddd | supply | kit buffers |
| vdd, vss | supply | analog blocks and latch |

## Conversion sequence

| clock | event |
|---|---|
| reset, idle | rs, ss, azp, azn, azo closed, rr and sr open, asynchronously with rst_n |
| 0 to 27 | reset level on col, preamplifier offset stored on Caz |
| 28, 29, 30 | azo, then azn, then rs open |
| 32 to 40 | tx, the pixel settles to its signal level |
| 59, 60 | azp, then ss open |
| 61 | rr and sr close |
| 64 on | conv, cnt counts down from 1023 minus win_start for win_len counts, holds 4 more |

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block, and the column |
| layout | Magic Tcl script of lc_core, its array's netlist, the plot script |
| rtl | lc_seq, lc_reg and the cosimulation wrapper |
| benches | testbenches of the rows, block testbenches, their Tcl post-processing |
| signoff | the two configurations, the locked limits and the open items |
| tests | tests of the post-processing, cases, planted faults |
| doc | design review table, failure notes, CPU time, full-scale and crossings records, layout plot |
