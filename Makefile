PYTHON ?= .venv/bin/python
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES = ook_mod tail_mirror osc_core cap_bank
NETLISTS = $(LEAVES:%=build/xschem/%.spice) build/rtl/trim_dec.spice

.PHONY: all netlists test pulse-typ step-check rd-sweep tail-fault-record clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

build/rtl/trim_dec.v: rtl/trim_dec.sv rtl/trim_dec.tcl
	TMPDIR=/tmp yosys -q -c rtl/trim_dec.tcl

build/rtl/trim_dec.spice: build/rtl/trim_dec.v scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $@

VENV = .venv/installed

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	@touch $@

test: $(VENV) netlists
	$(PYTHON) -m pytest -q tests

pulse-typ: $(VENV) netlists
	signoff sim signoff/kanrise.toml pulse --corner typ --samples 0

clean:
	rm -rf build

step-check: $(VENV) netlists
	$(PYTHON) scripts/step_check.py

tail-fault-record: $(VENV) netlists
	scripts/record_tail_fault.sh

rd-sweep: $(VENV) netlists
	$(PYTHON) scripts/rd_sweep.py
