# ward-stack: `make flow` runs every built stage on the cells it is given; `make check` runs the tests (smoke set).
CELLS ?= lists/spine.txt
SET ?= hold-signoff
JOBS ?= $(shell nproc)
VENV ?= .venv
PY := $(VENV)/bin/python
# The project's own code, also in a copy of the project that a signoff fault makes.
WS := PYTHONPATH=src $(PY) -m ward_stack
CELL_NAMES = $(shell grep -v '^\s*\#' $(CELLS))

.PHONY: install flow check netlists discover sweep lib plan clean

install: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

netlists: install
	$(WS) netlists --cells $(CELLS)

discover: netlists
	for cell in $(CELL_NAMES); do $(WS) discover $$cell --json || exit 1; done

plan: discover
	$(WS) sweep --set $(SET) --cells $(CELLS) --plan

sweep: plan
	$(WS) sweep --set $(SET) --cells $(CELLS) --jobs $(JOBS)

lib: sweep
	$(WS) lib --set $(SET) --cells $(CELLS)

flow: lib

check: install
	$(PY) -m pytest -q

clean:
	rm -rf build
