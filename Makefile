# Builds every view of the Haivolt macro from source into build/.

CELLS     := flip_switch flip_end rectifier polarity vout_monitor bias
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
NETLISTS  := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic test harvest clean

all: netlists logic

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1)
	@! grep -Eq '\bnet[0-9]+\b' $@ || (echo "$@ has an unconnected pin (netN)"; exit 1)

clean:
	rm -rf build
