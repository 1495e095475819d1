KIT ?= sky130
PYTHON ?= python3
VENV := .venv
CLASSQUARE := $(VENV)/bin/classquare

# cells drawn and signed off, each sized in designs/KIT/CELL.toml
CELLS := memory_cell squarer output steering phases bias
# the top cell, rendered from its own sizing file and every cell's; its layout is a later step
TOP := multiplier
NETLISTS := $(CELLS:%=build/$(KIT)/netlist/%.spice) build/$(KIT)/netlist/$(TOP).spice
LAYOUTS := $(CELLS:%=build/$(KIT)/gds/%.gds)

.PHONY: all netlists layout signoff test size study characterise report clean

all: signoff

$(CLASSQUARE): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build/$(KIT)/netlist/%.spice: $(CLASSQUARE) designs/$(KIT)/%.toml $(wildcard templates/$(KIT)/*.j2)
	$(CLASSQUARE) render --kit $(KIT) --cell $*

build/$(KIT)/netlist/$(TOP).spice: $(CLASSQUARE) $(wildcard designs/$(KIT)/*.toml) $(wildcard templates/$(KIT)/*.j2)
	$(CLASSQUARE) render --kit $(KIT) --cell $(TOP)

build/$(KIT)/gds/%.gds: $(CLASSQUARE) designs/$(KIT)/%.toml $(wildcard classquare/layout/*.py) $(wildcard templates/$(KIT)/*.j2)
	$(CLASSQUARE) draw --kit $(KIT) --cell $*

netlists: $(NETLISTS)

layout: $(LAYOUTS)

signoff: netlists layout
	signoff run signoff/multiplier_$(KIT).toml

test: $(CLASSQUARE) netlists
	$(VENV)/bin/pytest -q

size: $(CLASSQUARE)
	for cell in $(CELLS); do $(CLASSQUARE) size --kit $(KIT) --cell $$cell || exit 1; done

study: $(CLASSQUARE)
	$(CLASSQUARE) study --kit $(KIT) --cell squarer

characterise: $(CLASSQUARE)
	$(CLASSQUARE) characterise --kit $(KIT)

report: $(CLASSQUARE)
	for cell in $(CELLS); do $(CLASSQUARE) report --kit $(KIT) --cell $$cell || exit 1; done

clean:
	rm -rf build
