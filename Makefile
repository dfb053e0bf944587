# reuse-window build and test targets

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/.setup

.PHONY: all setup test sim check netlists layout plots crossings temperature-code pattern-mismatch energy-activity input-timing \
	low-power timestep-study duty-cycle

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

sim: $(SETUP) layout
	signoff sim signoff/reuse_window.toml macro --corner tt_1v80_27C

layout:
	$(PYTHON) layout/rw_column.py

# Datasheet plots, redrawn from a finished `make check` and `make energy-activity`
PLOT_SPEC ?= build/signoff/reuse_window/spec
PLOT_ACTIVITY ?= build/sweeps/energy-activity/spec

plots: $(SETUP) layout
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) layout/plot_column.py
	$(PYTHON) doc/plot_datasheet.py $(PLOT_SPEC) $(PLOT_ACTIVITY)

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
	signoff sim sweeps/low_power.toml inputs --corner ss_1v425_m20C,ff_1v575_85C --samples 0 -j 2 --out build/sweeps/input-timing-low-power

# The shortest clock high and low phases of the search and the reads (datasheet, Operating conditions)
DUTY_CYCLE := ss_1v71_m20C_high3v0,ss_1v71_m20C_high2v5,ff_1v89_85C_high2v0,ff_1v89_85C_high1v5,ff_1v89_85C_high1v0,ss_1v71_m20C_high7v0,ss_1v71_m20C_high8v0,ss_1v71_m20C_high8v5,ff_1v89_85C_high8v5,ss_1v71_m20C_high5v0,ff_1v89_85C_high5v0,ss_1v71_m20C_high9v0,ff_1v89_85C_high9v0
DUTY_CYCLE_LOW_POWER := ss_1v425_m20C_high6v0,ss_1v425_m20C_high5v0,ff_1v575_85C_high3v0,ff_1v575_85C_high2v0,ss_1v425_m20C_high18v0,ss_1v425_m20C_high19v0,ff_1v575_85C_high19v0

duty-cycle: $(SETUP) layout
	signoff sim sweeps/duty_cycle.toml readpath --corner $(DUTY_CYCLE) --samples 0 -j $(JOBS) --out build/sweeps/duty-cycle/1v8
	signoff sim sweeps/duty_cycle_low_power.toml readpath --corner $(DUTY_CYCLE_LOW_POWER) --samples 0 -j $(JOBS) --out build/sweeps/duty-cycle/low-power

# The 1.5 V mode's rows that CI does not run (sweeps/low_power.toml), at 50 MHz; the replica and
# cell rows at their own corners and samples. The whole-macro runs hold about 1 GB each.
LOW_POWER_MACRO := tt_1v50_27C,ss_1v425_m20C,ff_1v575_85C

low-power: $(SETUP) layout
	signoff sim sweeps/low_power.toml macro model --corner $(LOW_POWER_MACRO) --samples 0 -j $(JOBS) --out build/sweeps/low-power/macro
	signoff sim sweeps/low_power.toml breakdown --corner tt_1v50_27C --samples 0 --out build/sweeps/low-power/breakdown
	signoff sim sweeps/low_power.toml readpath --corner sf_1v425_m20C --samples 10 -j $(JOBS) --out build/sweeps/low-power/readpath
	signoff sim sweeps/low_power.toml replica cell -j $(JOBS) --out build/sweeps/low-power/replica-cell

# The integration study behind the benches' setting (sweeps/timestep.toml, README, Time steps)
STUDY := sweeps/timestep.toml
STUDY_SETTINGS := tr7 tr1 tr05 tr025 tr01 s50 s25 s12 s6 s3 gear rel1e4 tr05m1 tr05m1b tr025m1b
STUDY_DECKS := tr7 tr05 tr025 tr05m1b tr025m1b
comma := ,
study_corners = $(subst $(eval) ,$(comma),$(foreach corner,$(1),$(foreach setting,$(2),$(corner)_$(setting))))

timestep-study: $(SETUP) layout
	signoff sim $(STUDY) replica --corner $(call study_corners,ss_1v71_m20C ff_1v89_85C,$(STUDY_SETTINGS)) --samples 0 -j $(JOBS) --out build/sweeps/timestep/replica
	signoff sim $(STUDY) readpath --corner $(call study_corners,sf_1v71_m20C,$(STUDY_DECKS)) --samples 0 -j $(JOBS) --out build/sweeps/timestep/readpath
	signoff sim $(STUDY) macro --corner $(call study_corners,ss_1v71_m20C ff_1v89_85C,$(STUDY_DECKS)) --samples 0 -j $(JOBS) --out build/sweeps/timestep/macro
	signoff sim $(STUDY) macro --corner $(call study_corners,tt_1v80_27C ss_1v71_m20C ff_1v89_85C sf_1v71_m20C fs_1v71_m20C,p05 p035 p025) --samples 0 -j $(JOBS) --out build/sweeps/timestep/pattern
