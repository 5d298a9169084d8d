# ------------------------------------------------------------------------------
# Makefile  -  TOLUMA netlists, logic build, benches and tests
# ------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD      := build
NETDIR     := $(BUILD)/netlist
RTLDIR     := $(BUILD)/rtl
XHOME      := $(abspath $(BUILD)/xhome)
CONFIG     := signoff/toluma.toml
VENV       := $(BUILD)/venv
PYTHON     := $(abspath $(VENV))/bin/python3

# bench post scripts call python3, which must be the project's venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

LEAVES     := lna trim_dac replica lna_core mixer if_buffer lo_buffer bias_gen comparator
NETLISTS   := $(LEAVES:%=$(NETDIR)/%.spice)

.PHONY: all netlists rtl venv frontend test-logic test-measure signoff pending check clean
all: netlists rtl venv

# ------------------------------------------------------------------ python
venv: $(VENV)/installed

$(VENV)/installed:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scikit-rf pytest matplotlib
	touch $@

# ------------------------------------------------------------------ netlists
netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem and a memory undo buffer when several run at once
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(abspath $(NETDIR)) -N $*.spice $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; rm -f $@; exit 1; }

# ------------------------------------------------------------------ logic
rtl: $(RTLDIR)/gm_cal.vvp

$(RTLDIR)/gm_cal.vvp: rtl/gm_cal.sv rtl/gm_cal_cosim.sv
	@mkdir -p $(RTLDIR)
	iverilog -g2012 -o $@ $^

$(RTLDIR)/gm_cal_tb.vvp: rtl/gm_cal.sv tests/gm_cal_tb.sv
	@mkdir -p $(RTLDIR)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------ main job
# whole front-end calibrating through gm_cal, then receiving, at typical
frontend: all
	signoff sim $(CONFIG) frontend --corner tt

# ------------------------------------------------------------------ tests
test-logic: $(RTLDIR)/gm_cal_tb.vvp
	vvp -n $< | tee $(RTLDIR)/gm_cal_tb.log
	@grep -Eq '^gm_cal: [0-9]+ passed, [0-9]+ failed$$' $(RTLDIR)/gm_cal_tb.log

test-measure: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "------------------------------------------------------------------ signoff/pending"
	@cat signoff/pending

# the project's test command: sign-off, own tests, open items
check: all
	$(MAKE) --no-print-directory test-logic
	$(MAKE) --no-print-directory test-measure
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
