SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON_EXE ?= python3
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists layout extract clean test trim blocks crossings plots
all: netlists layout extract cosim build/model/tb_model_sweep.vvp seeds

include rtl/rtl.mk
include flow/flow.mk
include model/model.mk

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder: make it first.
# top_is_subckt writes the leaf cell as a .subckt with its pins in schematic order
# (lvs_netlist would too, but it turns the kit's rppd into a bare R line).
build/cells/%.spice: cells/%.sch Makefile
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the core's layout, drawn from the kit's PCells
layout: build/gds/gembar_core.gds

build/gds/gembar_core.gds: layout/gembar_core.py
	$(PYTHON_EXE) layout/gembar_core.py $@

# the netlist that the macro's benches simulate: signoff's extraction of the core with the
# schematic's npn13G2 setting, its shorted dummies dropped and the rppd bodies on their pads
extract: build/extracted/gembar_core_sim.spice

build/extracted/gembar_core_sim.spice: build/gds/gembar_core.gds build/cells/gembar_core.spice layout/extraction.py
	signoff extract signoff/gembar_core.toml gembar_core
	python3 layout/extraction.py build/extracted/gembar_core.spice $@

# the seeds of the command benches' working points: each corner's nominal power-up at 27 C
SEED_CORNERS := tt slow_cold fast_hot
.PHONY: seeds
seeds: $(SEED_CORNERS:%=build/seeds/%.txt)

build/seeds/%.txt: build/extracted/gembar_core_sim.spice $(NETLISTS) cells/gembar.spice \
  cells/gembar_logic_io.spice benches/seeds.py benches/gembar_run.py
	signoff sim benches/seeds.toml seeds --corner $* --samples 0 --out build/seeds/$*
	cp build/seeds/$*/spec/seeds/$*/seed.txt $@

# The main job: the whole circuit trims itself at the typical corner (transistors, the
# logic under d_cosim); prints the code found and VOUT after trim.
trim: netlists cosim
	signoff sim signoff/gembar.toml trim --corner tt --samples 0

# The tests: the measurement code's unit tests, the logic's Icarus benches, the typed-out
# schematics and symbols against their scripts, the xschem views netlisted and the macro's
# operating point from its symbol, and two of the kit's rules measured on the core's GDS.
test: schematics-check views-check build/gds/gembar_core.gds
	python3 -m pytest -q tests
	python3 layout/rules.py build/gds/gembar_core.gds
	$(MAKE) -s logic-test
	$(MAKE) -s build/model/tb_model_sweep.vvp

# The blocks' own benches at the three corners (design work, not sign-off).
blocks: all
	signoff sim benches/blocks.toml prereg core vps_margin buf trimdrv cosim latch_start steps --samples 0

# The datasheet's curves: drift and psrr at the three corners, curves and trim_wave at tt,
# with the core extracted, drawn into doc/*.png by doc/plots.py from build/plots alone.
plots: all
	rm -rf build/plots
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim benches/plots.toml drift psrr --corner tt,slow_cold,fast_hot --samples 0 -j 3 \
	  --out build/plots/corners
	signoff sim benches/plots.toml curves trim_wave --corner tt --samples 0 -j 2 --out build/plots/tt
	python3 doc/plots.py build/plots

# range crossings
# One run a bench and corner, CROSSING_JOBS at a time. A failed run keeps its output and
# exit status for doc/crossings.md, so the recipe never stops on it.
CROSSING_JOBS ?= 2
CROSSING_CORNERS := ss_cold_3v6 ff_hot_3v0 ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := prereg_loop core_loop core buffer_loop psrr cmp_offset cmp_swing latch_start trimdrv_preset startup trim
CROSSING_RUNS    := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),build/crossings/$(b)/$(c).out))

crossings: all
	rm -rf build/crossings
	$(MAKE) -j $(CROSSING_JOBS) $(CROSSING_RUNS)
	python3 benches/crossings.py build/crossings doc/crossings.md

build/crossings/%.out:
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(notdir $(@D)) --corner $(notdir $*) --samples 0 \
	  --out build/crossings/$* > $@ 2>&1; echo $$? > build/crossings/$*.status

clean:
	rm -rf build

# Three leaf schematics are typed out by short scripts in cells/gen/ from device tables;
# this regenerates them into build/gen/ and fails if a committed one differs.
.PHONY: schematics-check
schematics-check:
	@mkdir -p build/gen
	python3 cells/gen/gembar_preamp.py 330e-6 build/gen/gembar_preamp.sch > /dev/null
	python3 cells/gen/gembar_latch.py build/gen/gembar_latch.sch > /dev/null
	python3 cells/gen/gembar_prereg.py build/gen/gembar_prereg.sch
	cmp build/gen/gembar_preamp.sch cells/gembar_preamp.sch
	cmp build/gen/gembar_latch.sch cells/gembar_latch.sch
	cmp build/gen/gembar_prereg.sch cells/gembar_prereg.sch

# xschem views: the symbols typed out again and compared, every symbol netlisted once in one
# schematic, and tests/cases/gembar_op.sch netlisted and run in ngspice. The kit's xschemrc
# takes its model paths from PDK when it is set, so PDK is set here.
XSCHEM_VIEWS := PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

.PHONY: views-check
views-check: netlists
	@rm -rf build/views
	@mkdir -p build/views/sym build/views/op $(HOME)/.xschem
	python3 cells/gen/symbols.py build/cells build/views/sym
	diff <(cd cells && ls *.sym) <(cd build/views/sym && ls)
	for s in build/views/sym/*.sym; do cmp $$s cells/$${s##*/} || exit 1; done
	python3 tests/views_check.py leaves build/views/gembar_leaves.sch
	$(XSCHEM_VIEWS) -o build/views -N gembar_leaves.spice build/views/gembar_leaves.sch
	python3 tests/views_check.py netlist build/views/gembar_leaves.spice
	$(XSCHEM_VIEWS) -o build/views/op -N gembar_op.spice tests/cases/gembar_op.sch
	python3 tests/views_check.py op build/views/op/gembar_op.spice
