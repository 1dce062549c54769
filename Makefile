# liftcolumn build, sign-off and tests

CONFIG := signoff/liftcolumn.toml

.PHONY: all ci signoff test conv pending clean

all: logic

include rtl/logic.mk

# MAIN JOB
# Three pixel levels converted at typical, codes printed.
conv: logic
	signoff sim $(CONFIG) conv --corner tt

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
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
