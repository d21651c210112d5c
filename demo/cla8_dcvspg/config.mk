export DESIGN_NAME = cla8_dcvspg
# ORFS finds the kit's GDS layer map under the kit's platform name, while every other platform file
# comes from PLATFORM_DIR
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(ARQUET)/build/platform/arquet

# the generated netlist goes straight to the floorplan, with no synthesis
export VERILOG_FILES = $(ARQUET)/demo/cla8_dcvspg/cla8_dcvspg.v
export SYNTH_NETLIST_FILES = $(ARQUET)/demo/cla8_dcvspg/cla8_dcvspg.v
export SDC_FILE = $(ARQUET)/demo/cla8_dcvspg/constraint.sdc

# 12 rows of 125 sites, with room for the pins and the supply stripes around them
export DIE_AREA = 0 0 69.6 70.56
export CORE_AREA = 4.8 5.04 64.8 65.52

export OR_SEED = 1
