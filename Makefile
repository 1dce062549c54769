# liftcolumn build, sign-off and tests

CONFIG := signoff/liftcolumn.toml

.PHONY: all ci signoff test conv cases blocks pending clean

all: logic

include rtl/logic.mk

# MAIN JOB
# Three pixel levels converted at typical, codes printed.
conv: logic
	signoff sim $(CONFIG) conv --corner tt

# RECORDED RUNS OUTSIDE CI
# Review cases and block testbenches; each log lands in build/runs/.
RUNS := build/runs

cases: logic
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) case_rampn --corner tt,ss_cold --at dramp=0,0.005,-0.005,0.03,-0.03 | tee $(RUNS)/case_rampn.log
	signoff sim $(CONFIG) case_black --corner tt | tee $(RUNS)/case_black.log
	signoff sim $(CONFIG) blk_leak --corner ff_hot --at vdd=1.32,1.08 | tee $(RUNS)/blk_leak.log

blocks:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) blk_core --corner tt,ss_cold,ff_hot | tee $(RUNS)/blk_core.log
	signoff sim $(CONFIG) blk_back --corner tt,ss_cold,ff_hot | tee $(RUNS)/blk_back.log

# SIGN-OFF
signoff: logic
	signoff run $(CONFIG)

# OWN TESTS
test: logic
	tclsh tests/all.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Sign-off and tests both run before either verdict stops CI.
ci: logic
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	tclsh benches/post/cputime.tcl build/signoff/liftcolumn || status=1; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
