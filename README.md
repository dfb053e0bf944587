# reuse-window

reuse-window is a 16-word by 16-bit dual-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8 only)
for the sample buffer of a low-IF radio receiver. It does one write and one read in every cycle at
100 MHz from 1.71 to 1.89 V and -20 to 85 C. The array uses the 10T non-precharge cell: a 6T core
with an inverter and a transmission gate onto a single-ended read bitline that is never precharged.
A read therefore spends bitline charge only when its datum differs from the one read before, and a
weak keeper in each receiver holds the bitline between reads. Oversampled radio samples rarely
change between neighbouring reads, which is where the energy is saved.

The latch strobe comes from a replica column through a current-starved delay with a 3-bit trim code,
found by a search on the replica itself. The heavy replica bitline is six cells, each with its own
receiver and keeper and 1.2 times a drawn data column's load, so it moves as a data column does and
averages its own mismatch. ARR, which starts the delay, comes from a lighter early bitline of two
cells, and five starved inverters of the delay line's own devices hold the heavy line's output back
from the replica latch by two to three delay steps. That hold, which scales with the step at every
corner, sets both the first passing code and the data columns' allowance against mismatch. While
the input latches are open the early bitline is driven to the heavy one's level, so the two start
every read in step whatever the power-up state. The strobe pulse ends from STB's own level, so it is
full swing at every corner.

The trim engine `rtl/rw_trim.sv` runs the search in the user's logic and holds the code, and the
real-number model `rtl/rw_macro_model.sv` takes its timing and energy from short block runs at each
corner. The datasheet, for whoever places the macro, is `doc/datasheet.md`.

## Block diagram

```
 CLK RE RA[3:0] WE WA[3:0]               WD[15:0]              TRIM[2:0]
  |   |    |     |    |                     |                      |
 +v---v----v-----v----v----------------+    |     +----------------v---+
 | rw_ctrl   input latches, RWLEN,     |    |     | rw_delay           |
 |           WWLEN, replica toggle,    |<---+-----| 1, 2 and 4 starved |<--- ARR ---+
 |           strobe pulse, RPASS       |    |     | stage pairs        |            |
 +--+---------------+----------+-------+    |     +--------------------+            |
    |RAP,RWLEN      |WAP,WWLEN |STB         |                                       |
 +--v-------+  +----v-----+    |      +-----v----+ x16                              |
 | rw_rdec  |  | rw_wdec  |    |      | rw_wdrv  | data latch and two drivers       |
 | 16 rows  |  | 16 rows  |    |      +----+-----+                                  |
 | + dummy  |  +----+-----+    |           |WBL,WBLB                                |
 +-+-----+--+       |WWL       |           |                                        |
   |RWL  |RWLR      |          |           |                 RDR, RQ to rw_ctrl     |
   |RWLB |RWLBR     |          |           |                          ^             |
 +-v-----|----------v----------v-----------v---+     +----------------+------------++
 | rw_column x16  16 rw_cell10t on one RBL,    |     | rw_replica  heavy bitline    |
 | rw_rx (receiver and weak keeper),           |     | (RDR, RQ) and an early       |
 | rw_latch (captures only a changed datum)    |     | bitline loaded as a data     |
 | -> Q[i]                                     |     | column (ARR)                 |
 +---------------------------------------------+     +------------------------------+
```

## Results

Every figure below is from the schematic of the control, decoder, replica and delay blocks with the
drawn column extracted (capacitance only), except the cell rows, which are on the cell's schematic,
and the model and logic rows. They come from the clean-clone CI run of commit f1fb0b9 recorded under
CI jobs, and the read-path mismatch figures from its `readpath` bench, ten fixed-seed samples a
corner. The datasheet, `doc/datasheet.md`, gives the figures per corner.

