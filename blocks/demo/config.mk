# ORFS configuration of the demo block, run from build/block (make block).
OSMIRA := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = osm_demo
export DESIGN_NICKNAME = osm_demo
export PLATFORM = ihp-sg13g2

# the netlist is written, not synthesised: our instances stay as written
export SYNTH_NETLIST_FILES = $(OSMIRA)/blocks/demo/osm_demo.v
export VERILOG_FILES = $(OSMIRA)/blocks/demo/osm_demo.v
export SDC_FILE = $(OSMIRA)/blocks/demo/osm_demo.sdc

# osmira views; the library LEF holds the double-height site ahead of the macros
export ADDITIONAL_LEFS = $(OSMIRA)/lef/osmira.lef
export ADDITIONAL_GDS = $(OSMIRA)/build/gds/osm_pufsw_2.gds $(OSMIRA)/build/gds/osm_arb_2.gds $(OSMIRA)/build/gds/osm_puf8.gds
export ADDITIONAL_TYP_LIBS = $(OSMIRA)/lib/osmira_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OSMIRA)/lib/osmira_slow_1p08V_125C.lib
export CORNERS = typ slow
export ADDITIONAL_SITES = osm_dh

# the platform's power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# The slice is placed before the grid and joined to it after. The macro
# placer only finds it fixed, but still refuses it inside the platform's
# halo of 40 um.
export MACRO_PLACE_HALO = 0 0
export MACRO_PLACEMENT_TCL = $(OSMIRA)/blocks/demo/macro.tcl
export POST_PDN_TCL = $(OSMIRA)/blocks/demo/rails.tcl

export POST_FLOORPLAN_TCL = $(OSMIRA)/blocks/demo/keep.tcl
export POST_DETAIL_PLACE_TCL = $(OSMIRA)/blocks/demo/place.tcl

# fill cells only: the kit's decap cells break M1.b beside other cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

