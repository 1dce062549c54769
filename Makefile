# liftcolumn build, sign-off and tests

CONFIG := signoff/liftcolumn.toml

.PHONY: all ci signoff test conv cases blocks crossings fullscale ripple-phase modes gain2 linearity datasheet layout plot-layout pending clean

all: logic

include rtl/logic.mk

# MAIN JOB
# Three pixel levels converted at typical, codes printed. The rows simulate the drawn core's
# extraction, so the layout is built first.
conv: logic layout
	signoff sim $(CONFIG) conv --corner tt

# RECORDED RUNS OUTSIDE CI
# Parallel runs of the long records, to suit the machine.
RECORD_JOBS ?= 3

# Review cases and block testbenches; each log lands in build/runs/.
RUNS := build/runs

cases: logic
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) case_rampn -j 2 --corner tt,ss_cold --at dramp=0,0.005,-0.005,0.03,-0.03 | tee $(RUNS)/case_rampn.log
	signoff sim $(CONFIG) case_black --corner tt | tee $(RUNS)/case_black.log
	signoff sim $(CONFIG) case_rampn_daz -j 2 --corner tt,ss_cold --at dramp=0,0.005,-0.005,0.03,-0.03 | tee $(RUNS)/case_rampn_daz.log
	signoff sim $(CONFIG) case_black_daz --corner tt | tee $(RUNS)/case_black_daz.log
	signoff sim $(CONFIG) blk_leak --corner ff_hot --at vdd=1.32,1.08 | tee $(RUNS)/blk_leak.log

blocks:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) blk_core --corner tt,ss_cold,ff_hot | tee $(RUNS)/blk_core.log
	signoff sim $(CONFIG) blk_back --corner tt,ss_cold,ff_hot | tee $(RUNS)/blk_back.log

# Conv and the shortest block testbenches where the ranges cross: ss and ff at
# 1.08 V and 85 C, fs and sf at 1.2 V and 27 C. The skewed corners live in a
# configuration outside signoff/, so CI never runs its rows there. signoff
# refuses --at vddd for a deck without a digital supply, so blk_core and
# blk_leak run apart at 1.08 V. The last step writes the logs up as the
# crossings note.
CROSSINGS := signoff sim benches/crossings.toml
HOT := --corner ss_cold,ff_hot --at vdd=1.08 --at temp=85
CROSSINGS_HOT := $(CROSSINGS) conv blk_back -j 3 $(HOT) --at vddd=1.08 --out $(RUNS)/crossings_hot
CROSSINGS_HOT_ANALOG := $(CROSSINGS) blk_core blk_leak -j 3 $(HOT) --out $(RUNS)/crossings_hot_analog
CROSSINGS_SKEW := $(CROSSINGS) conv blk_core blk_back blk_leak -j 3 --corner fs,sf --out $(RUNS)/crossings_skew
CROSSING_LOGS := $(RUNS)/crossings_hot.log $(RUNS)/crossings_hot_analog.log $(RUNS)/crossings_skew.log

crossings: logic
	mkdir -p $(RUNS)
	echo '$$ $(CROSSINGS_HOT)' > $(RUNS)/crossings_hot.log
	$(CROSSINGS_HOT) | tee -a $(RUNS)/crossings_hot.log
	echo '$$ $(CROSSINGS_HOT_ANALOG)' > $(RUNS)/crossings_hot_analog.log
	$(CROSSINGS_HOT_ANALOG) | tee -a $(RUNS)/crossings_hot_analog.log
	echo '$$ $(CROSSINGS_SKEW)' > $(RUNS)/crossings_skew.log
	$(CROSSINGS_SKEW) | tee -a $(RUNS)/crossings_skew.log
	tclsh benches/post/crossings.tcl benches/crossings.toml doc/crossings.rst $(CROSSING_LOGS)

# The full_scale row (a black pixel over a full 1024-count conversion) at every corner, a
# pixel 5 mV above reset and the 40.5 LSB level at tt and ff_hot, then the black pixel on
# eight mismatch samples at ff_hot. The row lives in benches/fullscale.toml, outside CI's
# clock budget. The last step writes the logs up as the full-scale note.
FULLSCALE_ROW := signoff sim benches/fullscale.toml fullscale -j $(RECORD_JOBS) --corner tt,ss_cold,ff_hot --samples 0
FULLSCALE_LEVELS := signoff sim $(CONFIG) fullscale -j $(RECORD_JOBS) --corner tt,ff_hot --at level=-6.4,40.5
FULLSCALE_SAMPLES := signoff sim benches/fullscale.toml fullscale -j $(RECORD_JOBS) --corner ff_hot --samples 8