| row | limit | tt_1v80_27C | worst corner | bench |
|---|---|---|---|---|
| clock edge to latched output | at most 5.0 ns | 2.68 ns | 4.14 ns (ss_1v71_m20C) | macro |
| pattern bit errors, first read after an out-of-step power-up counted | 0 | 0 | 0 at all five | macro |
| capture margin after trim | at least 0.3 ns | 0.71 ns | 0.53 ns (ff_1v89_85C) | macro |
| capture margin at the untrimmed code 4 | printed | 0.71 ns | 0.62 ns (fs_1v71_m20C) | macro |
| first passing trim code | 1 to 6 | 3 | 2 (ff) to 5 (ss) | macro |
| RPASS changes in idle cycles | 0 | 0 | 0 at all five | macro |
| reads without a strobe, replica powered up out of step | 0 | 0 | 0 at all five | macro |
| read-path margin, two columns, 10 samples | at least 0.3 ns | | 0.389 ns (sf); 0.51 at ff, 0.65 at fs | readpath |
| read-path Q errors, 10 samples | 0 | | 0 at ff, sf and fs | readpath |
| read-path first passing code, 10 samples | 1 to 6 | | 2 (ff) to 5 (ss); 2 to 3 at sf, 3 to 4 at fs | readpath |
| strobe peak over VDD, 10 samples | at least 0.95 | | 0.992 (ff) | readpath |
| read-bitline access, worse polarity, extracted | at most 2.5 ns | 0.92 ns | 1.89 ns (ss_1v71_m20C) | column |
| read energy, same word over alternating, extracted | at most 20% | 17.4% | tt only | energy |
| power, random data | at most 1 mW | 0.63 mW | tt only | power |
| delay step, one trim code | 0.10 to 0.30 ns | 0.186 to 0.198 ns | 0.138 (ff) to 0.280 ns (ss) | delay |
| write margin, 50 samples, 1.71 V | at least 200 mV | | 504.5 mV (ss, 85 C) | cell |
| hold SNM, 50 samples, 1.71 V, 85 C (stretch) | at least 450 mV | | 596.1 mV (ff) | cell |
| drawn column: KLayout and Magic DRC, netgen LVS | clean | | clean | rw_column |
| model against transistors, clock to Q | at most 10% | 2.1% | 3.2% (ff_1v89_85C) | model |
| model's delay steps | 0.10 to 0.30 ns | | 0.138 (ff) and 0.280 ns (ss) | model |
| trim engine around the model, failures | 0 | 0 | no corners | logic |
| trim engine after reset, unknown outputs | 0 | 0 | no corners | logic |
| trim engine routed, setup and hold slack | at least 0 | | 0.962 and 0.135 ns | flow |
| trim engine routed, violations | 0 | | 0 | flow |

The drawn column is 4.96 um wide and 63.19 um high (313.4 um2 from the LVS run of
`signoff/rw_column.toml`). Its RBL carries 36 fF, of which 19.8 fF is wire, against the 9 fF of wire
that the schematic had estimated, so the extracted read access is about twice the schematic's. The
macro bench prints `write_gap_ns`, the time from a write wordline falling through half supply to
WBL0 leaving its rail by a tenth of the supply for the next write: 0.10 ns at ff_1v89_85C, 0.14 at
tt, 0.17 at sf, 0.20 at fs and 0.24 at ss. It is positive everywhere, so no write reaches into the
next cycle's data, but at ff it is short.

The clock-to-Q budget of the slowest read (macro bench):

| segment | tt_1v80_27C | ss_1v71_m20C |
|---|---|---|
| CLK pin to RWLEN | 0.26 ns | 0.32 ns |
| RWLEN to the selected RWL | 0.24 ns | 0.32 ns |
| RWL to the latest RD | 0.94 ns | 1.91 ns |
| latest RD to STB (margin in that read) | 1.02 ns | 1.31 ns |
| STB to Q | 0.22 ns | 0.28 ns |

The replica is slower than the slowest data column by the hold of five starved inverters, so the
trimmed margin is three to five delay steps: 0.53 ns at ff, 0.71 ns at tt and 1.22 ns at ss. The
RWL-to-RD segment is longer than before the column was drawn because the drawn column carries its
real wire. The replica's dummy row carries the same wordline wire as a data row (T3 in the design
review); before that it led the data rows by 0.14 ns at ss, and clock to Q at ss was 4.01 ns.

