# Annulet flow

KIT ?= sky130
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
KITS := sky130 ihp-sg13g2
DRAWN_KITS := sky130

.PHONY: all install views check characterise size study crossings signoff test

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

check: install
	$(BIN)/annulet check --kit $(KIT)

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

test: install
	PYTHON=$(BIN)/python DRAWN_KITS="$(DRAWN_KITS)" KITS="$(KITS)" sh scripts/test.sh
