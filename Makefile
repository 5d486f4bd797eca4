export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
PYTHON ?= python3
SIGNOFF ?= signoff

cells := $(basename $(notdir $(wildcard circuits/*.sch)))
netlists := $(patsubst %,build/netlist/%.spice,$(cells))
configurations := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all python netlist probes cosim layout logic-bench flow typ compression budget test check corners core model p1db clean

all: python netlist probes cosim layout

netlist: $(netlists)

# xschem needs a user folder even under an empty HOME, and an in-memory undo when runs overlap
build/netlist/%.spice: circuits/%.sch $(wildcard circuits/*.sym) circuits/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile circuits/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@# a leaf that uses the lumped passives carries their models, so that it stands alone
	@if grep -qiE '^x\S+( \S+)* (ind|balun|coupler)( |$$)' $@; then sed -i '1a .include ../../circuits/passives.spice' $@; fi

# the drawn core: one Magic run draws both leaves from the kit's cells and pcells
layouts := build/gds/iq_core.gds build/gds/vga_matrix.gds

layout: $(layouts)

# Magic leaves a script that stops on an error with exit status 0, so the outputs are removed first and tested after
$(layouts) &: layout/core.tcl layout/pcells.py
	@rm -f $(layouts)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl </dev/null
	@for file in $(layouts); do test -s $$file || { echo "layout/core.tcl did not write $$file"; exit 1; }; done

core: all
	$(SIGNOFF) run signoff/core.toml

# committed picture of the drawn core
doc/core.png: doc/core_figure.py $(layouts)
	klayout -zz -r doc/core_figure.py

# the packages that the measurement code and its tests import
python: build/python.stamp

build/python.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest
	@touch $@

probes: build/probes/bipolars.control

# the benches simulate the drawn leaves extracted, whose devices carry the extraction's names
drawn := iq_core vga_matrix
extracted := $(patsubst %,build/extracted/%.spice,$(drawn))

$(extracted) &: $(layouts) $(netlists)
	$(SIGNOFF) extract signoff/phasor.toml $(drawn)

build/probes/bipolars.control: $(netlists) $(extracted) $(wildcard circuits/*.spice) phasor/netlist.py | build/python.stamp
	@mkdir -p build/probes
	$(PYTHON) -m phasor.netlist $@ circuits/passives.spice circuits/phasor.spice circuits/iqgen.spice \
		circuits/vga.spice circuits/combiner.spice $(filter-out $(patsubst %,build/netlist/%.spice,$(drawn)),$(netlists)) $(extracted)

cosim: build/cosim/function_driver.vvp build/cosim/switching_driver.vvp build/cosim/function_fine_driver.vvp

build/cosim/function_driver.vvp: rtl/beam_reg.sv tb/function_driver.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ $^

# state 0, then 8 (every I unit replaced), back to 0, then 4 (I dumped, Q signed); five bits a step,
# {state, fine}, so the steps are 0, 16, 0 and 8
build/cosim/switching_driver.vvp: rtl/beam_reg.sv tb/function_driver.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Pfunction_driver.STEPS=4 -Pfunction_driver.SEQUENCE=160\'h40200 -o $@ $^

# the 32 fine states in order, 0 to 31, five bits a step
fine_sequence := 160\'hffbbcdeb38bdab49ca307b9ac5a928398a418820

build/cosim/function_fine_driver.vvp: rtl/beam_reg.sv tb/function_driver.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Pfunction_driver.STEPS=32 -Pfunction_driver.SEQUENCE=$(fine_sequence) -o $@ $^

build/logic/beam_reg_tb.vvp: rtl/beam_reg.sv tb/beam_reg_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

logic-bench: build/logic/beam_reg_tb.vvp
	vvp -n $<

# the beam register through the stock OpenROAD flow, then timed at the slow and fast corners
flow:
	flow/run.sh

typ: all
	$(SIGNOFF) sim signoff/phasor.toml sp --corner tt
	$(PYTHON) -m phasor.report build/signoff/phasor.sim.sp/spec/sp/tt

# make typ at every corner, then the fixed-seed mismatch runs of the 16 and the 32 fine states at tt;
# a failed row is printed and the sweep goes on, so that one run shows every corner; one
# simulation at a time, because signoff sim would otherwise start one a core
corner_names := tt ss_cold ss_hot ff_hot ff_cold
mismatch_samples := 12

corners: all
	@status=0; for corner in $(corner_names); do \
		echo "corner $$corner"; \
		$(SIGNOFF) sim signoff/phasor.toml sp --corner $$corner -j 1 --out build/corners/sp_$$corner || status=1; \
		$(PYTHON) -m phasor.report build/corners/sp_$$corner/spec/sp/$$corner || status=1; \
		echo; \
	done; \
	echo "mismatch at tt, $(mismatch_samples) samples"; \
	$(SIGNOFF) sim signoff/phasor.toml mismatch --corner tt --samples $(mismatch_samples) -j 1 --out build/corners/mismatch || status=1; \
	$(PYTHON) -m phasor.report --mismatch build/corners/mismatch/spec/mismatch $(mismatch_samples) || status=1; \
	echo; \
	echo "fine-mode mismatch at tt, $(mismatch_samples) samples"; \
	$(SIGNOFF) sim signoff/phasor.toml mismatch_fine --corner tt --samples $(mismatch_samples) -j 1 --out build/corners/mismatch_fine || status=1; \
	$(PYTHON) -m phasor.report --mismatch build/corners/mismatch_fine/spec/mismatch_fine $(mismatch_samples) || status=1; \
	exit $$status

compression: all
	@for corner in tt ss_cold ss_hot ff_hot ff_cold; do \
		$(SIGNOFF) sim signoff/phasor.toml compression --corner $$corner || exit 1; \
	done

# gain, noise, compression and dynamic range of each block at every corner, as the design note's tables
corner_list := tt,ss_cold,ss_hot,ff_hot,ff_cold

# signoff sim exits 1 while a row is missed, so its status is ignored here; doc/budget.py fails on
# any run that left a figure missing or garbled
budget: all
	-$(SIGNOFF) sim signoff/phasor.toml budget noise --corner $(corner_list) -j 1 --out build/budget/chain
	-$(SIGNOFF) sim signoff/phasor.toml compression --corner $(corner_list) -j 1 --out build/budget/compression
	-$(SIGNOFF) sim signoff/phasor.toml model --corner $(corner_list) -j 1 --out build/budget/model
	$(PYTHON) doc/budget.py build/budget/chain build/budget/compression build/budget/model

test: python
	$(PYTHON) -m pytest -q tests

check: all test
	@test -n "$(configurations)" || { echo "no configuration in signoff/"; exit 1; }
	@for configuration in $(configurations); do \
		echo "signoff run $$configuration"; \
		$(SIGNOFF) run $$configuration || exit 1; \
	done
	@echo "pending items:"; cat signoff/pending

# the model bench at every corner, one simulation at a time; a failed corner is printed and the
# sweep goes on, so that one run shows every corner
model: all
	@status=0; for corner in $(corner_names); do \
		$(SIGNOFF) sim signoff/phasor.toml model --corner $$corner -j 1 --out build/model/$$corner || status=1; \
	done; exit $$status

# the model fitted at every corner, then its compression swept across 76 to 81 GHz into doc/p1db.rst;
# signoff sim exits 1 while a row is missed, so its status is ignored here and doc/p1db.py reports
# every corner whose model is missing or failed its check
p1db: all
	@mkdir -p build/p1db
	@git describe --always --dirty > build/p1db/commit
	-$(SIGNOFF) sim signoff/phasor.toml model --corner $(corner_list) -j 1 --out build/p1db/model
	$(PYTHON) doc/p1db.py build/p1db doc/p1db.rst

clean:
	rm -rf build