## Trim procedure

The trim engine `rtl/rw_trim.sv` sits between the user's RE and the macro and drives TRIM from
RPASS. From a start pulse it sets each code from 0 up in an idle cycle, makes four replica reads and
samples RPASS at the end of each, and applies the first code with four passes plus one. A first pass
at code 7, or none, is a failed search, flagged, and the macro then runs at code 7. Outside a search
the user's RE passes straight through. After power-up the replica bitlines may hold any levels, and
the first read already strobes (row `replica_out_of_step`).

The first passing code rises as the die cools: at ss and 1.71 V the search finds its first pass at
code 3 at 85 C and at code 5 at -20 C (V4 in `doc/design_review.rst`; the runs of commit 97b7ee0
under Runs outside CI).
The rule of use is:

- Search after power-up and after any change of supply.
- Watch RPASS after every read. The replica reads on every cycle with RE high, and at the corners
  it fails before a data column does, because it carries the data columns' allowance (under
  mismatch at sf a data column can miss first, V7). A 0 means that the code has become too short
  for the replica, and the search must be run again.

With a code found at 85 C and used at -20 C the macro pattern still read right at ff and ss, with
0.33 and 0.47 ns of capture margin, so a code found at 85 C served -20 C. The other way round was
not run. What it loses is the guard code: at ss the code found hot is one below the cold first
pass, and RPASS then reads 0. The engine's ports, the sequence and these rules are in the datasheet,
`doc/datasheet.md`.

## Building and testing

The test command, which CI runs on a clean clone:

    make check

It installs the Python packages (numpy, scipy, pytest), runs the Python tests, checks that the
generated netlists match `spice/generate.py`, draws the column (`make layout`), runs `signoff run` on
each configuration in `signoff/` and prints `signoff/pending`. `make sim` runs the whole macro at
typical, and `make test` only the Python tests. Each target installs what it needs on a fresh
machine. `python3 layout/plot_column.py` draws `doc/rw_column.png` from the built layout, and
`python3 doc/plot_datasheet.py SPEC ACTIVITY` draws the datasheet's other plots from the run folders
of a `signoff run` and of `make energy-activity` (it needs matplotlib, which CI does not install).

Besides ngspice the checks use Icarus Verilog (the `logic` and `model` benches), Yosys with
`read_slang` and the stock OpenROAD flow scripts in `$FLOW_HOME` (`python3 flow/run.py`, the `flow`
bench), all installed on the machine.

`signoff` is a required tool, installed on the machine and not part of this repository. Its last
line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

The command benches that run ngspice (`benches/macro.py`, `power.py`, `readpath.py` and `model.py`) write a
`.spiceinit` into their run folder that sets ngspice's `hsa` compatibility mode and its SKY130 option,
as signoff does for its own decks. Without it the expansion of the macro's 4,000 kit devices took
271 s of a run; with it, 12 s. The macro transient uses KLU: on the pattern deck at tt it took 469 s
of analysis against 795 s with the default sparse solver (one thread each, run side by side on this
machine).

Each command bench's deck also reads its own copy of the corner's FET models that keeps only the
model bins which the deck's device sizes can select (`benches/harness.py`). ngspice copies a kit
subcircuit with all 48 bins, and three commented copies of each, into every instance, which is about
0.8 MB a transistor. With the copy a macro pattern run peaked at 0.75 GB instead of 3.3 GB, and at
tt_1v80_27C the pattern, search and power decks gave raw files identical to the bit with either
header. That check was run at tt only.

The read-path, power and model benches need only the code that the search finds, so their search
ends once a code has passed four reads: ngspice halts at each read's sampling time, counts RPASS, and
stops the transient after the first passing code (`run_to_first_pass` in `benches/harness.py`). The
bench decides again from the raw file. The macro bench runs the whole search, whose idle cycles after
failed reads are what its RPASS hold row counts.

## Power-up states

