CELLS := ota cmfb bias trim_dac level_shifter sampler
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlists step test unit signoff clean

all: netlists step

netlists: $(NETLISTS)

# xschem writes the top cell as comments; make it a real subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/tmp.$* $< > build/xschem/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/tmp.$*/$*.spice > $@
	rm -rf build/xschem/tmp.$*
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

step: netlists
	signoff sim signoff/hamsa.toml step --corner tt

unit:
	tclsh tests/thd.test
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit signoff
	@cat signoff/pending

clean:
	rm -rf build
