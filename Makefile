SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk

timed = TIMEFORMAT="wall time of $(1): %R s"; time { $(2); }

.PHONY: all test setup rules cells extract sim study views pytest signoff pending clean

all: signoff pending

test: pytest signoff pending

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

views: rules
	@$(call timed,views,arquet build --all --update && $(SIGNOFF) extract signoff/arquet.toml \
		&& arquet sim --all --update && arquet study drbuf-depth --update)

pytest: sim
	@$(call timed,pytest,$(PYTHON) -m pytest -q)

signoff: sim study
	@$(call timed,signoff,$(SIGNOFF) run signoff/arquet.toml)

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
