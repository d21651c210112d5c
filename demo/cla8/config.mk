export DESIGN_NAME = cla8
# ORFS finds the kit's GDS layer map under the kit's platform name, while every other platform file
# comes from PLATFORM_DIR
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(ARQUET)/build/platform/arquet

# the generated netlist goes straight to the floorplan, with no synthesis
export VERILOG_FILES = $(ARQUET)/demo/cla8/cla8.v
export SYNTH_NETLIST_FILES = $(ARQUET)/demo/cla8/cla8.v
export SDC_FILE = $(ARQUET)/demo/cla8/constraint.sdc

# 14 rows of 155 sites, with room for the pins and the supply stripes around them, so that the
# rival sum banks leave the rows about as full as in demo/cla8_dcvspg
export DIE_AREA = 0 0 84 80.64
export CORE_AREA = 4.8 5.04 79.2 75.6

export OR_SEED = 1
