export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := ota boostn boostp bias tgate tgate_x tgate_dummy caps clkgen
CELLS := ota_core tgate tgate_x tgate_dummy caps clkgen
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cells layout latchup layout-plot test signoff stage psrr crossings vcm-sweep sine-check dummy-check characterise clean model-records plots

all: cells layout

build/xschem/ota.spice: xschem/boostn.sch xschem/boostn.sym xschem/boostp.sch xschem/boostp.sym

netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(abspath build/home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(abspath build/xschem) -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*" >&2; rm -f $@; exit 1; }

cells: $(CELLS:%=build/cells/%.spice)

build/cells/ota_core.spice: spice/ota_core.spice build/xschem/ota.spice build/xschem/bias.spice
	@mkdir -p build/cells
	cat $^ >$@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	cp $< $@

# the drawn leaves, one Magic script each (layout/CELL.tcl): the GDS is built, never committed
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
PYTHON_EXE ?= python3

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) $(abspath $@) >$*.log 2>&1 </dev/null
	@grep -q '^$*: ' build/layout/$*.log || { echo "magic drew no $* (build/layout/$*.log)" >&2; rm -f $@; exit 1; }

# the two smaller gates source the plain gate's script
build/layout/tgate_x.gds build/layout/tgate_dummy.gds: layout/tgate.tcl

# LU.b as the rule states it, on every drawn leaf (the kit's deck checks less: layout/README.md)
latchup: $(DRAWN:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/latchup.py $^

# the datasheet's pictures of the drawn leaves (committed; made here, outside CI)
layout-plot: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/plot_layout.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps cells netlists layout latchup
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

signoff: cells layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the stage at tt and its plot; STAGE_PLOT=doc/plots/stage_tt.png refreshes the committed one
STAGE_PLOT ?= build/plots/stage_tt.png

stage: deps cells layout
	signoff sim signoff/trisca.toml stage --corner tt
	@mkdir -p $(dir $(STAGE_PLOT))
	python3 scripts/plot_stage.py build/signoff/trisca.sim.stage/spec/stage/tt/stage.txt $(STAGE_PLOT)

# signoff run leaves out a bench that no row reads, so the supply rejection is printed here
PSRR_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_hv
PSRR_JOBS ?= 2

psrr: deps cells layout
	signoff sim signoff/trisca.toml psrr --corner $(PSRR_CORNERS) -j $(PSRR_JOBS) --out build/psrr

# crossing runs on the extracted core, kept out of ci
CROSSING_CORNERS := ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := ota_dc boost tgate_ron clkgen stage loop
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=$(bench).%))

CROSSING_JOBS ?= 2

crossings: deps cells layout
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSING_RUNS) | xargs -n 1 -P $(CROSSING_JOBS) sh -c '\
	  bench=$${1%%.*}; corner=$${1#*.}; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$1 \
	    >build/crossings/$$1.log 2>&1 || echo "$$bench $$corner: signoff sim exited $$?" >>build/crossings/$$1.log' run
	cd build/crossings && cat $(CROSSING_RUNS:%=%.log) >summary.txt
	! grep -q 'signoff sim exited' build/crossings/summary.txt

# the stage over the vcm source's resistance, kept out of ci
# signoff sim exits non-zero when a row is missed, which the sweep expects at the larger sources; the
# script fails instead when a run printed no figures
VCM_CORNERS := tt,ss_hot
VCM_SOURCES := 100,200,300,500,700,1000

vcm-sweep: deps cells layout
	@mkdir -p build
	signoff sim signoff/trisca.toml stage --corner $(VCM_CORNERS) --at rvcm=$(VCM_SOURCES) -j 2 \
	  --out build/vcm_sweep >build/vcm_sweep.log 2>&1 || echo "signoff sim exited $$?" >&2
	python3 scripts/vcm_sweep.py build/vcm_sweep.log build/vcm_sweep $(VCM_CORNERS) $(VCM_SOURCES) >build/vcm_sweep.md
	mv build/vcm_sweep.md doc/vcm_sweep.md

# the stage with the dummy on x from its schematic, whose junction areas are the drawn ones, kept
# out of ci: the extraction misstates them (signoff/pending)
DUMMY_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_hv

dummy-check: deps cells layout
	signoff sim signoff/trisca.toml stage --corner $(DUMMY_CORNERS) -D dummy_layout= --samples 0 -j 2 \
	  --out build/dummy_check

# a transistor sine at two corners beside the model's at the same tone, kept out of ci
SINE_CORNERS := tt ss_cold
SINE_RUNS := $(SINE_CORNERS:%=sine.%) $(SINE_CORNERS:%=model.%)

sine-check: deps cells layout
	@mkdir -p build/sine
	printf '%s\n' $(SINE_RUNS) | xargs -n 1 -P 2 sh -c '\
	  bench=$${1%%.*}; corner=$${1#*.}; config=signoff/trisca.toml; \
	  [ $$bench = sine ] && config=benches/sine.toml; \
	  signoff sim $$config $$bench --corner $$corner --out build/sine/$$1 \
	    >build/sine/$$1.log 2>&1 || echo "$$bench $$corner: signoff sim exited $$?" >>build/sine/$$1.log' run
	! grep -q 'signoff sim exited' $(SINE_RUNS:%=build/sine/%.log)
	python3 scripts/sine_check.py build/sine $(SINE_CORNERS) >doc/sine_check.md

# the model's long records and the datasheet's curves, from the folders of the last make signoff (or make test)
SPEC_RUN := build/signoff/trisca/spec

model-records: deps
	python3 scripts/model_records.py $(wildcard $(SPEC_RUN)/model/*) >doc/model_records.md

plots: deps
	python3 scripts/plot_results.py $(SPEC_RUN) doc/plots

clean:
	rm -rf build

characterise:
	python3 scripts/characterise.py --out build/characterise
