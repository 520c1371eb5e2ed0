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
SEEDS ?= 20
CONFIG := signoff/surround_row.toml
ARRAY_CONFIG := signoff/diffusor_array.toml
GDS := build/gds/diffusor_array.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_PACKAGES := numpy scipy matplotlib pytest klayout
export HOME := $(or $(HOME),$(shell mktemp -d))

.PHONY: deps bench fit model datasheet check test signoff netlists leakage pending gds layout extract rules corners mismatch dark

# Python packages and required tools, as CI installs and checks them
deps:
	@for tool in ngspice signoff klayout; do command -v $$tool >/dev/null || { echo "required tool $$tool is missing"; exit 1; }; done
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT must point at the kits"; exit 1; }
	python3 -m pip install -q --disable-pip-version-check --no-cache-dir $(PYTHON_PACKAGES)

bench: deps
	python3 scripts/bench.py --range "$(RANGE)" --input "$(INPUT)" --node "$(NODE)" --corner "$(CORNER)" --view "$(VIEW)"

fit: deps
	python3 scripts/fit_run.py "$(RUN)"

# the row model alone, from the last block run at CORNER
model: deps
	python3 scripts/model_run.py --range "$(RANGE)" --input "$(INPUT)" --noise "$(NOISE)" --corner "$(CORNER)" --node "$(NODE)" --seed "$(SEED)" --mismatch "$(MISMATCH)"

netlists:
	python3 scripts/make_netlists.py

leakage: deps
	python3 scripts/leakage.py

# drawn array, then the kit's own LVS on it
layout: gds
	python3 scripts/kit_lvs.py $(GDS)

gds:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r scripts/draw_array.py

# Magic's netlist, one device per finger, as sign-off simulates it
extract: $(GDS)
	signoff extract $(ARRAY_CONFIG) diffusor_array

$(GDS):
	$(MAKE) layout

rules: $(GDS)
	python3 scripts/kit_rules.py $(GDS) --top diffusor_array

corners: deps
	python3 scripts/corners.py

mismatch: deps
	python3 scripts/mismatch.py --seeds "$(SEEDS)"

dark: deps
	python3 scripts/dark_pixel.py

test: deps
	python3 -m pytest -v tests

signoff:
	signoff run $(CONFIG)
	signoff run $(ARRAY_CONFIG)

pending:
	@cat signoff/pending

check:
	bash .ci/run

datasheet: deps
	python3 scripts/datasheet.py $(if $(MODEL_PARAMETERS),--model-parameters "$(MODEL_PARAMETERS)")
