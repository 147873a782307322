# OpenROAD-flow-scripts design configuration of the colbus block (ihp-sg13g2 platform).
# `make block` in the project's root runs the flow with it; RW_BUILD is the project's build
# folder and RW_ROW_CELLS the catalogue's row cells, whose GDS, LEF and Liberty come from it.
RW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
RW_BUILD ?= $(RW_ROOT)/build
ifeq ($(origin RW_ROW_CELLS),undefined)
  RW_ROW_CELLS := $(shell cd $(RW_ROOT) && python3 -m ratioweight.catalogue --row)
endif

export DESIGN_NAME = colbus
export DESIGN_NICKNAME = colbus
export PLATFORM = ihp-sg13g2

# The netlist that `make block` elaborated with Yosys (block/elaborate.tcl); the flow's own
# synthesis would stop at the column bus, whose two three-state drivers its check refuses.
export SYNTH_NETLIST_FILES := $(RW_BUILD)/block/colbus_elab.v
export SDC_FILE = $(RW_ROOT)/block/colbus.sdc

# The row cells' views, as `make cells lef lib` left them in the build folder.
export ADDITIONAL_LEFS := $(foreach c,$(RW_ROW_CELLS),$(RW_BUILD)/lef/$(c).lef)
export ADDITIONAL_GDS := $(foreach c,$(RW_ROW_CELLS),$(RW_BUILD)/gds/$(c).gds)
# The flow times at typ alone (the platform's LIB_FILES); make block's OpenSTA adds slow.
export ADDITIONAL_TYP_LIBS = $(RW_BUILD)/lib/ratioweight_typ.lib

# Die and core: the core origin lies on the site grid (18.72 = 39 x 0.48) and the row grid
# (18.90 = 5 x 3.78, hence on the 0.42 tracks too); the core is 94 sites by 11 rows, and the
# margin holds the power ring of block/pdn.tcl and the pins.
export DIE_AREA = 0 0 82.56 79.38
export CORE_AREA = 18.72 18.90 63.84 60.48
export MAKE_TRACKS = $(RW_ROOT)/block/make_tracks.tcl
export PDN_TCL = $(RW_ROOT)/block/pdn.tcl
export PRE_FLOORPLAN_TCL = $(RW_ROOT)/block/keep.tcl
export PLACE_DENSITY = 0.65

# Fill cells only: the kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0

# Repeatable runs: the detailed router's seed.
export OR_SEED = 1
