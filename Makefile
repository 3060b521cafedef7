# The machine's default kit is sky130A, so every recipe gets the IHP kit here.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

PYTHON_BASE ?= python3.11
VENV := .venv-hdl21
PYTHON := $(VENV)/bin/python
TOOLS := klayout ngspice magic netgen signoff
DESIGNS := primitives detector_quad

# The library, the README's example, and descriptions just inside each rule
CELLS := cells examples tests/cases/descriptions/built
BLOCKS := blocks

.PHONY: all setup cells blocks sizing sizing-check signoff datasheet detector-doc test check-layout clean

all: setup cells signoff

setup: $(VENV)/installed
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done

$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-deps -r requirements.txt
	$(PYTHON) -m pip install --quiet --no-deps -e .
	touch $@

# The detector quad's description is written by its sizing code, from the kit's models at every corner.
sizing: setup
	$(PYTHON) -m modcellkit.sizing.detector blocks/detector_quad.json

sizing-check: setup
	$(PYTHON) -m modcellkit.sizing.detector build/sizing/detector_quad.json
	diff blocks/detector_quad.json build/sizing/detector_quad.json

# Run as a module from the root, so that signoff's patched copies build their own code.
cells: setup
	$(PYTHON) -m modcellkit build $(CELLS) $(BLOCKS) --out build

# The blocks alone, for the faults that patch a block's generators
blocks: setup
	$(PYTHON) -m modcellkit build $(BLOCKS) --out build

signoff:
	@status=0; for design in $(DESIGNS); do signoff run signoff/$$design.toml || status=1; done; exit $$status

# The datasheet names the commit of its run, so it is written from a clean tree.
datasheet: setup
	@git diff --quiet HEAD -- . ':(exclude)doc/primitives.md' || { echo "datasheet: commit the sources first"; exit 1; }
	$(MAKE) --no-print-directory signoff
	$(PYTHON) -m modcellkit.views.datasheet --commit $$(git rev-parse --short HEAD)

# The detector quad's document names the commit of its runs, so it too is written from a clean tree.
# Each schematic sim is copied aside, because the next sim of the same bench overwrites its folder.
DETECTOR_BENCHES := response power mismatch op sparam video noise
SCHEMATIC_RUNS := build/detector_doc/schematic

detector-doc: cells
	@git diff --quiet HEAD -- . ':(exclude)doc/detector_quad.md' ':(exclude)doc/detector_quad_floorplan.svg' || { echo "detector-doc: commit the sources first"; exit 1; }
	rm -rf $(SCHEMATIC_RUNS)
	@for bench in $(DETECTOR_BENCHES); do \
		samples=; [ $$bench = mismatch ] && samples="--samples 40"; \
		echo "signoff sim signoff/detector_quad.toml $$bench --schematic $$samples"; \
		signoff sim signoff/detector_quad.toml $$bench --schematic $$samples || exit 1; \
		mkdir -p $(SCHEMATIC_RUNS) && cp -r build/signoff/detector_quad.sim.$$bench/spec $(SCHEMATIC_RUNS)/$$bench || exit 1; \
	done
	signoff run signoff/detector_quad.toml
	$(PYTHON) -m modcellkit.views.floorplan build/gds/detector_quad.gds detector_quad doc/detector_quad_floorplan.svg
	$(PYTHON) -m modcellkit.views.detector --commit $$(git rev-parse --short HEAD)

check-layout: setup
	$(PYTHON) -m modcellkit.checks.layout --gds build/gds $(CELLS) $(BLOCKS)

test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-layout

clean:
	rm -rf build
