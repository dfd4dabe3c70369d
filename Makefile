CELLS := otr_einvn_4 otr_mux2_2

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF := signoff
TCLSH := tclsh

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
TEMPLATE := layout/template.tcl layout/fold.tcl layout/build.tcl

.PHONY: all layout check test signoff clean
.DELETE_ON_ERROR:

all: layout

layout: $(GDS)

# Each cell is drawn in its own run folder, so parallel jobs never share one.
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.fold cells/$$*/$$*.tcl cells/$$*/$$*.spice $(TEMPLATE)
	@mkdir -p build/run/layout/$* build/gds build/lef
	cd build/run/layout/$* && OTR_CELL=$* $(MAGIC) $(CURDIR)/layout/build.tcl \
		</dev/null >layout.log 2>&1 || { tail -20 layout.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

test:
	$(TCLSH) tests/run.tcl

# The verdict is the last line. OPEN (every failure on signoff/pending) and
# PASS exit 0; FAIL and ERROR exit non-zero and stop here.
signoff: all
	$(SIGNOFF) run signoff/otr.toml

check: test signoff

clean:
	rm -rf build