Each bench presets the bistable nodes that it starts from, so that the operating point has one
solution. Every preset is a state that the macro must also leave from another start, and these are
the starts that were run:

| preset | where | other starts run |
|---|---|---|
| heavy and early replica bitlines (keeper latches) | high and high: power, activity, the read-path read deck | heavy low and early high: the macro bench's search; heavy high and early low: the macro pattern and the read-path and model searches, all in CI at every corner; both low, with the replica latch preset high, once outside CI (below) |
| replica latch RQ | low | high, in the run with both lines low |
| data column RBL, RD and output latch | RBL high, RD and Q low: macro, power, activity, column deck | RD and Q opposite to the first datum read: the read-path read deck (CI); RD already at the first datum with Q opposite, so that the latch must take it without an RD edge: the column deck, once outside CI (below) |
| cell contents | written by the pattern before each read; seeded random for power | the pattern writes every row before reading it, so no read depends on them |
| strobe-load latches of the fixture | low | none; they only load STB |

The control block, the decoders and the delay line are not preset: ngspice finds their operating
point. The strobe pulse latch in rw_ctrl (FIRED and ARMED) needs none, because DLY low forces FIRED
low and ARMED high.

The two runs outside CI were made on 2026-12-24 on a copy of commit 12de05e, before the wordline
wire change of f1fb0b9, with the preset changed in the copy: the read-path bench at tt_1v80_27C, ss_1v71_m20C and ff_1v89_85C (no mismatch)
with both replica lines low and RQ high gave no read without a strobe, codes 4, 6 and 3 as in CI, and
no Q error; the column deck at tt_1v80_27C, ss_1v71_m20C, sf_1v71_m20C and ff_1v89_85C with RD high
and Q low before a first read of 1 gave no Q error (its access figure is not one there, as that read
has no RD edge).

## Runs outside CI

These runs are make targets on `sweeps/crossings.toml`, which includes the models configuration and
adds corners; each leaves its table under `build/sweeps/`. All ran on this machine on 2026-12-24,
schematic blocks with the drawn column extracted, as in CI. The crossings and the code found hot ran
on commit 97b7ee0 and the input timing on 9a939ab, before the wordline wire change of f1fb0b9 (T3 in
the design review), and were not repeated: that change moved the replica's dummy row by 0.1 ns at ss
and leaves the input latches alone. The pattern under mismatch ran on 97b7ee0 and again on f1fb0b9,
and the activity run on f1fb0b9. Their figures are not in CI's log.

**Crossings** (`make crossings`, no mismatch samples): the column, delay, readpath and macro benches
at ff_1v71_85C, ff_1v89_m20C, ss_1v71_85C, sf_1v89_85C and fs_1v89_85C. Every row that those benches
carry was met at all five.

| bench | figure | range over the five crossings |
|---|---|---|
| macro | clock to Q | 1.67 to 3.39 ns |
| macro | capture margin after trim | 0.331 ns (ff_1v89_m20C) to 0.816 ns (ss_1v71_85C) |
| macro | first passing code | 2 to 3 |
| macro | pattern bit errors, reads without a strobe | 0 |
| column | read-bitline access, extracted | 0.63 to 1.24 ns (ss_1v71_85C) |
| column | Q errors | 0 |
| delay | delay step | 0.129 ns (ff_1v89_m20C) to 0.276 ns (ss_1v71_85C) |
| readpath | capture margin, nominal draw | 0.42 to 0.99 ns |
| readpath | first passing code, strobe peak over VDD | 2 to 3; at least 1.00 |

Nothing stopped working, so nothing was mended or listed for them. The cell rows were not run at the
crossings: the specification fixes their conditions (1.71 V; 85 C for hold), and they run there in CI.
The design has no kit resistor or capacitor, so there is no crossing of passives against transistors
to run: the only resistances and capacitances are the transistors' own and the extracted column wire.

