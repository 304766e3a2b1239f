# Annulet flow

KIT ?= sky130
VIEWS ?= $(KIT)
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KITS := sky130 ihp-sg13g2
DRAWN_KITS := sky130

.PHONY: all install views redraw check characterise size study crossings libraries signoff datasheet test

all: install
	$(MAKE) views KIT=sky130

install: $(BIN)/annulet

$(BIN)/annulet: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

views: install
	$(BIN)/annulet views --kit $(KIT)

# Draw build/$(VIEWS) again from the recipe it was drawn from, as each planted fault's build does
redraw: install
	$(BIN)/annulet views --kit $(KIT) --again build/$(VIEWS)

check: install
	$(BIN)/annulet check --kit $(KIT) --views build/$(VIEWS)

characterise: install
	$(BIN)/annulet characterise --kit $(KIT)

size: install
	$(BIN)/annulet size --kit $(KIT) --report doc/sizing-$(KIT).md

study: install
	$(BIN)/annulet study --kit $(KIT)

crossings: install
	$(BIN)/annulet crossings --kit $(KIT) --doc doc/crossings-$(KIT).md

# Compare the kit's two ngspice libraries on the extracted driver and on one load segment
LIBRARIES_RUN ?= build/libraries/sky130
libraries:
	@if [ "$(KIT)" != sky130 ]; then \
		echo "make libraries: KIT=$(KIT) has no library comparison; only KIT=sky130 has one" >&2; exit 2; fi
	$(MAKE) views KIT=sky130
	signoff extract signoff/driver-sky130.toml driver
	sh characterisation/libraries-sky130/run-all.sh $(LIBRARIES_RUN)
	sh characterisation/libraries-sky130/run-case.sh -s $(LIBRARIES_RUN) segment-combined combined
	sh characterisation/libraries-sky130/run-case.sh -s $(LIBRARIES_RUN) segment-ngspice ngspice
	@printf '%-36s %10s %10s\n' segment r_ohm c_end_ff
	@awk '{printf "%-36s %10.1f %10.3f\n", $$1, $$3, $$5}' \
		$(LIBRARIES_RUN)/segment-combined/figures $(LIBRARIES_RUN)/segment-ngspice/figures

signoff:
	signoff run signoff/driver-$(KIT).toml

# Write the datasheet from the last full sign-off run of the kit and a run of its offset bench
datasheet: install
	signoff sim signoff/driver-$(KIT).toml offset --out build/signoff/offset-$(KIT)
	$(BIN)/annulet datasheet --kit $(KIT)

test: install
	PYTHON=$(BIN)/python DRAWN_KITS="$(DRAWN_KITS)" KITS="$(KITS)" sh scripts/test.sh
