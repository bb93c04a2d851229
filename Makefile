# ward-stack build
# The six MIS cells of lists/mis6.txt with an inverter and a buffer, without which ABC maps nothing.
CELLS ?= lists/library.txt
# Discovery and its ngspice confirmation cover the same cells, whichever cells CELLS sweeps.
CONFIRM_CELLS ?= lists/library.txt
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
# Run a stage and print its wall time, which .ci/run gathers into its table of phases.
timed = start=$$(date +%s); $(2); code=$$?; echo "stage $(1): exit $$code, wall time $$(( $$(date +%s) - start )) s"; exit $$code

.PHONY: install flow check netlists discover confirm sweep fit lib plan clean extraction-study reff-study discovery-report nand-report reff-report fit-report accuracy-report bench yosys-cases

install: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

netlists: install
	$(call timed,netlists,$(WS) netlists --cells $(ALL_CELLS))

discover: netlists
	$(call timed,discover,$(WS) discover --cells $(ALL_CELLS) --json)

plan: discover
	$(WS) sweep --set $(SET) --cells $(CELLS) --jobs $(JOBS) --plan

sweep: plan
	$(call timed,sweep,$(WS) sweep --set $(SET) --cells $(CELLS) --jobs $(JOBS))

lib: sweep
	$(call timed,lib,$(WS) lib --set $(SET) --cells $(CELLS))

# The confirmation runs after the sweep, whose max-load decks it shares through the cache.
confirm: sweep
	$(call timed,confirm,$(WS) discover --cells $(CONFIRM_CELLS) --confirm --set $(SET) --jobs $(JOBS) --pending signoff/pending)

# A group victim that misses the unseen-point gate must stand on signoff/pending, or the fit fails.
fit: sweep
	$(call timed,fit,$(WS) fit --set $(SET) --cells $(CELLS) --pending signoff/pending)

flow: lib confirm fit

discovery-report: install
	$(WS) report discovery --cells $(CONFIRM_CELLS) --set $(SET)

nand-report: install
	$(WS) report nand --cells $(CELLS) --set $(SET)

# A set whose [skew] table names groups (hold-signoff) gives the CI sample, which goes to build/reports/reff.md, and
# reports/reff.md comes from `make reff-study`.
reff-report: install
	$(WS) report reff --cells $(CELLS) --set $(SET)

fit-report: install
	$(WS) report fit --cells $(CELLS) --set $(SET)

# Read what `signoff run signoff/ward-stack.toml` wrote into build/signoff/ward-stack, so run it after signoff.
accuracy-report: install
	$(WS) report accuracy --cells $(CELLS) --set $(SET)

check: install
	$(PY) -m pytest -q

clean:
	rm -rf build

# extraction study
# Each netlist kind (plain, "c", "rc") gets a whole flow in build/study/KIND. The deck cache is shared with the main
# build because its keys are the decks' contents, so a kind that the main build already simulated costs no run.
# The study compares SIS libraries alone, so its sweeps skip the MIS parts.
# The flow runs from a copy of src, decks and sets taken at the start, so that edits made to the tree during a long
# study never mix two versions of the code. The copy keeps the commit it was taken from and the diff against it.
# Every cell runs its stages on its own, so that a failed cell leaves the other cells' figures. Its output and exit
# status go to build/study/KIND/log, where the report reads the error it prints in place of a missing figure, and
# its old sweep and library are removed first, so that no figure outlives a failed run.
STUDY_WS := PYTHONPATH=build/study/code/src $(PY) -m ward_stack
extraction-study: install
	rm -rf build/study/code; mkdir -p build/study/code
	cp -r src decks sets build/study/code/
	git diff HEAD > build/study/code/tree.diff
	echo "$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')" \
	  > build/study/code/source-state
	for kind in plain c rc; do \
	  study=build/study/$$kind; rm -rf $$study/log; mkdir -p $$study/log; \
	  for cell in $(CELL_NAMES); do \
	    rm -f $$study/sweep/$(SET)/$$cell.json $$study/lib/tt/$$cell.lib; \
	    { $(STUDY_WS) --build $$study netlists --cells $$cell --parasitics $$kind && \
	      $(STUDY_WS) --build $$study discover $$cell --json && \
	      $(STUDY_WS) --build $$study sweep --set $(SET) --cells $$cell --jobs $(JOBS) --cache build/cache --sis-only && \
	      $(STUDY_WS) --build $$study lib --set $(SET) --cells $$cell; \
	      echo $$? > $$study/log/$$cell.exit; } 2>&1 | tee $$study/log/$$cell.log; \
	  done; \
	done
	$(WS) report extraction --set $(SET) --cells $(CELLS)

# Reff study
# The skew experiment runs on every group with set reff-study, which is hold-signoff without its [skew] groups, in a
# build folder of its own. The deck cache is shared with the main build because its keys are the decks' contents.
# Decks are packed for the number of workers, so after a current `make flow` with the same JOBS only the skew
# experiment is simulated. The report names its run and replaces reports/reff.md and reports/reff.png.
REFF_STUDY := build/study/reff
reff-study: install
	$(WS) --build $(REFF_STUDY) netlists --cells $(CELLS)
	$(WS) --build $(REFF_STUDY) discover --cells $(CELLS) --json
	$(WS) --build $(REFF_STUDY) sweep --set reff-study --cells $(CELLS) --jobs $(JOBS) --cache build/cache
	$(WS) --build $(REFF_STUDY) fit --set reff-study --cells $(CELLS) --pending signoff/pending
	$(WS) --build $(REFF_STUDY) report reff --set reff-study --cells $(CELLS)

# benchmark
# The spine sweep runs from nothing in build/bench with a cache of its own, so that every deck is simulated. Its
# cost table per part closes build/bench/bench.log.
bench: install
	rm -rf build/bench
	$(WS) --build build/bench netlists --cells lists/spine.txt
	$(WS) --build build/bench discover --cells lists/spine.txt --json
	set -o pipefail; $(WS) --build build/bench sweep --set hold-signoff --cells lists/spine.txt --jobs $(JOBS) \
	  --cache build/bench/cache 2>&1 | tee build/bench/bench.log

# Yosys test cases
# The Yosys test writes its merged library from the eight cells' discovery records and sweep results on the small set
# yosys-cases, which this target makes in a build folder of its own and copies to tests/cases/library. The deck
# cache of that folder is kept between runs, because its keys are the decks' contents.
YOSYS_CASES := build/yosys-cases
yosys-cases: install
	rm -rf $(YOSYS_CASES)/netlists $(YOSYS_CASES)/discover $(YOSYS_CASES)/sweep $(YOSYS_CASES)/lib
	$(WS) --build $(YOSYS_CASES) netlists --cells lists/library.txt
	$(WS) --build $(YOSYS_CASES) discover --cells lists/library.txt --json
	$(WS) --build $(YOSYS_CASES) sweep --set yosys-cases --cells lists/library.txt --sis-only --jobs 2
	$(WS) --build $(YOSYS_CASES) lib --set yosys-cases --cells lists/library.txt
	rm -f tests/cases/library/*.json
	mkdir -p tests/cases/library
	for cell in $$(grep -v '^\s*\#' lists/library.txt); do \
	  cp $(YOSYS_CASES)/discover/$$cell.json tests/cases/library/$$cell.discover.json && \
	  cp $(YOSYS_CASES)/sweep/yosys-cases/$$cell.json tests/cases/library/$$cell.sweep.json || exit 1; \
	done