**A code found hot, used cold** (`make temperature-code`): the macro bench at ff_1v89_m20C and
ss_1v71_m20C with its search run at 85 C (`search_temp` in the corner's parameters) and the pattern
at -20 C with the code that search found.

| corner | search at 85 C | pattern at -20 C: clock to Q | capture margin | bit errors |
|---|---|---|---|---|
| ff_1v89_m20C | first pass 2, code 3 | 1.67 ns | 0.331 ns | 0 |
| ss_1v71_m20C | first pass 3, code 4 | 3.42 ns | 0.472 ns | 0 |

At ss the code found hot (4) is one below the first pass cold (5 in CI), so the replica fails at
-20 C with that code and RPASS reads 0, while the data columns still read right: this is the
allowance that the replica carries (V4 in the design review). At ff the pattern's capture margin,
0.331 ns, is the one that the crossing run at ff_1v89_m20C gave with its own search at -20 C.

**The macro pattern under mismatch** (`make pattern-mismatch`): the macro bench at ff_1v89_85C and
sf_1v71_m20C with three fixed-seed samples each besides the nominal draw, run on commit 97b7ee0 and
again on f1fb0b9, whose replica dummy row carries a data row's wordline wire.

| draw | first pass | clock to Q | capture margin | bit errors |
|---|---|---|---|---|
| 97b7ee0, ff_1v89_85C nominal | 2 | 1.76 ns | 0.425 ns | 0 |
| 97b7ee0, ff_1v89_85C samples 1 to 3 | 2, 2, 2 | 1.85, 1.79, 1.78 ns | 0.326, 0.332, 0.362 ns | 0 |
| 97b7ee0, sf_1v71_m20C nominal | 3 | 2.93 ns | 0.652 ns | 0 |
| 97b7ee0, sf_1v71_m20C samples 1 to 3 | 4, 2, 2 | 3.23, 2.70, 2.93 ns | 0.238, 0.142, 0.074 ns | 0, 1, 0 |
| f1fb0b9, ff_1v89_85C nominal | 2 | 1.84 ns | 0.529 ns | 0 |
| f1fb0b9, ff_1v89_85C samples 1 to 3 | 2, 2, 2 | 1.91, 1.83, 1.86 ns | 0.438, 0.412, 0.468 ns | 0 |
| f1fb0b9, sf_1v71_m20C nominal | 3 | 3.03 ns | 0.902 ns | 0 |
| f1fb0b9, sf_1v71_m20C samples 1 to 3 | 3, 2, 2 | 3.11, 2.99, 2.88 ns | 0.183, 0.059, 0.194 ns | 0 |

Both runs failed at sf. Every sample there missed the 0.3 ns capture margin, and in the first run
sample 2 read one bit wrong; in the second no bit was wrong, but the margin was as short. The slowest
read of a sample took 1.47 to 1.88 ns from RWL to RD against 1.16 ns for the nominal draw. The
read-path bench, with two data columns, meets its rows on ten samples at sf, but the macro has
sixteen columns, and the slowest of sixteen is further out than the slowest of two. This is V7 of the
design review (`receiver_mismatch_sf` in `signoff/pending`), and
`doc/failures/receiver-mismatch-sf.md` records it.

**Read energy against bit activity** (`make energy-activity`, the `activity` bench at tt_1v80_27C):
its own search, then the whole macro reads rows in turn so that each read changes 0, 4, 8 or 16
bits, three reads each, followed by idle cycles and writes. All reads returned their data.

| bits changed | 0 | 4 | 8 | 16 | fixed part | per changed bit | idle cycle | write cycle |
|---|---|---|---|---|---|---|---|---|
| energy | 3.32 pJ | 3.82 pJ | 4.62 pJ | 5.74 pJ | 3.29 pJ | 154 fJ | 0.94 pJ | 2.18 pJ |

**Input setup and hold** (`make input-timing`, the `inputs` bench at ss_1v71_m20C and
ff_1v89_85C): the control block with both decoders and the 16 write drivers as load, with RE, WE,
RA0, WA0 and WD0 moving together at offsets from -1.0 to +0.7 ns of the rising edge in 50 ps steps,
in both directions. Setup was -0.25 ns at ss and -0.20 ns at ff (-0.15 ns for WD0), so an input may
still move just after the edge, and hold was 0.35 ns at ss and 0.25 ns at ff. The hold at ss is
above the 0.3 ns that the plan's rule of use gave, so the datasheet asks for 0.4 ns (T2 in the
design review).