fullscale: logic
	mkdir -p $(RUNS)
	echo '$$ $(FULLSCALE_ROW)' > $(RUNS)/fullscale_row.log
	$(FULLSCALE_ROW) --out $(RUNS)/fullscale_row | tee -a $(RUNS)/fullscale_row.log
	echo '$$ $(FULLSCALE_LEVELS)' > $(RUNS)/fullscale_levels.log
	$(FULLSCALE_LEVELS) --out $(RUNS)/fullscale_levels | tee -a $(RUNS)/fullscale_levels.log
	echo '$$ $(FULLSCALE_SAMPLES)' > $(RUNS)/fullscale_samples.log
	$(FULLSCALE_SAMPLES) --out $(RUNS)/fullscale_samples | tee -a $(RUNS)/fullscale_samples.log
	tclsh benches/post/fullscale_record.tcl doc/fullscale.rst $(RUNS)/fullscale_row.log $(RUNS)/fullscale_levels.log $(RUNS)/fullscale_samples.log

# Ripple with the square's edges and gating delayed 0 to 7.5 ns against the clock's, at
# ff_hot on eight mismatch samples. tee keeps make going when a sample fails, so that the
# last step still writes the ripple phase note and lists the failure there.
RIPPLE_PHASE := signoff sim $(CONFIG) ripple -j $(RECORD_JOBS) --corner ff_hot --samples 8 --at edge=0,2.5n,5n,7.5n --out $(RUNS)/ripple_phase

ripple-phase: logic
	mkdir -p $(RUNS)
	echo '$$ $(RIPPLE_PHASE)' > $(RUNS)/ripple_phase.log
	$(RIPPLE_PHASE) | tee -a $(RUNS)/ripple_phase.log
	tclsh benches/post/ripple_phase.tcl doc/ripple_phase.rst $(RUNS)/ripple_phase.log $(RUNS)/ripple_phase

# Digital auto-zero and the gain modes, rows of benches/modes.toml: the conv testbench's
# levels in digital auto-zero at gains 1 and 4, the offset left after the subtraction on
# 20 samples, and the reference decision's distance to its window at gain 4 on 20 samples
# at ff_hot. Gain 2 has its own target. Each log keeps its command line and exit status,
# and the target fails after all its runs if any of them failed.
MODES := signoff sim benches/modes.toml
MODES_CONV := $(MODES) conv_daz conv_gain4 -j $(RECORD_JOBS) --corner tt,ss_cold,ff_hot --out $(RUNS)/modes_conv
MODES_OFFSET := $(MODES) offset_daz -j $(RECORD_JOBS) --corner tt,ss_cold,ff_hot --samples 20 --out $(RUNS)/modes_offset
MODES_WINDOW := $(MODES) refwin -j $(RECORD_JOBS) --corner ff_hot --samples 20 --at gain=4 --out $(RUNS)/modes_window
GAIN2 := $(MODES) conv_gain2 -j $(RECORD_JOBS) --corner tt,ss_cold,ff_hot --out $(RUNS)/gain2

modes: logic layout
	mkdir -p $(RUNS)
	echo '$$ $(MODES_CONV)' > $(RUNS)/modes_conv.log
	($(MODES_CONV); echo "exit status $$?") 2>&1 | tee -a $(RUNS)/modes_conv.log
	echo '$$ $(MODES_OFFSET)' > $(RUNS)/modes_offset.log
	($(MODES_OFFSET); echo "exit status $$?") 2>&1 | tee -a $(RUNS)/modes_offset.log
	echo '$$ $(MODES_WINDOW)' > $(RUNS)/modes_window.log
	($(MODES_WINDOW); echo "exit status $$?") 2>&1 | tee -a $(RUNS)/modes_window.log
	grep -q '^exit status 0$$' $(RUNS)/modes_conv.log && grep -q '^exit status 0$$' $(RUNS)/modes_offset.log \
		&& grep -q '^exit status 0$$' $(RUNS)/modes_window.log

