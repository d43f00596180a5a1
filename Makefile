CELLS := ota cmfb bias trim_dac level_shifter sampler
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(LAYOUTS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlists layout step blocks test unit model-test signoff clean

all: netlists layout step

netlists: $(NETLISTS)

layout: $(GDS)

# xschem writes the top cell as comments; make it a real subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/tmp.$* $< > build/xschem/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/tmp.$*/$*.spice > $@
	rm -rf build/xschem/tmp.$*
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# magic is run from the project root, where no stale .mag may lie
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@grep -a -E 'area =|centroid offset =' build/gds/$*.log

step: netlists layout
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

unit: model-test
	tclsh tests/thd.test
	tclsh tests/collect.test
	tclsh tests/noise_groups.test
	tclsh tests/block_benches.test
	tclsh tests/model_bench.test
	tclsh tests/model_runs.test
	tclsh tests/plots.test
	python3 -m pytest -q tests

# the model's self-checking testbench, then the planted model bugs it must catch
model-test:
	@mkdir -p build/model
	iverilog -g2012 -I model -o build/model/hamsa_tb.vvp model/hamsa.sv model/hamsa_bench.sv model/hamsa_tb.sv
	vvp -n build/model/hamsa_tb.vvp
	tclsh tests/model_mutants.test

# the open items print whatever the verdict
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: netlists layout unit signoff

clean:
	rm -rf build

# long runs outside CI; their figures go into doc/crossings.rst and doc/mismatch.rst
SWEEP_JOBS ?= 4
CROSSING_CONFIG := signoff/crossings/crossings.toml
CROSSING_VDDIO := slow_cold_high=3.6 fast_hot_low=3.0 high_vdd_low_vddio=3.0 passives_wcs=3.3 passives_bcs=3.3
CROSSINGS := $(foreach pair,$(CROSSING_VDDIO),$(firstword $(subst =, ,$(pair))))
CROSSING_BENCHES := step ota_ac loop cm_loop cm1_loop level_shifter sampler trim_dac
CROSSING_SPLIT_BENCHES := step
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log)) \
    build/crossings/model.fast_hot_high.log
bench_of = $(word 1,$(subst ., ,$1))
crossing_of = $(word 2,$(subst ., ,$1))
vddio_of = $(patsubst $1=%,%,$(filter $1=%,$(CROSSING_VDDIO)))

# CI draws samples 1 to 20 at the default seed; seed 1000 draws samples 10000001 and on
MISMATCH_SAMPLES := 50
MISMATCH_SEED := 1000

RUN_NAME = -date $(shell date -u +%Y-%m-%d) -commit $(shell git rev-parse --short HEAD) \
    -changed $(if $(shell git status --porcelain),1,0)

.PHONY: crossings crossing-runs mismatch

crossings: netlists layout
	rm -rf build/crossings
	$(MAKE) -j$(SWEEP_JOBS) crossing-runs
	@status=0; \
	tclsh scripts/collect.tcl crossings -config $(CROSSING_CONFIG) -out build/crossings $(RUN_NAME) \
	    $(CROSSING_RUNS) || status=1; \
	tclsh scripts/collect.tcl splice build/crossings/figures.rst doc/crossings.rst || status=1; \
	exit $$status

crossing-runs: $(CROSSING_RUNS)

# signoff sim also ends with status 1 on a missed row, so the status is kept and collect.tcl judges the run.
# The split-supply rows would add a step run at vddio 3.6 V to every crossing, so vddio is pinned to the
# crossing's own there. signoff refuses --at vddio on a deck that has no {vddio}, so only those benches get it.
build/crossings/%.log:
	@mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(call bench_of,$*) --corner $(call crossing_of,$*) \
	    $(if $(filter $(call bench_of,$*),$(CROSSING_SPLIT_BENCHES)),--at vddio=$(call vddio_of,$(call crossing_of,$*))) \
	    -j 1 --out build/crossings/$* > $@ 2>&1; \
	echo $$? > build/crossings/$*.status

mismatch: netlists layout
	rm -rf build/mismatch
	@mkdir -p build/mismatch
	signoff sim signoff/hamsa.toml trim --corner tt --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) \
	    -j $(SWEEP_JOBS) --out build/mismatch/signoff > build/mismatch/trim.log 2>&1; \
	echo $$? > build/mismatch/trim.status
	@status=0; \
	tclsh scripts/collect.tcl mismatch -samples $(MISMATCH_SAMPLES) -seed $(MISMATCH_SEED) -out build/mismatch \
	    $(RUN_NAME) build/mismatch/trim.log build/mismatch/signoff/spec/trim || status=1; \
	tclsh scripts/collect.tcl splice build/mismatch/figures.rst doc/mismatch.rst || status=1; \
	exit $$status

# datasheet curves, outside CI; doc/plots/figures.txt names the run
PLOT_JOBS ?= 2
PLOT_CONFIG := signoff/plots/plots.toml
PLOT_RUNS := trim_low.tt trim_high.tt thd.tt step.tt step.ss_hot step.ss_cold loop.tt loop.ss_hot noise.tt
PLOT_LOGS := $(PLOT_RUNS:%=build/plots/%.log)

.PHONY: plots plot-runs

plots: netlists layout
	rm -rf build/plots
	$(MAKE) -j$(PLOT_JOBS) plot-runs
	tclsh doc/plots/plots.tcl render build/plots -doc doc $(RUN_NAME)

plot-runs: $(PLOT_LOGS)

# the noise curve is taken at 85 C, where the noise row is judged
build/plots/%.log:
	@mkdir -p build/plots
	signoff sim $(PLOT_CONFIG) plot_$(call bench_of,$*) --corner $(call crossing_of,$*) \
	    $(if $(filter noise,$(call bench_of,$*)),--at temp=85) -j 1 --out build/plots/$* > $@.part 2>&1 \
	    || { tail -3 $@.part; exit 1; }
	mv $@.part $@

# the model's long runs, outside CI; their figures go into doc/model_runs.rst
# signoff sim also ends with status 1 on a missed row, and the model's parameters are printed either way
.PHONY: model-runs

model-runs: netlists layout
	rm -rf build/model/signoff build/model/figures.rst
	@mkdir -p build/model
	signoff sim signoff/hamsa.toml model --corner tt --out build/model/signoff > build/model/model_bench.log 2>&1; \
	    status=$$?; cat build/model/model_bench.log; test $$status -le 1
	tclsh scripts/model_runs.tcl -params build/model/signoff/spec/model/tt/command.log -out build/model $(RUN_NAME)
	tclsh scripts/collect.tcl splice build/model/figures.rst doc/model_runs.rst
