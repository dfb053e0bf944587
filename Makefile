# reuse-window build and test targets

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/.setup

.PHONY: all setup test sim check netlists

all: check

$(SETUP):
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest
	mkdir -p build && touch $@

setup: $(SETUP)

# The generated netlists are committed; this rebuilds them and fails if they have drifted.
netlists:
	$(PYTHON) spice/generate.py
	git diff --exit-code -- spice/

test: $(SETUP)
	$(PYTHON) -m pytest -q

sim: $(SETUP)
	signoff sim signoff/reuse_window.toml macro --corner tt_1v80_27C

check: test netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status