gain2: logic layout
	mkdir -p $(RUNS)
	echo '$$ $(GAIN2)' > $(RUNS)/gain2.log
	($(GAIN2); echo "exit status $$?") 2>&1 | tee -a $(RUNS)/gain2.log
	grep -q '^exit status 0$$' $(RUNS)/gain2.log

# Full-scale linearity of the model over all 1024 codes at tt and ff_hot, with the
# parameters that the model testbench fits at each corner, and the model's full-scale
# codes beside the transistors' record. The last step writes the linearity note.
LINEARITY := signoff sim $(CONFIG) model -j 2 --corner tt,ff_hot

linearity: logic
	mkdir -p $(RUNS)
	echo '$$ $(LINEARITY)' > $(RUNS)/linearity.log
	$(LINEARITY) --out $(RUNS)/linearity | tee -a $(RUNS)/linearity.log
	tclsh model/linearity.tcl doc/linearity.rst $(RUNS)/linearity.log doc/fullscale.rst

# DATASHEET
# Rows table and plots from the last sign-off runs in build/signoff, a schematic run of
# the CMFB loop, and a black pixel at ff_hot whose deck is run again by ngspice with an
# ASCII raw file for the stored nodes, with the kit's own start-up file for its models.
# PLOT_PYTHON must import matplotlib and numpy.
PLOT_PYTHON ?= python3
DATASHEET_RUN := build/signoff/liftcolumn
NODES := $(RUNS)/fullscale_nodes/spec/fullscale/ff_hot

datasheet:
	tclsh doc/plots/rows.tcl doc/datasheet_rows.rst $(CONFIG) $(DATASHEET_RUN) signoff/lc_core.toml build/signoff/lc_core
	signoff sim $(CONFIG) cmfb --corner tt --schematic --out $(RUNS)/cmfb_schematic
	signoff sim $(CONFIG) fullscale --corner ff_hot --out $(RUNS)/fullscale_nodes
	cd $(NODES) && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
		SPICE_ASCIIRAWFILE=1 ngspice -b -r nodes.raw run.sp > nodes.log 2>&1
	$(PLOT_PYTHON) doc/plots/plots.py conv doc/datasheet_conv.png $(DATASHEET_RUN)
	$(PLOT_PYTHON) doc/plots/plots.py offset doc/datasheet_offset.png $(DATASHEET_RUN)
	$(PLOT_PYTHON) doc/plots/plots.py cmfb doc/datasheet_cmfb.png build/signoff/lc_core $(RUNS)/cmfb_schematic
	$(PLOT_PYTHON) doc/plots/plots.py noise doc/datasheet_noise.png $(DATASHEET_RUN)
	$(PLOT_PYTHON) doc/plots/plots.py fullscale doc/datasheet_fullscale.png $(RUNS)/fullscale_nodes

# SIGN-OFF
signoff: logic layout
	signoff run signoff/lc_core.toml
	signoff run $(CONFIG)

# OWN TESTS
test: logic
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Sign-off and tests both run before either verdict stops CI.
ci: logic layout
	@status=0; \
	signoff run signoff/lc_core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	tclsh benches/post/cputime.tcl build/signoff/liftcolumn || status=1; \
	tclsh benches/post/clocks.tcl build/signoff/lc_core build/signoff/liftcolumn || status=1; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# LAYOUT
# The core and its three-column array, each GDS from its own Magic session. Magic goes on
# after a script error, so the GDS files are removed first and looked for afterwards.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/lc_core.gds build/layout/lc_core_array3.gds
	$(MAGIC) layout/lc_core.tcl </dev/null >build/layout/lc_core.log 2>&1
	LC_CORE_TOP=lc_core_array3 $(MAGIC) layout/lc_core.tcl </dev/null >build/layout/lc_core_array3.log 2>&1
	@test -s build/layout/lc_core.gds && test -s build/layout/lc_core_array3.gds \
		|| { grep -i error build/layout/*.log; false; }

# doc/lc_core.png, committed, is made from the core's GDS by KLayout's Python module.
plot-layout: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lc_core.gds doc/lc_core.png
