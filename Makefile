CELLS := otr_einvn_4 otr_mux2_2 otr_ebufn_8
KITCELLS := sg13g2_einvn_4 sg13g2_mux2_2 sg13g2_ebufn_8
CORNERS := typ_1p20V_25C slow_1p08V_125C

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF := signoff
TCLSH := tclsh

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/otr_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
TEMPLATE := layout/template.tcl layout/fold.tcl layout/build.tcl
ENGINE := engine/otrfold.tcl engine/pkgIndex.tcl engine/bin/otrfold
FOLDS := $(CELLS:%=build/fold/%.fold)
GRIDCHECK := $(CELLS:%=build/gridcheck/%.txt)
CHAR := char/otrchar.tcl char/views.tcl char/liberty.tcl char/cells.tcl char/char.tcl
KITNETLISTS := $(KITCELLS:%=build/extracted/%.spice)
KITLIBS := $(CORNERS:%=build/kitref/kitref_%.lib)
KITCHAR := char/otrchar.tcl char/views.tcl char/liberty.tcl char/kitref.tcl char/char.tcl
COMPARE := char/compare.tcl char/views.tcl char/otrchar.tcl char/cells.tcl char/kitref.tcl
SUPPLY := char/supply.tcl char/supply_cells.tcl
TRISTATES := otr_einvn_4 otr_ebufn_8
BENCHES := $(CELLS:otr_%=supply_%.sp) $(TRISTATES:otr_%=zcap_%.sp)
SPLITS := $(foreach cell,$(CELLS),$(CORNERS:%=build/supply/$(cell).%.split))
SWEEP := char/sweep.tcl char/sweep_cells.tcl char/sweep_run.tcl

VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all fold layout gridcheck lib kitref compare check-compare block check test test-engine bench-engine venv signoff datasheets datasheets-check benches benches-check supply-split supply-doc supply-check supply-sweep clean
.DELETE_ON_ERROR:

all: fold layout gridcheck lib $(VERILOG)

fold: $(FOLDS)

layout: $(GDS) build/lef/otr_sites.lef

lib: $(LIBS)

# FOLDING
.SECONDEXPANSION:
build/fold/%.fold: cells/$$*/$$*.spice cells/$$*/$$*.order layout/template.tcl layout/fold.tcl $(ENGINE)
	$(TCLSH) engine/bin/otrfold $* --out build/fold

# LAYOUT
build/gds/%.gds build/lef/%.lef: build/fold/%.fold cells/$$*/$$*.tcl cells/$$*/$$*.spice $(TEMPLATE)
	@mkdir -p build/run/layout/$* build/gds build/lef
	cd build/run/layout/$* && OTR_CELL=$* OTR_FOLD=$(CURDIR)/build/fold/$*.fold $(MAGIC) $(CURDIR)/layout/build.tcl \
		</dev/null >layout.log 2>&1 || { tail -20 layout.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

build/lef/otr_sites.lef: layout/sites.tcl layout/template.tcl
	$(TCLSH) layout/sites.tcl $@

# GRIDDED RULES
# A report is kept only when it ends on 'items 0'; any item, a deck error or a
# cut-off report fails the cell.
gridcheck: $(GRIDCHECK)

build/gridcheck/%.txt: build/gds/%.gds build/fold/%.fold rules/gridded.drc
	@mkdir -p build/gridcheck
	@rm -f $@ $@.part
	klayout -b -r rules/gridded.drc -rd gds=build/gds/$*.gds -rd fold=build/fold/$*.fold -rd report=$@.part \
		>build/gridcheck/$*.log 2>&1 || { cat build/gridcheck/$*.log; exit 1; }
	@grep '^item ' $@.part || true
	@tail -n 1 $@.part | grep -qx 'items 0' || { echo "gridcheck: $* breaks the gridded rules (build/gridcheck/$*.txt.part)"; exit 1; }
	@mv $@.part $@

# CHARACTERISATION
# Tables are made on the netlists of signoff extract, which the arcs check
# simulates again.
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	$(SIGNOFF) extract signoff/otr.toml $*
	@test -s $@

build/lib/otr_%.lib: $(NETLISTS) $(LEF) $(CHAR) signoff/otr.limits.toml
	$(TCLSH) char/char.tcl $*

$(VERILOG) &: $(LIBS) char/verilog.tcl
	$(TCLSH) char/verilog.tcl

# DATASHEETS
# Pages come from the committed Liberty and LEF and from the spec figures of
# the last signoff run, so they are made after signoff and not by make.
datasheets:
	$(TCLSH) char/datasheet.tcl build/doc/datasheets

datasheets-check: datasheets
	@diff -r -u doc/datasheets build/doc/datasheets || \
		{ echo "datasheets: build/doc/datasheets differs from doc/datasheets; commit the built pages"; exit 1; }

# KIT REFERENCES
# The kit cells of equal drive, characterised like ours on the netlists that
# signoff extract writes from the kit's layouts, for the comparison.
kitref: $(KITLIBS)

$(KITNETLISTS): build/extracted/%.spice: signoff/kitref.toml
	$(SIGNOFF) extract signoff/kitref.toml $*
	@test -s $@

build/kitref/kitref_%.lib: $(KITNETLISTS) $(KITCHAR) signoff/kitref.limits.toml
	$(TCLSH) char/char.tcl $* --kit

# COMPARISON
compare: $(KITLIBS)
	$(TCLSH) char/compare.tcl doc/compare.rst

build/doc/compare.rst: $(KITLIBS) $(COMPARE) $(CORNERS:%=lib/otr_%.lib) $(CELLS:%=lef/%.lef)
	$(TCLSH) char/compare.tcl $@

check-compare: build/doc/compare.rst
	@cmp -s doc/compare.rst $< || { diff doc/compare.rst $< | head -20; \
		echo "compare: doc/compare.rst differs from $<; run make compare and commit it"; exit 1; }

# SUPPLY CURRENT
# The supply and Z-capacitance decks are written by char/benches.tcl and
# committed, and benches-check holds them to a fresh write. The split runs
# each cell's supply deck again on netlists whose rails are split by device
# group, one ngspice run per cell and corner.
benches:
	$(TCLSH) char/benches.tcl benches

benches-check:
	@rm -rf build/benches
	$(TCLSH) char/benches.tcl build/benches
	@for deck in $(BENCHES); do cmp -s benches/$$deck build/benches/$$deck || \
		{ diff benches/$$deck build/benches/$$deck | head -10; \
		echo "benches: benches/$$deck differs from build/benches/$$deck; run make benches and commit it"; exit 1; }; done

supply-split:
	$(MAKE) -j$(shell nproc) $(SPLITS)

build/supply/%.split: $(NETLISTS) $(KITNETLISTS) $(SUPPLY) char/split.tcl
	@mkdir -p build/supply
	$(TCLSH) char/split.tcl $(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)) $@

