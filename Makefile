SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CLA8 := build/demo/cla8

timed = TIMEFORMAT="wall time of $(1): %R s"; time { $(2); }

.PHONY: all test setup rules cells extract sim study netlist platform cla8 icarus views pytest signoff pending clean

all: icarus signoff pending

test: pytest icarus signoff pending

setup:
	@$(call timed,setup,$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]')

rules: setup
	@$(call timed,rules,arquet rules check)

cells: rules
	@$(call timed,cells,arquet build --all)

extract: cells
	@$(call timed,extraction,$(SIGNOFF) extract signoff/arquet.toml)

sim: extract
	@$(call timed,characterisation,arquet sim --all)

study: extract
	@$(call timed,study,arquet study drbuf-depth)

netlist: rules
	@$(call timed,netlist,arquet demo cla8 --out build/demo/cla8.v)

platform: cells
	@$(call timed,platform,arquet demo platform)

# the flow reads the committed Liberty, so it starts once characterisation has checked it
cla8: sim platform netlist
	@$(call timed,cla8 flow,rm -rf $(CLA8) && mkdir -p $(CLA8) && $(MAKE) --no-print-directory -C $(CLA8) \
		-f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/demo/cla8/config.mk ARQUET=$(CURDIR) \
		WORK_HOME=$(CURDIR)/$(CLA8) NUM_CORES=$$(nproc) > $(CLA8)/flow.log 2>&1 \
		|| { tail -40 $(CLA8)/flow.log; exit 1; })

icarus: cla8
	@$(call timed,icarus,arquet demo icarus)

views: rules
	@$(call timed,views,arquet build --all --update && $(SIGNOFF) extract signoff/arquet.toml \
		&& arquet sim --all --update && arquet study drbuf-depth --update && arquet demo cla8)

pytest: sim
	@$(call timed,pytest,$(PYTHON) -m pytest -q)

signoff: sim study cla8
	@$(call timed,signoff,$(SIGNOFF) run signoff/arquet.toml)

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
