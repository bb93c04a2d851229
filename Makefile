# ward-stack build
CELLS ?= lists/spine.txt
# Discovery and its ngspice confirmation cover the six MIS cells, whichever cells CELLS sweeps.
CONFIRM_CELLS ?= lists/mis6.txt
SET ?= hold-signoff
JOBS ?= $(shell nproc)
VENV ?= .venv
PY := $(VENV)/bin/python
# Run the project's code from src, so that a signoff fault's copy runs its own patched code.
WS := PYTHONPATH=src $(PY) -m ward_stack
CELL_NAMES = $(shell grep -v '^\s*\#' $(CELLS))
comma := ,
empty :=
space := $(empty) $(empty)
ALL_CELLS = $(subst $(space),$(comma),$(strip $(shell cat $(CELLS) $(CONFIRM_CELLS) | grep -v '^\s*\#' | awk 'NF && !seen[$$0]++')))

.PHONY: install flow check netlists discover confirm sweep lib plan clean extraction-study discovery-report

install: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

netlists: install
	$(WS) netlists --cells $(ALL_CELLS)

discover: netlists
	$(WS) discover --cells $(ALL_CELLS) --json

plan: discover
	$(WS) sweep --set $(SET) --cells $(CELLS) --plan

sweep: plan
	$(WS) sweep --set $(SET) --cells $(CELLS) --jobs $(JOBS)

lib: sweep
	$(WS) lib --set $(SET) --cells $(CELLS)

# The confirmation runs after the sweep, whose max-load decks it shares through the cache.
confirm: sweep
	$(WS) discover --cells $(CONFIRM_CELLS) --confirm --set $(SET) --jobs $(JOBS) --pending signoff/pending

flow: lib confirm

discovery-report: install
	$(WS) report discovery --cells $(CONFIRM_CELLS) --set $(SET)

check: install
	$(PY) -m pytest -q

clean:
	rm -rf build

# extraction study
# Each netlist kind (plain, "c", "rc") gets a whole flow in build/study/KIND. The deck cache is shared with the main
# build because its keys are the decks' contents, so a kind that the main build already simulated costs no run.
extraction-study: install
	for kind in plain c rc; do \
	  $(WS) --build build/study/$$kind netlists --cells $(CELLS) --parasitics $$kind || exit 1; \
	  for cell in $(CELL_NAMES); do $(WS) --build build/study/$$kind discover $$cell --json || exit 1; done; \
	  $(WS) --build build/study/$$kind sweep --set $(SET) --cells $(CELLS) --jobs $(JOBS) --cache build/cache || exit 1; \
	  $(WS) --build build/study/$$kind lib --set $(SET) --cells $(CELLS) || exit 1; \
	done
	$(WS) report extraction --set $(SET) --cells $(CELLS)
