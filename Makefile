SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CLA8 := build/demo/cla8

# kit cells extracted and characterised beside the library for its library page and driver waveform
KIT_CELLS := sg13g2_and2_1 sg13g2_xor2_1 sg13g2_a21o_1 sg13g2_buf_1 sg13g2_inv_1

# parallel work of every step, ngspice sessions, drawing processes and the flows' threads
JOBS ?= $(shell nproc)

timed = TIMEFORMAT="wall time of $(1): %R s, CPU time %U s user and %S s system"; time { $(2); }

.PHONY: all test setup rules cells extract pex sim study compare netlist platform blocks cla8 antenna icarus sta power results density views pytest signoff pending clean

all: icarus results density antenna compare signoff pending

test: pytest icarus results density antenna compare signoff pending

setup:
	@$(call timed,setup,$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]')

rules: setup
	@$(call timed,rules,arquet rules check)

cells: rules
	@$(call timed,cells,arquet build --all --jobs $(JOBS))

extract: cells
	@$(call timed,extraction,$(SIGNOFF) extract signoff/arquet.toml && $(SIGNOFF) extract signoff/arquet.toml $(KIT_CELLS))

# the wiring figures of the sign-off, which the tests compare with the library page's
pex: extract
	@$(call timed,pex,$(SIGNOFF) run signoff/arquet.toml --only pex)

sim: extract
	@$(call timed,characterisation,arquet sim --all --jobs $(JOBS))

study: extract
	@$(call timed,study,arquet study drbuf-depth --jobs $(JOBS))

compare: extract
	@$(call timed,comparison,arquet compare sum --jobs $(JOBS))

netlist: rules
	@$(call timed,netlist,arquet demo cla8 --out build/demo/cla8.v \
		&& arquet demo cla8 --block cla8_dcvspg --out build/demo/cla8_dcvspg.v)

platform: cells
	@$(call timed,platform,arquet demo platform)

# each block's flow in its own run folder, all three at once on a share of the cores, half of them for
# demo/cla8, whose detailed routing takes longest, and a quarter each for the others; the flows of the
# own blocks read the committed Liberty, so they start once characterisation has checked it
flow = rm -rf build/demo/$(1) && mkdir -p build/demo/$(1) && $(MAKE) --no-print-directory -C build/demo/$(1) \
	-f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/demo/$(1)/config.mk ARQUET=$(CURDIR) \
	WORK_HOME=$(CURDIR)/build/demo/$(1) NUM_CORES=$$(( ($(JOBS) + $(2) - 1) / $(2) )) > build/demo/$(1).log 2>&1 \
	|| { tail -40 build/demo/$(1).log; exit 1; }

blocks: sim platform netlist
	@$(call timed,block flows,($(call flow,cla8,2)) & own=$$!; ($(call flow,cla8_dcvspg,4)) & compared=$$!; \
		($(call flow,cla8_kit,4)) & kit=$$!; failed=0; for job in $$own $$compared $$kit; do \
		wait $$job || failed=1; done; test $$failed -eq 0)

cla8: blocks

# the routed blocks under the antenna rules of the kit's technology LEF, all three checked before any fails
antenna: blocks
	@$(call timed,antenna check,failed=0; for block in cla8 cla8_dcvspg cla8_kit; do \
		arquet demo antenna --block $$block || failed=1; done; test $$failed -eq 0)

icarus: cla8
	@$(call timed,icarus,arquet demo icarus && arquet demo icarus --block cla8_dcvspg)

# the comparison is between the block without rival banks and the kit's block
sta: blocks
	@$(call timed,block timing,arquet demo sta --block cla8_dcvspg & own=$$!; \
		arquet demo sta --block cla8_kit & kit=$$!; \
		wait $$own; first=$$?; wait $$kit; second=$$?; test $$first -eq 0 -a $$second -eq 0)

power: blocks
	@$(call timed,block power,arquet demo power --block cla8_dcvspg && arquet demo power --block cla8_kit)

results: sta power
	@$(call timed,results,arquet demo results)

density: blocks
	@$(call timed,fill and density,arquet demo density)

views: rules
	@$(call timed,views,arquet build --all --jobs $(JOBS) --update && $(SIGNOFF) extract signoff/arquet.toml \
		&& $(SIGNOFF) extract signoff/arquet.toml $(KIT_CELLS) \
		&& arquet sim --all --jobs $(JOBS) --update && arquet study drbuf-depth --jobs $(JOBS) --update \
		&& arquet compare sum --jobs $(JOBS) --update \
		&& arquet demo cla8 \
		&& arquet demo cla8 --block cla8_dcvspg)

pytest: sim cla8 pex compare
	@$(call timed,pytest,$(PYTHON) -m pytest -q)

# a whole run empties build/signoff/arquet, so under make test it waits for pytest, which reads the pex report
signoff: sim study compare blocks results $(if $(filter test,$(MAKECMDGOALS)),pytest)
	@$(call timed,signoff,$(SIGNOFF) run signoff/arquet.toml)

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