## CI jobs

The figures are from the clean-clone CI run of commit f1fb0b9 on 2026-12-24 (`bash .ci/run` with an
empty HOME and CI set, on this 8-core machine, with no other simulation of ours running): exit 0 in
21.7 minutes of wall time and 155 CPU minutes (`time`: 152.7 user and 1.9 system), SIGNOFF PASS for
both configurations. CPU minutes and peak memory by job are those of every process whose working
folder was in the clone, read from `/proc` once a second while the run went on (149 CPU minutes in
all).

| job | runs | CPU minutes | peak memory of one run |
|---|---|---|---|
| Python tests, netlist check, column drawing, signoff's own Python | 1 | 0.9 | 0.9 GB |
| macro: whole search and the pattern | 5 corners | 53.0 | 0.75 GB |
| readpath: search to the first pass, and the read deck | 10 samples at ff, ss, sf and fs, and tt | 64.5 | 0.28 GB |
| model: search to the first pass, delay, latch, column and read runs, Icarus | 5 corners | 9.0 | 0.28 GB |
| power: own search to the first pass and 20 random cycles | tt | 6.0 | 0.75 GB |
| cell: write margin and hold SNM, 50 samples each | 300 | 5.1 | 0.03 GB |
| planted faults: toggle from RQ (readpath, tt), starved delay (model, ss), guard code dropped (logic) | 3 | 2.6 | 0.28 GB |
| column (extracted), models and rw_column configurations | 5 corners each | 5.0 | 0.27 GB |
| flow: stock OpenROAD flow on the trim engine | 1 | 1.1 | 0.65 GB |
| energy (extracted column) | tt | 0.8 | 0.22 GB |
| delay | 5 corners | 0.5 | 0.61 GB |
| logic: Icarus bench and reset test | 1 | under 0.1 | |
| rw_column: DRC, LVS, extraction and the planted layout fault | 1 | 0.1 | 0.41 GB |

The earlier clean-clone CI runs of commits 9a939ab (149 CPU minutes, 21.4 minutes of wall time) and
39e3e26 passed as well. The run of 39e3e26 shared the machine with other simulations of ours, so its
221 CPU minutes and 40 minutes of wall time measure the load, not CI. The CI of f1fb0b9 is 5 CPU
minutes above the 150 that CI is meant to stay within.

On a machine with 2 cores the 155 CPU minutes take about 78 minutes, inside the two-hour limit, and
at most two whole-macro runs of 0.75 GB run at once.

The search of the read-path, model and power benches now ends at the first passing code. At
tt_1v80_27C it stopped after 23 of the search's 48 cycles, and the read-path bench gave the same worst
figures as before (0.313 ns at sf, codes 2 to 5, strobe peak 0.997).

## Repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `generate.py` types out rw_rdec, rw_wdec, rw_column, rw_replica and the top rw_macro, which say so in their first line |
| `layout/` | `rw_column.py`, the klayout.db script that draws the column into `build/gds/`, and `plot_column.py`, which renders `doc/rw_column.png` |
| `benches/` | ngspice decks, the command benches (macro, power, readpath, model, and outside CI activity and inputs) with their shared stimulus, and the `logic` bench's runner |
| `meas/` | raw-file reader, edge and margin measurements, the pattern, the trim search and the SNM calculation |
| `tests/` | tests of `meas/` and the benches' measurements, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the models one and the drawn column's), the locked limits and the pending list |
| `rtl/` | the trim engine `rw_trim.sv` and the real-number model `rw_macro_model.sv` |
| `tb/` | the logic bench around the model, the model's read bench and the engine's reset test, for Icarus |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the trim engine, and `run.py`, which runs it and reads the slack and violations |
| `sweeps/` | the configuration of the runs outside CI |
| `doc/` | the datasheet with its plots and their script, the design review and the failure notes |
