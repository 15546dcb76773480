# ============================================================================
#  Makefile   build, test and sign off cutmargin-sizer
# ============================================================================

PYTHON    ?= python3
VENV      ?= .venv
TOOL       = $(VENV)/bin/python
PDK       ?= sky130A
CUTMARGIN  = $(VENV)/bin/cutmargin
JOBS      ?= $(shell nproc)
MAGIC_RC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM_RC  = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: all install views netlist layout schematics benches pattern16 faults calibrate sizes confirm confirm-full benchmark characterise-all crossings yield yield-is signoff characterise datasheet datasheet-check test clean check-env

all: signoff

# ----------------------------------------------------------------------------
#  Environment
# ----------------------------------------------------------------------------

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "no $(PDK) under PDK_ROOT"; exit 1; }

# ----------------------------------------------------------------------------
#  Package
# ----------------------------------------------------------------------------

# The package goes into a virtual environment of the clone as an editable
# install, so that its cutmargin always runs this clone's source. The
# environment sees the packages of the interpreter it is made from, and pip
# fetches from the package registry only what those lack.
install: $(VENV)/installed.stamp

$(VENV)/installed.stamp: pyproject.toml
	test -x $(TOOL) || $(PYTHON) -m venv --system-site-packages $(VENV)
	$(TOOL) -m pip install --quiet --disable-pip-version-check --editable ".[test]"
	@touch $@

# signoff runs the benches with the python3 first on PATH, which must be the
# environment's.
export PATH := $(abspath $(VENV))/bin:$(PATH)

# ----------------------------------------------------------------------------
#  Views
# ----------------------------------------------------------------------------

ARRAYS          = cm10t_array16 cm10t_array16x4
ARRAY_NETLISTS  = $(ARRAYS:%=build/netlist/%.spice)
ARRAY_LAYOUTS   = $(ARRAYS:%=build/gds/%.gds) $(ARRAYS:%=build/lef/%.lef)
ARRAY_GENERATED = $(ARRAYS:%=build/xschem/arrays/%.sch) $(ARRAYS:%=build/xschem/arrays/%.sym)

BENCHES         = cm10t_halfsel cm10t_wdelay cm10t_drift cm10t_array16x4_pattern cm10t_array16_pattern
BENCH_DECKS     = $(BENCHES:%=build/benches/%.spice)
PERIPHERY       = cm_line_driver cm_write_driver cm_precharge
BENCH_GENERATED = $(BENCHES:%=build/xschem/generated/tb/%.sch) \
                  $(foreach cell,$(PERIPHERY),build/xschem/generated/periphery/$(cell).sch \
                                              build/xschem/generated/periphery/$(cell).sym) \
                  build/xschem/generated/cm10t_nodes.sch build/xschem/generated/cm10t_nodes.sym

# Every DC bench of each cell has its own testbench, drawn with the cell's
# node-pin symbol and its lines taken from cells/CELL.toml.
CELL_BENCHES        = $(foreach cell,cm10t cm6t,$(foreach bench,hsnm rsnm ncurve wtrip drv retention iread leak,$(cell)_$(bench)))
CELL_BENCH_DECKS    = $(CELL_BENCHES:%=build/benches/%.spice)
BENCH_GENERATED    += $(CELL_BENCHES:%=build/xschem/generated/tb/%.sch) \
                      build/xschem/generated/cm6t_nodes.sch build/xschem/generated/cm6t_nodes.sym

views: netlist layout schematics benches

netlist: build/netlist/cm10t.spice build/netlist/cm6t.spice $(ARRAY_NETLISTS)

layout: build/gds/cm10t.gds build/lef/cm10t.lef $(ARRAY_LAYOUTS)

# The committed array schematics and testbenches must equal these (signoff's
# rebuilt check).
schematics: $(ARRAY_GENERATED) $(BENCH_GENERATED)

benches: $(BENCH_DECKS) $(CELL_BENCH_DECKS)

