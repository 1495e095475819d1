KIT ?= sky130
PYTHON ?= python3
VENV := .venv
CLASSQUARE := $(VENV)/bin/classquare
SIZING := designs/$(KIT)/memory_cell.toml
SQUARER := designs/$(KIT)/squarer.toml

.PHONY: all netlists layout signoff test size study characterise report clean

all: signoff

$(CLASSQUARE): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build/$(KIT)/netlist/memory_cell.spice: $(CLASSQUARE) $(SIZING) $(wildcard templates/$(KIT)/*.j2)
	$(CLASSQUARE) render --kit $(KIT)

build/$(KIT)/gds/memory_cell.gds: $(CLASSQUARE) $(SIZING) $(wildcard classquare/layout/*.py)
	$(CLASSQUARE) draw --kit $(KIT)

build/$(KIT)/netlist/squarer.spice: $(CLASSQUARE) $(SQUARER) $(wildcard templates/$(KIT)/*.j2)
	$(CLASSQUARE) render --kit $(KIT) --cell squarer

build/$(KIT)/gds/squarer.gds: $(CLASSQUARE) $(SQUARER) $(wildcard classquare/layout/*.py)
	$(CLASSQUARE) draw --kit $(KIT) --cell squarer

netlists: build/$(KIT)/netlist/memory_cell.spice build/$(KIT)/netlist/squarer.spice

layout: build/$(KIT)/gds/memory_cell.gds build/$(KIT)/gds/squarer.gds

signoff: netlists layout
	signoff run signoff/multiplier_$(KIT).toml

test: $(CLASSQUARE) netlists
	$(VENV)/bin/pytest -q

size: $(CLASSQUARE)
	$(CLASSQUARE) size --kit $(KIT)
	$(CLASSQUARE) size --kit $(KIT) --cell squarer

study: $(CLASSQUARE)
	$(CLASSQUARE) study --kit $(KIT) --cell squarer

characterise: $(CLASSQUARE)
	$(CLASSQUARE) characterise --kit $(KIT)

report: $(CLASSQUARE)
	$(CLASSQUARE) report --kit $(KIT)
	$(CLASSQUARE) report --kit $(KIT) --cell squarer

clean:
	rm -rf build
