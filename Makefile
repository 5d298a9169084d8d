# ------------------------------------------------------------------------------
# Makefile  -  TOLUMA netlists, logic build and tests
# ------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
NETDIR     := $(BUILD)/netlist
XHOME      := $(abspath $(BUILD)/xhome)

LEAVES     := lna trim_dac replica lna_core mixer if_buffer lo_buffer bias_gen comparator
NETLISTS   := $(LEAVES:%=$(NETDIR)/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem and a memory undo buffer when several run at once
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(abspath $(NETDIR)) -N $*.spice $<
	@test -s $@

clean:
	rm -rf $(BUILD)