.SECONDARY: build/xschem/cm10t.sizes.tcl build/xschem/cm6t.sizes.tcl

build/xschem/%.sizes.tcl: sizing/%.toml tools/sizes_tcl.py | install
	$(TOOL) tools/sizes_tcl.py $< $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym build/xschem/%.sizes.tcl | check-env
	@mkdir -p $(@D) build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; source build/xschem/$*.sizes.tcl' \
	    -o build/xschem -N $*.spice xschem/$*.sch
	@# xschem writes "?" for a size it cannot evaluate and still exits 0, so fail on it here.
	@if grep -n '?' build/xschem/$*.spice; then echo "unresolved size in $* netlist"; exit 1; fi
	@# Drop the sch_path header, which holds the absolute path of the checkout.
	sed '/^\*\* sch_path:/d' build/xschem/$*.spice > $@

build/gds/cm10t.gds build/lef/cm10t.lef &: layout/cm10t.tcl sizing/cm10t.toml | check-env
	@mkdir -p build/gds build/lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cm10t.tcl

$(ARRAY_GENERATED) &: tools/array_netlist.py xschem/cm10t.sym | install
	$(TOOL) tools/array_netlist.py build/xschem/arrays xschem/cm10t.sym

# The arrays take the cm10t subcircuit from xschem/, so that folder joins the
# symbol path after the kit's rcfile has set it.
$(ARRAY_NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/cm10t.sch xschem/cm10t.sym \
                                        build/xschem/cm10t.sizes.tcl | check-env
	@mkdir -p $(@D) build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; source build/xschem/cm10t.sizes.tcl; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' \
	    -o build/xschem -N $*.spice xschem/$*.sch
	@if grep -n '?' build/xschem/$*.spice; then echo "unresolved size in $* netlist"; exit 1; fi
	@# xschem writes an instance whose symbol it cannot find as a comment and still exits 0.
	@if grep -n 'IS MISSING' build/xschem/$*.spice; then echo "missing symbol in $* netlist"; exit 1; fi
	sed '/^\*\* s[cy][hm]_path:/d' build/xschem/$*.spice > $@

$(BENCH_GENERATED) &: tools/testbenches.py src/cutmargin/stimulus.py src/cutmargin/pattern.py \
                      xschem/cm10t.sch xschem/cm10t.sym $(ARRAYS:%=xschem/%.sym) \
                      $(ARRAYS:%=benches/patterns/%.pattern) | install
	$(TOOL) tools/testbenches.py build/xschem/generated

$(BENCH_GENERATED): src/cutmargin/bench.py cells/cm10t.toml cells/cm6t.toml xschem/cm6t.sch xschem/cm6t.sym

# Testbenches are netlisted for simulation, with the kit's device formats and
# the top level left open.
$(BENCH_DECKS): build/benches/%.spice: xschem/tb/%.sch xschem/cm10t.sch xschem/cm10t.sym \
                                      xschem/cm10t_nodes.sch xschem/cm10t_nodes.sym \
                                      $(ARRAYS:%=xschem/%.sch) $(ARRAYS:%=xschem/%.sym) \
                                      $(foreach cell,$(PERIPHERY),xschem/periphery/$(cell).sch) \
                                      build/xschem/cm10t.sizes.tcl | check-env
	@mkdir -p $(@D) build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; source build/xschem/cm10t.sizes.tcl; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' \
	    -o build/xschem -N $*.spice xschem/tb/$*.sch
	@if grep -n '?' build/xschem/$*.spice; then echo "unresolved size in $* testbench"; exit 1; fi
	@if grep -n 'IS MISSING' build/xschem/$*.spice; then echo "missing symbol in $* testbench"; exit 1; fi
	sed '/^\*\* s[cy][hm]_path:/d' build/xschem/$*.spice > $@

$(CELL_BENCH_DECKS): build/benches/%.spice: xschem/tb/%.sch xschem/cm10t_nodes.sch xschem/cm10t_nodes.sym \
                                           xschem/cm6t_nodes.sch xschem/cm6t_nodes.sym \
                                           build/xschem/cm10t.sizes.tcl build/xschem/cm6t.sizes.tcl | check-env
	@mkdir -p $(@D) build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; source build/xschem/cm10t.sizes.tcl; source build/xschem/cm6t.sizes.tcl; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' \
	    -o build/xschem -N $*.spice xschem/tb/$*.sch
	@if grep -n '?' build/xschem/$*.spice; then echo "unresolved size in $* testbench"; exit 1; fi
	@if grep -n 'IS MISSING' build/xschem/$*.spice; then echo "missing symbol in $* testbench"; exit 1; fi
	sed '/^\*\* s[cy][hm]_path:/d' build/xschem/$*.spice > $@

# Magic ends a script that fails in Tcl with status 0, so the outputs are
# removed first and must exist afterwards.
$(ARRAY_LAYOUTS) &: layout/cm10t_array.tcl build/gds/cm10t.gds | check-env
	@mkdir -p build/gds build/lef
	rm -f $(ARRAY_LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cm10t_array.tcl
	@for file in $(ARRAY_LAYOUTS); do test -s $$file || { echo "cm10t_array.tcl wrote no $$file"; exit 1; }; done

# The weak pull-down patch follows the sizing file, so it is generated here
# and the committed patch must equal it (signoff's rebuilt check). It stays
# out of views, because each fault's build rebuilds views on the patched copy.
FAULT_PATCHES = build/faults/cm10t_weak_pulldown.patch build/faults/cm10t_weak_pulldown_mc.patch

faults: $(FAULT_PATCHES)

$(FAULT_PATCHES) &: tools/fault_patches.py sizing/cm10t.toml | install
	$(TOOL) tools/fault_patches.py build/faults

# ----------------------------------------------------------------------------
#  Sizing tool
# ----------------------------------------------------------------------------

CALIBRATION_INPUTS = src/cutmargin/calibrate.py src/cutmargin/model.py src/cutmargin/kit.py \
                     benches/calibrate.spice benches/vt_mismatch.spice signoff/cm10t.limits.toml

calibrate: build/calib/calibrated.stamp

build/calib/calibrated.stamp: $(CALIBRATION_INPUTS) | install check-env
	$(CUTMARGIN) calibrate
	$(CUTMARGIN) calibrate-mismatch
	@touch $@

# The sizer writes into build/, and the committed sizes of both cells must
# equal its output. The fit differs in its last bits from one CPU to another,
# so a predicted margin may differ by one unit of its last printed digit.
sizes: build/calib/calibrated.stamp
	@mkdir -p build/sizing
	$(CUTMARGIN) size cm6t --out build/sizing/cm6t.toml
	$(CUTMARGIN) size cm10t --out build/sizing/cm10t.toml
	$(CUTMARGIN) compare sizing/cm6t.toml build/sizing/cm6t.toml
	$(CUTMARGIN) compare sizing/cm10t.toml build/sizing/cm10t.toml
	$(TOOL) tools/fault_patches.py check build/calib

# CI runs the short form: the nominal figures at three corners, and the
# figures under mismatch on 40 samples at tt and at the corners of each
# target in specs/CELL.toml, each in the band of that count.
confirm: build/calib/calibrated.stamp netlist benches
	$(CUTMARGIN) confirm cm6t --corners tt,ss_hot,ff_hot --samples 40 --pending signoff/pending
	$(CUTMARGIN) confirm cm10t --corners tt,ss_hot,ff_hot --samples 40 --pending signoff/pending

# Wall times of 200 mismatch samples of RSNM at sf_hot run one process a
# sample, batched in sessions and in banks, on the same cores; a measurement,
# never a test.
benchmark: install netlist benches
	$(TOOL) tools/benchmark.py

confirm-full: build/calib/calibrated.stamp netlist benches
	$(CUTMARGIN) confirm cm6t --samples 200 --pending signoff/pending
	$(CUTMARGIN) confirm cm10t --samples 200 --pending signoff/pending

# ----------------------------------------------------------------------------
#  Sign-off and tests
# ----------------------------------------------------------------------------

# nproc counts the cores that taskset leaves to make, so signoff uses no more.
signoff: install views faults
	signoff run -j $(JOBS) signoff/cm10t.toml

# The full array's pattern run takes about half an hour a corner, so it runs
# outside CI; doc/reports/pattern16.rst records it. signoff sim empties its
# output folder first, so it writes beside the sign-off run, never into it.
pattern16: install views
	signoff sim signoff/cm10t.toml pattern16 --out build/signoff/sim/pattern16

# Every bench of both cells at every corner with 40 mismatch samples, into
# build/characterise; it runs outside CI.
characterise-all: build/calib/calibrated.stamp views
	$(CUTMARGIN) characterise cm10t
	$(CUTMARGIN) characterise cm6t

# The shortest bench of each block at the crossing corners, outside CI, and
# doc/reports/crossings.rst from those runs.
crossings: install views
	$(TOOL) tools/crossings.py run
	$(TOOL) tools/crossings.py report $$(git rev-parse --short HEAD)

# Mismatch yields at the worst corner of each row, the skewed corners
# included, and their histograms; outside CI, recorded in doc/reports/yield.rst.
yield: install views
	$(CUTMARGIN) yield rsnm_worst --corner sf_hot --samples 1000
	$(CUTMARGIN) yield wti_worst --corner sf_cold --samples 1000
	$(CUTMARGIN) yield drv_ss_hot --corner ss_hot --samples 200
	$(TOOL) tools/yield_plots.py

# Importance sampling of RSNM and WTI at their worst corners on drawn gate
# shifts, each checked once against plain Monte Carlo of the same shifts at
# a limit near its tenth percentile; outside CI, recorded in
# doc/reports/yield.rst. The search of WTI at its own limit finds no failure
# point within its reach, so that last call stops make with its message.
RSNM_CHECK_MV = 355
WTI_CHECK_UA  = 18.5

yield-is: install views
	$(CUTMARGIN) yield rsnm_worst --corner sf_hot --method shift --samples 1000
	$(CUTMARGIN) yield rsnm_worst --corner sf_hot --method is --samples 800 --limit $(RSNM_CHECK_MV)
	$(TOOL) tools/yield_check.py rsnm_worst sf_hot $(RSNM_CHECK_MV)
	$(CUTMARGIN) yield wti_worst --corner sf_cold --method shift --samples 1000
	$(CUTMARGIN) yield wti_worst --corner sf_cold --method is --samples 1000 --limit $(WTI_CHECK_UA)
	$(TOOL) tools/yield_check.py wti_worst sf_cold $(WTI_CHECK_UA)
	$(CUTMARGIN) yield rsnm_worst --corner sf_hot --method is --samples 1500
	$(CUTMARGIN) yield wti_worst --corner sf_cold --method is --samples 1500

# The write-trip sweep, the read current and the hold leakage have no row of
# their own, so signoff run skips them; these runs print their figures and the
# N-curve's at every corner, after extraction. The datasheet reads the read
# current and the leakage from here.
characterise: install views
	signoff sim signoff/cm10t.toml wtrip --out build/signoff/sim/wtrip
	signoff sim signoff/cm10t.toml ncurve --out build/signoff/sim/ncurve
	signoff sim signoff/cm10t.toml iread --out build/signoff/sim/iread
	signoff sim signoff/cm10t.toml leak --out build/signoff/sim/leak

# The datasheet is written from the sign-off run and the confirm tables, and
# the check regenerates it into build/datasheet and fails where the committed
# one differs beyond the commit and date of a run, or beyond one unit of the
# last digit of a figure that the fitted model predicts.
datasheet: install
	$(CUTMARGIN) datasheet

datasheet-check: install
	$(CUTMARGIN) datasheet --check

# The signal and input tests run the commands on the built views.
test: install views
	$(TOOL) -m pytest -q tests

clean:
	rm -rf build
