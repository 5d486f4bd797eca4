export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff

cells := $(basename $(notdir $(wildcard circuits/*.sch)))
netlists := $(patsubst %,build/netlist/%.spice,$(cells))

.PHONY: netlist
netlist: $(netlists)

# xschem needs a user folder even under an empty HOME, and an in-memory undo when runs overlap
build/netlist/%.spice: circuits/%.sch $(wildcard circuits/*.sym) circuits/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile circuits/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
