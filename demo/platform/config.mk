# the arquet platform for ORFS, assembled under build/platform/arquet by the project's Makefile
export PROCESS = ihp-sg13g2

# technology, cells and views
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/arq_site.lef
export ADDITIONAL_LEFS += $(sort $(filter-out $(PLATFORM_DIR)/lef/arq_site.lef $(TECH_LEF),$(wildcard $(PLATFORM_DIR)/lef/*.lef)))
# the kit's Liberty only times the buffer that drives each port, so none of its cells may be placed
export LIB_FILES = $(PLATFORM_DIR)/lib/arquet_typ_1p20V_25C.lib $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# cells that the flow inserts
export TIEHI_CELL_AND_PORT = arq_tiehi_1 Y
export TIELO_CELL_AND_PORT = arq_tielo_1 Y
export MIN_BUF_CELL_AND_PORTS = arq_buf_1 A X
export FILL_CELLS = arq_fill_8 arq_fill_4 arq_fill_2 arq_fill_1
export DONT_USE_CELLS = sg13g2_*

# every dual-rail net is fixed, so the resizer may only buffer single-rail nets
export REMOVE_ABC_BUFFERS = 0
export SKIP_REPAIR_TIE_FANOUT = 1

# floorplan, tracks, taps and supplies
export PLACE_SITE = arq_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/dont_touch.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PLACE_DENSITY ?= 0.60

# routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# The library has no CORE ANTENNACELL, so repair_antennas finds no diode and changes nothing, yet after
# detailed routing ORFS would run detailed_route again, up to four times, while check_antennas counts a
# violation. Skip that repair; check_antennas still writes drt_antennas.log, and arquet demo antenna
# checks the routed block.
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# views of the result
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
