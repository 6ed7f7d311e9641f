# Kotile build
#
#   make              build everything from source into build/
#   make test         unit tests, then the whole sign-off run
#   make views-commit refresh the committed views from build/ (never run by CI)

PYTHON_VERSION ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/installed
KLAYOUT ?= klayout

# Leaf cells drawn so far; the rest of the architecture stands in signoff/pending
CELLS := slice_tap cfgsmux2 cfgdff cfgbit rmux4 rmux8

# Arrays that kotile/tiler.py builds from tiles/NAME.toml
ARRAYS := chain16

CORNERS := typ_1p20V_25C slow_1p08V_125C

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/kotile_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CDL := build/cdl/kotile.cdl

.PHONY: all venv template layout extract characterise views views-commit block qa test clean

all: venv template layout extract characterise views block

# Create the virtual environment
# The stamp, not the interpreter, carries the install time: .venv/bin/python
# is a link, and touching it would touch the machine's own interpreter.
$(VENV_STAMP): pyproject.toml
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

venv: $(VENV_STAMP)

# Measure the kit
build/template.json: kotile/template.py $(VENV_STAMP)
	$(PYTHON) -m kotile.template --out $@

template: build/template.json

# Draw the leaf cells
build/gds/%.gds: macros/%.rb macros/kotile.rb build/template.json
	$(KLAYOUT) -b -r $<

# Butt the bit from its parts
build/gds/cfgbit.gds: build/gds/cfgsmux2.gds build/gds/cfgdff.gds

# Tile the arrays from their plans: layout, schematic, model and LEF
TILED := $(foreach kind,gds/%.gds schematic/%.spice verilog/%.v lef/%.lef,build/$(kind))
$(foreach array,$(ARRAYS),$(eval $(subst %,$(array),$(TILED)) &: tiles/$(array).toml kotile/tiler.py kotile/views/lef.py $(GDS) $(CELLS:%=cells/%.spice) build/template.json ; \
	$(PYTHON) -m kotile.tiler tiles/$(array).toml --out build))

layout: $(GDS) $(ARRAYS:%=build/gds/%.gds)

# Extract the netlists that characterisation simulates
$(EXTRACTED) &: $(GDS) $(LEF) signoff/kotile.toml $(CELLS:%=cells/%.spice)
	signoff extract signoff/kotile.toml $(CELLS)

# Extract the kit cells that the tests and the benches set beside Kotile's
KIT_CELLS := sg13g2_inv_1 sg13g2_sdfrbpq_1 sg13g2_mux4_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

$(KIT_EXTRACTED): build/extracted/%.spice: signoff/kotile.toml
	signoff extract signoff/kotile.toml $*

# Extract the arrays, with resistance, for their benches
ARRAY_EXTRACTED := $(ARRAYS:%=build/extracted/%.spice)
$(ARRAY_EXTRACTED): build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice signoff/kotile.toml
	@start=$$(date +%s); \
	signoff extract signoff/kotile.toml $* || exit 1; \
	echo "extract: $* took $$(( $$(date +%s) - start )) s"

extract: $(EXTRACTED) $(KIT_EXTRACTED) $(ARRAY_EXTRACTED)

# Write the LEF views
build/lef/%.lef: build/gds/%.gds cells/%.v kotile/views/lef.py build/template.json
	$(PYTHON) -m kotile.views.lef --gds $< --cell $* --verilog cells/$*.v --layers build/template.json --out $@

# Write the via that reaches a bus pin
VIAS := build/lef/kotile_vias.lef
$(VIAS): build/template.json kotile/views/vias.py
	$(PYTHON) -m kotile.views.vias --template $< --out $@

# Characterise every cell at every corner, one ngspice process per cell and corner
build/char/done: $(EXTRACTED) $(LEF) $(wildcard kotile/characterise/*.py kotile/characterise/templates/*)
	@start=$$(date +%s); \
	$(PYTHON) -m kotile.characterise --corner all --cells $(CELLS) --out build/char || exit 1; \
	echo "stage characterise: $$(( ($$(date +%s) - start + 30) / 60 )) min ($$(( $$(date +%s) - start )) s) on $$(nproc) cores"
	touch $@

characterise: build/char/done

# Write the Liberty and the timed Verilog models
build/lib/kotile_%.lib: build/char/done kotile/views/liberty.py
	$(PYTHON) -m kotile.views.liberty --corner $* --char build/char --out $@

$(VERILOG) &: build/lib/kotile_typ_1p20V_25C.lib $(CELLS:%=cells/%.v) kotile/views/verilog.py
	$(PYTHON) -m kotile.views.verilog --lib build/lib/kotile_typ_1p20V_25C.lib --cells $(CELLS) --out build/verilog

# Write the CDL library netlist for block LVS
$(CDL): $(CELLS:%=cells/%.spice) $(CELLS:%=cells/%.v) kotile/views/cdl.py $(VENV_STAMP)
	$(PYTHON) -m kotile.views.cdl --cells $(CELLS) --source cells --verilog cells --out $@

views: $(VIAS) $(LEF) $(LIBS) $(VERILOG) $(CDL) $(ARRAYS:%=build/lef/%.lef) $(ARRAYS:%=build/verilog/%.v)

# Refresh the committed views
views-commit: views
	cp $(VIAS) $(LEF) $(ARRAYS:%=build/lef/%.lef) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) $(ARRAYS:%=build/verilog/%.v) verilog/

# Route the block
include flow/block.mk

# Run the chain track QA deck on every built cell
qa: layout template
	$(PYTHON) -m pytest -q tests/test_chain_track.py tests/test_rail_stack.py -k built_cells

# Run the unit tests, then the whole sign-off
test: all
	@start=$$(date +%s); \
	$(PYTHON) -m pytest -q tests; status=$$?; \
	echo "stage unit tests: $$(( ($$(date +%s) - start + 30) / 60 )) min ($$(( $$(date +%s) - start )) s)"; \
	exit $$status
	@start=$$(date +%s); \
	signoff run signoff/kotile.toml; status=$$?; \
	echo "stage signoff: $$(( ($$(date +%s) - start + 30) / 60 )) min ($$(( $$(date +%s) - start )) s)"; \
	for bench in chain16 rmux4_kit; do \
		for log in build/signoff/kotile/spec/$$bench/*/post.log; do \
			[ -f "$$log" ] && sed -n "s|^$$bench bench: ngspice took|bench $$bench, $$(basename $$(dirname $$log)): ngspice took|p" "$$log"; \
		done; \
	done; \
	echo "open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'; \
	exit $$status

clean:
	rm -rf build
