# JiaSurroundRow

RANGE ?= narrow
INPUT ?= impulse
NODE ?= 1
CORNER ?= tt
RUN ?=
CONFIG := signoff/surround_row.toml

.PHONY: bench fit check test signoff netlists leakage pending

bench:
	python3 scripts/bench.py --range "$(RANGE)" --input "$(INPUT)" --node "$(NODE)" --corner "$(CORNER)"

fit:
	python3 scripts/fit_run.py "$(RUN)"

netlists:
	python3 scripts/make_netlists.py

leakage:
	python3 scripts/leakage.py

test:
	python3 -m pytest -v tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

check:
	bash .ci/run
