XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bodix_csa bodix_leak bodix_buffer bodix_comparator
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/bodix.toml
CROSSINGS_CONFIG := crossings/bodix_crossings.toml
CROSSINGS := ff_low_hot ss_low_hot ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := channel sensitivity stability startup
CROSSING_LOGS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/%.$(crossing).log))
MODEL_PARAMETERS := build/signoff/bodix.sim.model/spec/model/tt/model.json
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TYPICAL_LIB := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_DIR := $(or $(SIGNOFF_DIR),build/logic)

SHELL := /bin/bash
PYTHON_EXE ?= python3

.PHONY: all netlists layout pictures sim check signoff pending crossings power-split logic flow test-flow code-netlist model plots hit-rate test-model clean FORCE

all: netlists

netlists: $(NETLISTS) build/bodix_code.spice

# xschem can exit 0 without writing a netlist, so the target is tested
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/bodix_*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null
	@test -s $@ || { echo "no layout written for $*"; exit 1; }

# a picture of each layout for the documents, by hand
pictures: $(LAYOUTS)
	@for gds in $(LAYOUTS); do $(PYTHON_EXE) layout/picture.py $$gds || exit 1; done

sim: netlists
	signoff sim $(CONFIG) channel --corner tt

signoff: netlists
	signoff run $(CONFIG) | tee build/signoff.log

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# a configuration passes only with exit 0 and a last line of SIGNOFF PASS or OPEN
check: netlists layout test-flow test-model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rm -f build/verdicts.txt
	@for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		signoff run $$config 2>&1 | tee $$log; \
		status=$${PIPESTATUS[0]}; \
		echo "$$config $$status $$(tail -n 1 $$log)" >> build/verdicts.txt; \
	done
	@$(MAKE) --no-print-directory pending
	@failed=0; \
	while read -r config status verdict; do \
		echo "$$config: $${verdict:-no verdict line} (exit $$status)"; \
		if [ "$$status" != 0 ] || ! grep -Eq '^SIGNOFF (PASS|OPEN) ' <<< "$$verdict"; then failed=1; fi; \
	done < build/verdicts.txt; \
	if [ $$failed -ne 0 ]; then echo "sign-off failed"; exit 1; fi

# crossings of the specification's ranges, run by hand and kept out of CI
crossings: $(CROSSING_LOGS)
	@grep -h '^[a-z]* [a-z_]*: ' $(CROSSING_LOGS) > build/crossings/figures.txt
	@cat build/crossings/figures.txt

# every run is repeated, because the netlists, benches and shared stimulus all bear on it
build/crossings/%.log: FORCE | netlists
	@mkdir -p build/crossings
	@rm -f $@
	signoff sim $(CROSSINGS_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
		--out build/crossings/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	@mv $@.part $@

# supply power of each block from its devices' currents, by hand and kept out of CI
power-split: netlists
	signoff sim probes/bodix_probes.toml power_split --corner tt --schematic

# code logic in Icarus, inside a sign-off run in its own run folder
logic: rtl/bodix_code.sv tb/bodix_code_tb.sv
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/bodix_code_tb.vvp $^
	@vvp -n $(LOGIC_DIR)/bodix_code_tb.vvp

flow:
	flow/run_flow.sh

test-flow:
	python3 flow/test_flow_figures.py

# gate-level code logic on the typical kit cells, for the channel netlist
code-netlist: build/bodix_code.spice

build/bodix_code.spice: rtl/bodix_code.sv flow/spice_netlist.py
	@mkdir -p build
	yosys -q -l build/bodix_code.yosys.log -p "read_slang rtl/bodix_code.sv; \
		read_liberty -lib $(TYPICAL_LIB); synth -top bodix_code -flatten; \
		dfflibmap -liberty $(TYPICAL_LIB); abc -liberty $(TYPICAL_LIB); \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean -purge; stat -liberty $(TYPICAL_LIB); write_json build/bodix_code.json"
	python3 flow/spice_netlist.py build/bodix_code.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice bodix_code $@

# model at tt: its parameters come from the model bench, which also runs the channel
model: netlists
	signoff sim $(CONFIG) model --corner tt

$(MODEL_PARAMETERS):
	$(MAKE) --no-print-directory model

plots: $(MODEL_PARAMETERS)
	python3 -m model.plots $(MODEL_PARAMETERS) doc

hit-rate: $(MODEL_PARAMETERS)
	python3 -m model.hitrate $(MODEL_PARAMETERS)

test-model:
	python3 -m model.test_model

FORCE:

clean:
	rm -rf build
