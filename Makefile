ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

KIT := $(PDK_ROOT)/ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

SCHEMATICS := ctl_comparator
LAYOUTS := ctl_comparator
CONFIGURATIONS := signoff/ctl_adc5.toml

NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
GDS := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all netlist layout signoff test test-python test-layout clean

all: signoff

netlist: $(NETLISTS)

layout: $(GDS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $<
	test -s $@

build/gds/%.gds: build/netlist/%.spice $(wildcard ctl/*.py molcap/*.py)
	CELLS=$* klayout -zz -r ctl/build_layout.py
	test -s $@

signoff: netlist layout
	for configuration in $(CONFIGURATIONS); do signoff run $$configuration || exit 1; done

test: test-python test-layout

test-python:
	python3 -m pytest -q tests --ignore=tests/layout

test-layout: netlist
	klayout -zz -r tests/layout/run.py

clean:
	rm -rf build
