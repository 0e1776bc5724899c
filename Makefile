PYTHON ?= .venv/bin/python
PYTHON_EXE ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES = ook_mod tail_mirror osc_core cap_bank
NETLISTS = $(LEAVES:%=build/xschem/%.spice) build/rtl/trim_dec.spice

# port order of trim_dec's instance in spice/kanrise_tx.spice
TRIM_DEC_PORTS = BAND1 BAND0 FINE2 FINE1 FINE0 TAIL1 TAIL0 CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 VDD VSS
FLOW_WORK = build/flow
FLOW_RESULTS = $(FLOW_WORK)/results/ihp-sg13g2/trim_dec/base
FLOW_SOURCES = rtl/trim_dec.sv $(addprefix flow/trim_dec/,config.mk constraint.sdc make_tracks.tcl fastroute.tcl corner_slack.tcl)

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT = layout/build.tcl layout/draw.tcl layout/tx_core.tcl layout/decap.tcl layout/tail_mirror.tcl layout/osc_core.tcl layout/cap_bank.tcl

MODEL = build/model/kanrise_resonator.osdi

.PHONY: all netlists flow model layout extracted counts test pulse-typ step-check model-step crossings layout-plot rd-sweep tail-fault-record clean

all: netlists extracted model counts

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

flow: $(FLOW_WORK)/flow.done

# the stock flow does not track its configuration, so every change starts it afresh
$(FLOW_WORK)/flow.done: $(FLOW_SOURCES)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/trim_dec/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
		finish > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	touch $@

build/rtl/trim_dec.cdl: $(FLOW_WORK)/flow.done flow/trim_dec/write_cdl.tcl
	@mkdir -p build/rtl
	FINAL_ODB=$(FLOW_RESULTS)/6_final.odb CDL=$@ openroad -no_init -exit flow/trim_dec/write_cdl.tcl \
		> build/rtl/write_cdl.log 2>&1 || { cat build/rtl/write_cdl.log; rm -f $@; exit 1; }

build/rtl/trim_dec.spice: build/rtl/trim_dec.cdl scripts/cdl_subckt.py
	python3 scripts/cdl_subckt.py $< $@ --ports "$(TRIM_DEC_PORTS)"

model: $(MODEL)

$(MODEL): model/kanrise_resonator.va
	@mkdir -p build/model
	openvaf $< -o $@

VENV = .venv/installed

layout: build/layout/tx_core.gds

extracted: build/extracted/tx_core_merged.spice

# magic leaves EXTBlock off the rppd bodies, so extblock.py adds it
build/layout/tx_core.gds: $(LAYOUT) layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl </dev/null > magic.log 2>&1
	@grep "tx_core box" build/layout/magic.log
	klayout -b -r layout/extblock.py -rd gds=$@

# signoff extract refuses a configuration whose extracted netlist is not there yet, so it reads a copy without that key
build/extracted/tx_core_merged.spice: build/layout/tx_core.gds scripts/merge_fingers.py $(NETLISTS) spice/tx_core.spice signoff/tx_core.toml
	grep -v '^extracted = ' signoff/tx_core.toml > build/layout/extract.toml
	signoff extract build/layout/extract.toml tx_core
	python3 scripts/merge_fingers.py build/extracted/tx_core.spice $@

counts: $(VENV) netlists extracted
	$(PYTHON) scripts/mosfet_count.py build/xschem/ook_mod.spice build/rtl/trim_dec.spice build/extracted/tx_core_merged.spice

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	@touch $@

test: $(VENV) netlists $(MODEL)
	$(PYTHON) -m pytest -q tests

pulse-typ: $(VENV) netlists extracted $(MODEL)
	signoff sim signoff/kanrise.toml pulse --corner typ --samples 0

clean:
	rm -rf build

step-check: $(VENV) netlists extracted $(MODEL)
	$(PYTHON) scripts/step_check.py

# reruns the decks of a model bench run (default: CI's typical folder)
model-step: $(VENV) $(MODEL)
	$(PYTHON) scripts/model_step.py $(RUN)

crossings: $(VENV) netlists extracted $(MODEL)
	$(PYTHON) scripts/crossings.py

.PHONY: extraction-forms
extraction-forms: $(VENV) netlists extracted $(MODEL)
	$(PYTHON) scripts/extraction_forms.py

# KLayout's Python module is in the kit's tool environment, not in the venv
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

tail-fault-record: $(VENV) netlists $(MODEL)
	scripts/record_tail_fault.sh

rd-sweep: $(VENV) netlists $(MODEL)
	$(PYTHON) scripts/rd_sweep.py

# records from pulse bench runs at the CI corners, by default CI's own folders; RUNS_AT names their revision
PULSE_RUN = build/signoff/kanrise/spec/pulse
PULSE_RUNS ?= typ=$(PULSE_RUN)/typ slow_cold=$(PULSE_RUN)/slow_cold slow_hot=$(PULSE_RUN)/slow_hot fast_hot=$(PULSE_RUN)/fast_hot
RUNS_AT ?= $(shell git rev-parse --short HEAD)

.PHONY: window-budget shape-levers
window-budget: $(VENV)
	$(PYTHON) scripts/window_budget.py --runs $(RUNS_AT) $(PULSE_RUNS)

shape-levers: $(VENV)
	$(PYTHON) scripts/shape_levers.py --runs $(RUNS_AT) $(filter typ=% slow_hot=%,$(PULSE_RUNS))
