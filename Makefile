# reuse-window build and test targets

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/.setup

.PHONY: all setup test sim check netlists layout crossings temperature-code pattern-mismatch energy-activity input-timing \
	low-power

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

layout:
	$(PYTHON) layout/rw_column.py

check: test netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Runs outside CI, recorded in the README. Each leaves its table in its folder under build/sweeps.
SWEEPS := sweeps/crossings.toml
CROSSINGS := ff_1v71_85C,ff_1v89_m20C,ss_1v71_85C,sf_1v89_85C,fs_1v89_85C
JOBS ?= $(shell nproc)

crossings: $(SETUP) layout
	signoff sim $(SWEEPS) column delay readpath macro --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/sweeps/crossings

temperature-code: $(SETUP) layout
	signoff sim $(SWEEPS) macro --corner ff_1v89_m20C_code85,ss_1v71_m20C_code85 --samples 0 -j 2 --out build/sweeps/temperature-code

pattern-mismatch: $(SETUP) layout
	signoff sim $(SWEEPS) macro --corner ff_1v89_85C,sf_1v71_m20C --samples 3 -j 8 --out build/sweeps/pattern-mismatch

energy-activity: $(SETUP) layout
	signoff sim $(SWEEPS) activity --corner tt_1v80_27C --samples 0 --out build/sweeps/energy-activity

input-timing: $(SETUP)
	signoff sim $(SWEEPS) inputs --corner ss_1v71_m20C,ff_1v89_85C --samples 0 -j 2 --out build/sweeps/input-timing

# The 1.5 V mode's rows that CI does not run (sweeps/low_power.toml), at 50 MHz; the replica and
# cell rows at their own corners and samples. The whole-macro runs hold about 1 GB each.
LOW_POWER_MACRO := tt_1v50_27C,ss_1v425_m20C,ff_1v575_85C

low-power: $(SETUP) layout
	signoff sim sweeps/low_power.toml macro model --corner $(LOW_POWER_MACRO) --samples 0 -j $(JOBS) --out build/sweeps/low-power/macro
	signoff sim sweeps/low_power.toml breakdown --corner tt_1v50_27C --samples 0 --out build/sweeps/low-power/breakdown
	signoff sim sweeps/low_power.toml readpath --corner sf_1v425_m20C --samples 10 -j $(JOBS) --out build/sweeps/low-power/readpath
	signoff sim sweeps/low_power.toml replica cell -j $(JOBS) --out build/sweeps/low-power/replica-cell
