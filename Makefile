# JiaSurroundRow

RANGE ?= narrow
INPUT ?= impulse
NODE ?= 1
CORNER ?= tt
VIEW ?= schematic
RUN ?=
NOISE ?= 0
MISMATCH ?= 0
SEED ?= 1
MODE ?= surround
SEEDS ?= 20
CONFIG := signoff/surround_row.toml
ARRAY_CONFIG := signoff/diffusor_array.toml
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_PACKAGES := numpy scipy matplotlib pytest klayout
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export HOME := $(or $(HOME),$(shell mktemp -d))

# Put the venv first on PATH, so that signoff's posts and benches find its python3
VENV_BIN := $(CURDIR)/$(VENV)/bin
SYSTEM_PATH := $(subst $(VENV_BIN):,,$(PATH))
export PATH := $(VENV_BIN):$(SYSTEM_PATH)

.PHONY: deps tools venv bench fit model datasheet check test signoff netlists leakage pending gds layout extract rules corners mismatch dark

# Required tools and the Python packages, as CI checks and installs them
deps: tools venv

tools:
	@for tool in ngspice signoff klayout; do command -v $$tool >/dev/null || { echo "required tool $$tool is missing"; exit 1; }; done
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT must point at the kits"; exit 1; }

venv: $(VENV)/installed
	@$(PYTHON) -c "" 2>/dev/null || { echo "$(VENV) is broken: remove it and run make again"; exit 1; }

# Build the venv with the python3 that comes before it on PATH. The packages go
# only into the venv, because a distribution Python refuses pip installs (PEP 668).
$(VENV)/installed:
	PATH="$(SYSTEM_PATH)" python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir $(PYTHON_PACKAGES)
	echo $(PYTHON_PACKAGES) > $@

bench: deps
	$(PYTHON) scripts/bench.py --range "$(RANGE)" --input "$(INPUT)" --node "$(NODE)" --corner "$(CORNER)" --view "$(VIEW)"

fit: deps
	$(PYTHON) scripts/fit_run.py "$(RUN)"

# the row model alone, from the last block run at CORNER
model: deps
	$(PYTHON) scripts/model_run.py --range "$(RANGE)" --input "$(INPUT)" --noise "$(NOISE)" --corner "$(CORNER)" --node "$(NODE)" --seed "$(SEED)" --mismatch "$(MISMATCH)" --mode "$(MODE)"

netlists: venv
	$(PYTHON) scripts/make_netlists.py

leakage: deps
	$(PYTHON) scripts/leakage.py

# Drawn cells: each script in layout/ draws one cell into build/gds/CELL.gds, which the
# kit's KLayout LVS checks against circuits/CELL.cdl and layout/kit_rules.py measures.
DRAWN := diffusor_array input_mirror output_mirror
DRAW_SCRIPTS := layout/draw_array.py layout/draw_input_mirror.py layout/draw_output_mirror.py
GDS_FILES := $(DRAWN:%=build/gds/%.gds)

layout: gds venv
	@for cell in $(DRAWN); do $(PYTHON) layout/kit_lvs.py build/gds/$$cell.gds circuits/$$cell.cdl $$cell || exit 1; done

gds:
	@for script in $(DRAW_SCRIPTS); do KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r $$script || exit 1; done
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/draw_pixel_png.py

$(GDS_FILES):
	$(MAKE) gds

rules: $(GDS_FILES) venv
	$(PYTHON) layout/kit_rules.py build/gds/diffusor_array.gds --top diffusor_array
	$(PYTHON) layout/kit_rules.py build/gds/input_mirror.gds --top input_mirror
	$(PYTHON) layout/kit_rules.py build/gds/output_mirror.gds --top output_mirror --pmos-only

# Magic's netlist of each drawn cell, one device per finger, merged into one
# device per schematic device in build/merged, as the row's sign-off simulates it
# (each signoff extract empties build/extracted first, so each cell is merged at once)
extract: $(GDS_FILES) venv
	signoff extract $(ARRAY_CONFIG) diffusor_array
	$(PYTHON) layout/merge_extracted.py diffusor_array
	signoff extract signoff/input_mirror.toml input_mirror
	$(PYTHON) layout/merge_extracted.py input_mirror
	signoff extract signoff/output_mirror.toml output_mirror
	$(PYTHON) layout/merge_extracted.py output_mirror

corners: deps
	$(PYTHON) scripts/corners.py

mismatch: deps
	$(PYTHON) scripts/mismatch.py --seeds "$(SEEDS)"

dark: deps
	$(PYTHON) scripts/dark_pixel.py

test: deps
	$(PYTHON) -m pytest -v tests

signoff: deps
	signoff run $(CONFIG)
	signoff run $(ARRAY_CONFIG)
	signoff run signoff/input_mirror.toml
	signoff run signoff/output_mirror.toml

pending:
	@cat signoff/pending

check:
	bash .ci/run

datasheet: deps
	$(PYTHON) scripts/datasheet.py $(if $(MODEL_PARAMETERS),--model-parameters "$(MODEL_PARAMETERS)")
