# The machine's default kit is sky130A, so every recipe gets the IHP kit here.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

PYTHON_BASE ?= python3.11
VENV := .venv-hdl21
PYTHON := $(VENV)/bin/python
TOOLS := klayout ngspice magic netgen signoff
DESIGNS := primitives

.PHONY: all setup params params-check netlists layouts signoff datasheet test check-layout clean

all: setup netlists layouts signoff

setup: $(VENV)/installed
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-deps -r requirements.txt
	touch $@

params: setup
	$(PYTHON) -m modcellkit.sizing.primitives cells/params

params-check: setup
	$(PYTHON) -m modcellkit.sizing.primitives build/params
	diff -r cells/params build/params

netlists: setup
	$(PYTHON) -m modcellkit.circuits.build cells/params build/netlist

# The kit's PCell library writes preprocessed modules into the temp folder under
# fixed names, so two runs at once (signoff's fault builds) collide: each run
# gets a temp folder of its own.
layouts:
	@mkdir -p build
	tmp=$$(mktemp -d build/klayout.XXXXXX) && TMPDIR=$$PWD/$$tmp klayout -zz -r modcellkit/layout/build.py \
	    -rd root=. -rd params=cells/params -rd out=build/gds; status=$$?; rm -rf $$tmp; exit $$status

signoff:
	@status=0; for design in $(DESIGNS); do signoff run signoff/$$design.toml || status=1; done; exit $$status

# The datasheet names the commit of its run, so it is written from a clean tree.
datasheet: setup
	@git diff --quiet HEAD -- . ':(exclude)doc/primitives.md' || { echo "datasheet: commit the sources first"; exit 1; }
	$(MAKE) --no-print-directory signoff
	$(PYTHON) -m modcellkit.views.datasheet --commit $$(git rev-parse --short HEAD)

check-layout: setup
	$(PYTHON) -m modcellkit.checks.layout --params cells/params --gds build/gds

test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-layout

clean:
	rm -rf build
