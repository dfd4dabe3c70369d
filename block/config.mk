# ORFS design configuration of the bus-select block, read from $(FLOW_HOME)
# with the work folders under build/block (see the Makefile's block target).
export DESIGN_NAME = bus_select
export DESIGN_NICKNAME = bus_select
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(OTR_ROOT)/build/block/bus_select.v
export SDC_FILE = $(OTR_ROOT)/block/constraint.sdc
export POST_SYNTH_TCL = $(OTR_ROOT)/block/post_synth.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(OTR_ROOT)/block/place.tcl

# The site file comes before the cells that name its site. LEF and GDS are
# the ones just built, so a stale committed LEF cannot route against a new
# layout.
export ADDITIONAL_LEFS = $(OTR_ROOT)/build/lef/otr_sites.lef \
	$(filter-out %/otr_sites.lef,$(wildcard $(OTR_ROOT)/build/lef/otr_*.lef))
export ADDITIONAL_SITES = otr_DoubleSite
export ADDITIONAL_GDS = $(wildcard $(OTR_ROOT)/build/gds/otr_*.gds)
export ADDITIONAL_TYP_LIBS = $(OTR_ROOT)/lib/otr_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OTR_ROOT)/lib/otr_slow_1p08V_125C.lib

# The TopMetal1 straps need a core of about 54 um or more.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.30

# Decap cells can break M1.b in the kit's deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export GPL_TIMING_DRIVEN = 0