# doc/supply.rst reads the benches of the last signoff run, so it is
# written after signoff, as the datasheets are.
supply-doc: supply-split
	$(TCLSH) char/supply_doc.tcl doc/supply.rst

supply-check: supply-split
	$(TCLSH) char/supply_doc.tcl build/doc/supply.rst
	@cmp -s doc/supply.rst build/doc/supply.rst || { diff doc/supply.rst build/doc/supply.rst | head -20; \
		echo "supply: doc/supply.rst differs from build/doc/supply.rst; run make supply-doc and commit it"; exit 1; }

# OUTPUT-STAGE SWEEP
# A study, not a gate, and not part of check: every point of
# char/sweep_cells.tcl at both corners, one ngspice run at a time per point,
# on the netlists of signoff extract. doc/supply_sweep.rst, which
# doc/supply.rst includes, compares the drawn point with signoff's spec
# values, so the sweep runs after signoff.
supply-sweep:
	$(MAKE) -j$(shell nproc) $(addprefix build/sweep/,$(addsuffix .txt,$(shell $(TCLSH) char/sweep_run.tcl --list)))
	$(TCLSH) char/sweep_doc.tcl doc/supply_sweep.rst

build/sweep/%.txt: $(NETLISTS) $(KITNETLISTS) $(SWEEP) $(SUPPLY) layout/template.tcl $(ENGINE)
	@mkdir -p build/sweep
	$(TCLSH) char/sweep_run.tcl $* $@

# BLOCK
# The bus-select block through OpenROAD-flow-scripts, run from $(FLOW_HOME)
# with its work folders under build/block/flow. The do- stage targets are
# used, because with SYNTH_NETLIST_FILES the plain ones rerun every stage.
FLOW := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/build/block/flow OTR_ROOT=$(CURDIR) NUM_CORES=$(shell nproc)

block: $(GDS) $(LEF) build/lef/otr_sites.lef $(LIBS)
	@mkdir -p build/block
	$(TCLSH) block/netlist.tcl build/block/bus_select.v
	$(FLOW) do-yosys
	$(FLOW) do-1_synth
	$(FLOW) do-floorplan
	$(FLOW) do-place
	$(FLOW) do-cts
	$(FLOW) do-route
	$(FLOW) do-finish
	$(FLOW) do-gds

# REFERENCE
# OR-Tools for the reference solver, pinned, in a venv of its own
venv: $(VENV)/.installed

$(VENV)/.installed: tests/reference/requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r $<
	touch $@

# CHECKS
test:
	$(TCLSH) tests/run.tcl

test-engine:
	$(TCLSH) tests/run.tcl --only 'engine*'

# Not a test: CPU time of the engine against the reference
bench-engine: venv
	$(TCLSH) tests/bench_engine.tcl

# OPEN and PASS exit 0, FAIL and ERROR stop here. The kit references' run
# comes second; kind models can list no missed delay as pending.
signoff: all block kitref
	$(SIGNOFF) run signoff/otr.toml
	$(SIGNOFF) run signoff/kitref.toml

check: all block kitref test check-compare benches-check signoff supply-check datasheets-check

clean:
	rm -rf build
