export DESIGN_NAME = cla8_kit
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ARQUET)/demo/cla8_kit/cla8_kit.v
export SDC_FILE = $(ARQUET)/demo/cla8_kit/constraint.sdc

# Keep abc in synthesis. With -noabc, or without the default kogge-stone carry map, the routed
# adder is 11 to 12% slower.
export SYNTH_ARGS =

# The platform's top metal straps need a core of at least 53.6 um each way, so the adder fills
# only about a third of it.
# The margin leaves 4.6 um between the supply ring and the die edge. At the platform's 17.5 um,
# the Metal3 pins sit 1 um from the ring's via stacks and detailed routing takes minutes to
# clear the spacing violations there.
export DIE_AREA = 0 0 96.48 102.06
export CORE_AREA = 21.12 22.68 75.36 79.38

export OR_SEED = 1
