CELLS := ota cmfb bias trim_dac level_shifter sampler
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlists step blocks test unit signoff clean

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

# block benches at typical, by hand; signoff runs none of them
blocks: netlists
	@mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	echo 'set num_threads=1' >> build/blocks/.spiceinit
	@for bench in benches/blocks/*.sp; do \
	    SPICE_USERINIT_DIR=build/blocks ngspice -b $$bench > build/blocks/$$(basename $$bench .sp).log 2>&1 || exit 1; \
	    grep -E '^[a-z_0-9]+ *= ' build/blocks/$$(basename $$bench .sp).log | sed "s|^|$$(basename $$bench .sp): |"; \
	done

unit:
	tclsh tests/thd.test
	python3 -m pytest -q tests

# the open items print whatever the verdict
signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: netlists unit signoff

clean:
	rm -rf build
