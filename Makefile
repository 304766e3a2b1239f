# Annulet flow

KIT ?= sky130
VIEWS ?= $(KIT)
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KITS := sky130 ihp-sg13g2
DRAWN_KITS := sky130

.PHONY: all install views redraw check characterise size study crossings signoff datasheet test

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

signoff:
	signoff run signoff/driver-$(KIT).toml

# Write the datasheet from the last full sign-off run of the kit and a run of its offset bench
datasheet: install
	signoff sim signoff/driver-$(KIT).toml offset --out build/signoff/offset-$(KIT)
	$(BIN)/annulet datasheet --kit $(KIT)

test: install
	PYTHON=$(BIN)/python DRAWN_KITS="$(DRAWN_KITS)" KITS="$(KITS)" sh scripts/test.sh
