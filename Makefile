# Derating thermometer build

LEAVES := ptat_npn_array ptat_mirror ptat_startup error_amp_pair error_amp gain_string trim_mux output_buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
NODESETS := $(patsubst %,build/nodeset/%.spice,typical slow_cold fast_hot trim_slow trim_fast)
DRAWN := ptat_npn_array error_amp_pair ptat_mirror gain_string
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/xschem
PYTHON ?= python3

.PHONY: all netlists nodesets layout extracted model packages test typical signoff crossings mismatch300 datasheet clean

EXTRACTED := $(DRAWN:%=build/extracted/%.spice) build/pex/ptat_npn_array.spice build/pex/gain_string.spice

all: netlists layout extracted nodesets build/nodeset/crossings.spice benches/loop_probes.spice model

netlists: $(NETLISTS)

nodesets: $(NODESETS) build/nodeset/npn_off.spice

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/symbols/*.sym xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

layout: $(DRAWN:%=build/layout/%.gds)

# draw one cell; its script writes CELL.gds into the folder where Magic runs
build/layout/%.gds: layout/%.tcl layout/mos_helpers.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { tail -n 20 $(@D)/$*.log; echo "no GDS for $*"; exit 1; }

extracted: $(EXTRACTED)

# extract a drawn cell as the sign-off does, through its own configuration
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "no extraction of $*"; exit 1; }

# npn array as simulated, without its shorted dummies and balance units
build/pex/ptat_npn_array.spice: build/extracted/ptat_npn_array.spice scripts/npn_array_netlist.py
	$(PYTHON) scripts/npn_array_netlist.py $< $@

# gain string as simulated, with head_scale on its heads and its body nets merged
build/pex/gain_string.spice: build/extracted/gain_string.spice scripts/gain_string_netlist.py scripts/gen_gain_string.py
	$(PYTHON) scripts/gain_string_netlist.py $< $@

# operating-point guesses at each corner, from a power-up transient
build/nodeset/%.spice: scripts/gen_nodeset.py $(NETLISTS) $(EXTRACTED) cells/ptat_core.spice cells/derating_thermometer.spice benches/macro_fixture.spice
	@mkdir -p $(@D)
	$(PYTHON) $< $* > $@.part
	mv $@.part $@

# zero-bias start for the npn units that carry no current, as control lines
build/nodeset/npn_off.spice: scripts/gen_npn_off.py build/pex/ptat_npn_array.spice
	@mkdir -p $(@D)
	$(PYTHON) $< build/pex/ptat_npn_array.spice > $@.part
	mv $@.part $@

# crossing guesses, chosen by op_set; a placeholder until make crossings writes them
build/nodeset/crossings.spice:
	@mkdir -p $(@D)
	echo "* crossing guesses are written by make crossings" > $@

# regenerate the typed-out schematics
xschem/gain_string.sch: scripts/gen_gain_string.py
	$(PYTHON) $< > $@

xschem/trim_mux.sch: scripts/gen_trim_mux.py
	$(PYTHON) $< > $@

xschem/ptat_npn_array.sch: scripts/gen_npn_array.py
	$(PYTHON) $< > $@

model: build/model/derating_thermometer.osdi

# compile the Verilog-A model
build/model/derating_thermometer.osdi: model/derating_thermometer.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# probe copies of the macro levels for the loop benches
benches/loop_probes.spice: scripts/gen_loop_probes.py cells/ptat_core.spice cells/derating_thermometer.spice
	$(PYTHON) $< > $@

# install the Python packages that the tests and the benches import, where an import fails
PACKAGES := pytest numpy klayout
packages:
	@for package in $(PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || { echo "installing $$package"; $(PYTHON) -m pip install -q $$package; } || exit 1; \
	done

test: all packages
	$(PYTHON) -m pytest -v tests

# trim at 27 C and read VTEMP over temperature, typical corner
typical: all packages
	signoff sim signoff/derating_thermometer.toml trim --corner typical --samples 0

# shortest bench of each block at the crossings of process, supply, temperature and passives
CROSSINGS := ss_hot_low ff_hot_low ss_cold_high ff_cold_high ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := npn_dvbe error_amp_gain buffer_gain core_loop buffer_loop trim_range supply_shift supply_current
CROSSING_NODESETS := $(CROSSINGS:%=build/nodeset/%.spice)
crossings: all $(CROSSING_NODESETS)
	$(PYTHON) scripts/join_nodesets.py crossings/derating_thermometer_crossings.toml > build/nodeset/crossings.spice
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/derating_thermometer_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  tail -n 30 build/crossings/$$corner.log; \
	done

# 300 mismatch samples of the trim at typical
mismatch300: all
	signoff sim signoff/derating_thermometer.toml trim --corner typical --samples 300 --out build/mismatch300 > build/mismatch300.log 2>&1 || true
	$(PYTHON) scripts/mismatch_summary.py build/mismatch300/spec/trim

signoff: all
	signoff run signoff/derating_thermometer.toml

# datasheet plots from the trim, wake, startup and loop benches at every corner
datasheet: all
	signoff sim signoff/derating_thermometer.toml trim --corner typical,slow_cold,fast_hot --samples 20 -j 3 \
	  --out build/datasheet/trim
	signoff sim signoff/derating_thermometer.toml wake startup core_loop buffer_loop \
	  --corner typical,slow_cold,fast_hot --samples 0 -j 3 --out build/datasheet/dynamics
	$(PYTHON) scripts/datasheet_plots.py --runs build/datasheet --out doc --samples 20 -j 3

clean:
	rm -rf build

.PHONY: layout_rules layout_png

# check LU.b and wide-line spacing on the drawn cells
layout_rules: layout
	$(PYTHON) scripts/check_layout_rules.py $(DRAWN:%=build/layout/%.gds)

# render each drawn cell to doc/CELL.png
layout_png: layout
	$(PYTHON) scripts/layout_png.py --out doc $(DRAWN:%=build/layout/%.gds)
