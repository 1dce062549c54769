# LOGIC FOR COSIMULATION
LOGIC_SOURCES := rtl/lc_seq.sv rtl/lc_reg.sv rtl/lc_digital.sv rtl/lc_logic.sv
LOGIC_BUILD   := build/rtl

.PHONY: logic
logic: $(LOGIC_BUILD)/lc_logic.so

# vlnggen names the library after its first argument that ends in .v, so the top is copied
# under that name. vlnggen exits 0 on a failed build, so the old library is removed first
# and its absence fails the target.
$(LOGIC_BUILD)/lc_logic.so: $(LOGIC_SOURCES) rtl/logic.mk
	rm -rf $@ $(LOGIC_BUILD)/lc_logic_obj_dir
	mkdir -p $(LOGIC_BUILD)
	cp rtl/lc_logic.sv $(LOGIC_BUILD)/lc_logic.v
	cd $(LOGIC_BUILD) && ngspice -b vlnggen lc_logic.v $(CURDIR)/rtl/lc_seq.sv $(CURDIR)/rtl/lc_reg.sv \
	    $(CURDIR)/rtl/lc_digital.sv \
	    -- -Wall --x-initial 0 --top-module lc_logic > vlnggen.log 2>&1
	test -f $@ || { cat $(LOGIC_BUILD)/vlnggen.log; exit 1; }
