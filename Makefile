# Derating thermometer build

LEAVES := ptat_npn_array ptat_mirror ptat_startup error_amp_pair error_amp gain_string trim_mux output_buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
NODESETS := $(patsubst %,build/nodeset/%.spice,typical slow_cold fast_hot trim_slow trim_fast)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem
PYTHON ?= python3

.PHONY: all netlists nodesets test typical signoff clean

all: netlists nodesets

netlists: $(NETLISTS)

nodesets: $(NODESETS)

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/symbols/*.sym xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

# operating-point guesses at each corner, from a power-up transient
build/nodeset/%.spice: scripts/gen_nodeset.py $(NETLISTS) cells/ptat_core.spice cells/derating_thermometer.spice benches/macro_fixture.spice
	@mkdir -p $(@D)
	$(PYTHON) $< $* > $@.part
	mv $@.part $@

# regenerate the typed-out schematics
xschem/gain_string.sch: scripts/gen_gain_string.py
	$(PYTHON) $< > $@

xschem/trim_mux.sch: scripts/gen_trim_mux.py
	$(PYTHON) $< > $@

xschem/ptat_npn_array.sch: scripts/gen_npn_array.py
	$(PYTHON) $< > $@

test: netlists
	$(PYTHON) -m pytest -v tests

# trim at 27 C and read VTEMP over temperature, typical corner
typical: all
	signoff sim signoff/derating_thermometer.toml trim --corner typical --samples 0

signoff: all
	signoff run signoff/derating_thermometer.toml

clean:
	rm -rf build
