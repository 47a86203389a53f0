ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

KIT := $(PDK_ROOT)/ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

SCHEMATICS := ctl_comparator ctl_sampler ctl_top_reset ctl_bit_driver ctl_bit_latch ctl_inv
LOGIC := ctl_timing ctl_adc5
SLICES := ctl_slice0 ctl_slice1 ctl_slice2 ctl_slice3 ctl_slice4
LAYOUTS := ctl_comparator $(SLICES) ctl_timing ctl_adc5
CONFIGURATIONS := signoff/ctl_adc5.toml

NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice) $(SLICES:%=build/netlist/%.spice) $(LOGIC:%=build/netlist/%.spice)
GDS := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all netlist layout rules signoff test test-python test-layout clean

all: signoff

netlist: $(NETLISTS)

layout: $(GDS)

# a cell's netlist holds the subcircuits of every schematic below it, so any schematic can change it
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
	mkdir -p build/netlist $(HOME)/.xschem
	# xschem finds the project's own symbols only in its working folder
	cd xschem && xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) -o ../build/netlist -N $*.spice $*.sch
	test -s $@
	! grep -q 'IS MISSING' $@

# the rows are typed out again from ctl/weights.py, so that a patched weight reaches every view
build/generated/stamp: spice/rows.py ctl/weights.py molcap/cap_array.py
	python3 spice/rows.py build/generated
	touch $@

build/netlist/ctl_slice%.spice: build/generated/stamp $(SCHEMATICS:%=build/netlist/%.spice)
	cat build/generated/ctl_slice$*.spice build/generated/ctl_row$*.spice $(SCHEMATICS:%=build/netlist/%.spice) > $@

build/gds/%.gds: build/netlist/%.spice $(wildcard ctl/*.py molcap/*.py)
	CELLS=$* klayout -zz -r ctl/build_layout.py
	test -s $@

# the converter draws its slices again from their netlists
build/gds/ctl_adc5.gds: $(SLICES:%=build/netlist/%.spice) build/netlist/ctl_timing.spice

# the timing bench takes the register from signoff's own extraction of ctl_timing once the converter is flat
build/extracted/ctl_timing.spice: build/gds/ctl_timing.gds build/netlist/ctl_timing.spice signoff/ctl_adc5.toml
	signoff extract signoff/ctl_adc5.toml ctl_timing
	test -s $@

# the converter's extraction with its parallel fingers merged, which its benches do not use (page CI budget, section Merged fingers)
build/extracted/ctl_adc5.spice: build/gds/ctl_adc5.gds $(NETLISTS) signoff/ctl_adc5.toml
	signoff extract signoff/ctl_adc5.toml ctl_adc5
	test -s $@

build/merged/ctl_adc5.spice: build/extracted/ctl_adc5.spice ctl/fingers.py ctl/netlist.py
	python3 -m ctl.fingers ctl_adc5 $< $@

# the check reads the layouts as built, so that a fault's build decides what it judges
rules:
	LAYOUTS="$(GDS)" klayout -zz -r ctl/own_rules.py

signoff: build/extracted/ctl_timing.spice
signoff: netlist layout rules
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

test: test-python test-layout

test-python:
	python3 -m pytest -q tests --ignore=tests/layout

test-layout: netlist
	klayout -zz -r tests/layout/run.py

clean:
	rm -rf build
