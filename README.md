# reuse-window

reuse-window is a 16-word by 16-bit dual-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8 only)
for the sample buffer of a low-IF radio receiver. It does one write and one read in every cycle at
100 MHz from 1.71 to 1.89 V and -20 to 85 C. The array uses the 10T non-precharge cell: a 6T core
with an inverter and a transmission gate onto a single-ended read bitline that is never precharged.
A read therefore spends bitline charge only when its datum differs from the one read before, and a
weak keeper in each receiver holds the bitline between reads. Oversampled radio samples rarely
change between neighbouring reads, which is where the energy is saved.

The latch strobe comes from a replica column through a current-starved delay with a 3-bit trim code,
found by a search on the replica itself. The heavy replica bitline is two cells, each with its own
receiver and keeper and 1.2 times a drawn data column's load, so it moves as a data column does and
averages its own mismatch. The two receivers drive RDR together, so the replica decides at their mean
threshold and not at one's. Its wordline is a data row at half scale. ARR, which starts the delay,
comes from a lighter early bitline of two cells, and five starved inverters of the delay line's own devices hold the heavy line's output back
from the replica latch by two to three delay steps. That hold, which scales with the step at every
corner, sets both the first passing code and the data columns' allowance against mismatch. While
the input latches are open the early bitline is driven to the heavy one's level, so the two start
every read in step whatever the power-up state. The strobe pulse ends from STB's own level, so it is
full swing at every corner.

The trim engine `rtl/rw_trim.sv` runs the search in the user's logic and holds the code, and the
real-number model `rtl/rw_macro_model.sv` takes its timing and energy from short block runs at each
corner. The same macro also runs in a 1.5 V low-power mode, 1.425 to 1.575 V at 50 MHz, with its own
configuration of rows (`signoff/low_power.toml`). The datasheet, for whoever places the macro, is
`doc/datasheet.md`.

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
and the model and logic rows. They come from the clean-clone CI run of commit 6073baf recorded under
CI jobs, and the mismatch figures from its `readpath` bench (sixteen data columns, ten fixed-seed
samples at sf and three at ff and fs) and `replica` bench (the search alone, ten samples at ff and
ss). Two rows of the project's own, on the whole macro's read energy, are missed and open in
`signoff/pending`, so CI ends in SIGNOFF OPEN for `signoff/reuse_window.toml`. The datasheet, `doc/datasheet.md`, gives the figures per corner.

| row | limit | tt_1v80_27C | worst corner | bench |
|---|---|---|---|---|
| clock edge to latched output | at most 5.0 ns | 2.43 ns | 3.30 ns (ss_1v71_m20C) | macro |
| pattern bit errors, first read after an out-of-step power-up counted | 0 | 0 | 0 at all five | macro |
| capture margin after trim | at least 0.3 ns | 0.78 ns | 0.43 ns (ff_1v89_85C) | macro |
| capture margin at the untrimmed code 4 | printed | 0.95 ns | 0.81 ns (ff_1v89_85C) | macro |
| first passing trim code | 1 to 6 | 2 | 1 (ff) to 2 | macro |
| RPASS changes in idle cycles | 0 | 0 | 0 at all five | macro |
| reads without a strobe, replica powered up out of step | 0 | 0 | 0 at all five | macro |
| read-path margin, slowest of 16 columns, 10 samples at sf | at least 0.3 ns | | 0.653 ns (sf) | readpath |
| read-path margin, slowest of 16 columns, 3 samples at ff and fs | at least 0.3 ns | | 0.380 ns (ff); 0.641 at fs | readpath |
| read-path Q errors, 16 columns | 0 | | 0 at ff, sf and fs | readpath |
| strobe peak over VDD, 3 samples at ff and sf | at least 0.95 | | 0.995 (ff) | readpath |
| replica first passing code, 10 samples | 1 to 6 | 2 | 1 (ff) to 2 (ss) | replica |
| replica reads without a strobe, out of step | 0 | 0 | tt only | replica |
| read-bitline access, worse polarity, extracted | at most 2.5 ns | 0.63 ns | 1.03 ns (ss_1v71_m20C) | column |
| read energy, same word over alternating, extracted | at most 20% | 17.6% | tt only | energy |
| power, random data | at most 1 mW | 0.56 mW | tt only | power |
| delay step, one trim code | 0.10 to 0.30 ns | 0.186 to 0.198 ns | 0.138 (ff) to 0.280 ns (ss) | delay |
| whole macro, energy a read of one word in every row (own row) | at most 1.6 pJ | 2.26 pJ, missed (pending) | tt only | breakdown |
| whole macro, energy a changed bit (own row) | at most 161 fJ | 166 fJ, missed (pending) | tt only | breakdown |
| whole macro, same word over alternating words | printed | 45.9% | tt only | breakdown |
| wrong bits in the energy sweeps | 0 | 0 | tt only | breakdown |
| write margin, 50 samples, 1.71 V | at least 200 mV | | 504.5 mV (ss, 85 C) | cell |
| hold SNM, 50 samples, 1.71 V, 85 C (stretch) | at least 450 mV | | 596.1 mV (ff) | cell |
| drawn column: KLayout and Magic DRC, netgen LVS | clean | | clean | rw_column |
| model against transistors, clock to Q | at most 10% | 2.5% | 3.3% (ff_1v89_85C) | model |
| model's delay steps | 0.10 to 0.30 ns | | 0.138 (ff) and 0.280 ns (ss) | model |
| trim engine around the model, failures | 0 | 0 | no corners | logic |
| trim engine after reset, unknown outputs | 0 | 0 | no corners | logic |
| trim engine routed, setup and hold slack | at least 0 | | 0.962 and 0.135 ns | flow |
| trim engine routed, violations | 0 | | 0 | flow |

The drawn column is 4.96 um wide and 70.06 um high (347.5 um2 from the LVS run of
`signoff/rw_column.toml`). The cell is 3.815 um high, 0.42 um more than before its read port was
made stronger, and its RBL wire is 21.4 fF in the extraction (`signoff extract`), against the 9 fF
of wire that the schematic had estimated before the column was drawn. The macro bench prints
`write_gap_ns`, the time from a write wordline falling through half supply to WBL0 leaving its rail
by a tenth of the supply for the next write: 0.11 ns at ff_1v89_85C, 0.14 at tt, 0.17 at sf, 0.19
at fs and 0.25 at ss. It is positive everywhere, so no write reaches into the
next cycle's data, but at ff it is short.

The clock-to-Q budget of the slowest read (macro bench):

| segment | tt_1v80_27C | ss_1v71_m20C |
|---|---|---|
| CLK pin to RWLEN | 0.23 ns | 0.29 ns |
| RWLEN to the selected RWL | 0.26 ns | 0.34 ns |
| RWL to the latest RD | 0.64 ns | 1.05 ns |
| latest RD to STB (margin in that read) | 1.09 ns | 1.34 ns |
| STB to Q | 0.20 ns | 0.28 ns |

The replica is slower than the slowest data column by the hold of five starved inverters, so the
trimmed margin is about three delay steps: 0.43 ns at ff, 0.78 ns at tt and 1.00 ns at ss. The
stronger read port took 0.3 ns (tt) to 0.9 ns (ss) off the RWL-to-RD segment, and the replica,
built of the same cells and receivers, moved with it, so the first passing code fell to 1 or 2.
At ff it is 1 in seven of the replica bench's ten draws and 2 in three, and at ss 2 in all ten
(CI of 6073baf; on f6d0224, before the replica's write lines were each driven from TGL, 1 in eight
and 2 in two at ff, 2 in nine and 3 in one at ss): with two heavy cells in place of six (W3) the
replica spreads over one more code. Code 1 is the
lowest that the search accepts; a replica faster by one more step at ff would let code 0 pass and the
row `first_pass_code` fail. The replica's dummy row is a data row at half scale, its drivers, cells
and wordline wire alike (W3); the wire itself came in with T3 of the design review, before which the
replica led the data rows by 0.14 ns at ss and clock to Q at ss was 4.01 ns.

### The 1.5 V mode

The low-power mode runs the same macro from 1.425 to 1.575 V at 50 MHz; its rows, all the project's
own, are in `signoff/low_power.toml`, which does not include the locked limits, and its corners are
named by their supply. At 100 MHz it did not work at ss_1v425_m20C: the replica's pass flag was
sampled before its latch moved, so no code passed, and a read there needs 6.81 ns from clock to Q
(L1 in the design review). At sf_1v425_m20C the replica stopped toggling until its write lines were
each driven from TGL (L2). CI runs the mode's read path and power (commit 6073baf, SIGNOFF PASS for
`signoff/low_power.toml`):

| row of the mode | limit | result | bench |
|---|---|---|---|
| read-path margin, slowest of 16 columns, 3 samples at sf_1v425_m20C | at least 0.3 ns | 1.158 ns (1.158 to 1.585) | readpath |
| read-path Q errors; reads without a strobe | 0; 0 | 0; 0 | readpath |
| read-path first passing code | 1 to 6 | 3 to 4 | readpath |
| power, random data, 50 MHz, tt_1v50_27C | printed | 0.190 mW (0.562 mW at 1.8 V and 100 MHz) | power |
| wrong bits in the power run | 0 | 0 | power |

The pattern at ss_1v425_m20C would add about 16 CPU minutes to CI, which the two-core budget does
not hold (CI jobs), so the mode's whole-macro, energy, replica, cell and model rows run as `make
low-power`; their results are under Runs outside CI and in the datasheet.

## Trim procedure

The trim engine `rtl/rw_trim.sv` sits between the user's RE and the macro and drives TRIM from
RPASS. From a start pulse it sets each code from 0 up in an idle cycle, makes four replica reads and
samples RPASS at the end of each, and applies the first code with four passes plus one. A first pass
at code 7, or none, is a failed search, flagged, and the macro then runs at code 7. Outside a search
the user's RE passes straight through. After power-up the replica bitlines may hold any levels, and
the first read already strobes (row `replica_out_of_step`).

The first passing code can rise as the die cools. Before the read port was made stronger the
search at ss and 1.71 V found its first pass at code 3 at 85 C and at code 5 at -20 C (V4 in
`doc/design_review.rst`, commit 97b7ee0). On commit f6d0224 it is 2 at both temperatures at ss,
and at ff it is 1 at 85 C and 2 at -20 C (Runs outside CI), so a die searched hot at ff and then
cooled has used its guard code, which RPASS does not show; the rule stays.
The rule of use is:

- Search after power-up and after any change of supply.
- Watch RPASS after every read. The replica reads on every cycle with RE high, and at the corners
  it fails before a data column does, because it carries the data columns' allowance (under
  mismatch every data column kept at least 0.38 ns in CI and the runs outside it, V7). A 0 means that the code has become too short
  for the replica, and the search must be run again.

With a code found at 85 C and used at -20 C the macro pattern read right at ff and ss, with 0.38
and 1.00 ns of capture margin (commit f6d0224), so a code found at 85 C served -20 C. The other way round was not
run. The engine's ports, the sequence and these rules are in the datasheet,
`doc/datasheet.md`.

## Building and testing

The test command, which CI runs on a clean clone:

    make check

It installs the Python packages (numpy, scipy, pytest), runs the Python tests, checks that the
generated netlists match `spice/generate.py`, draws the column (`make layout`), runs `signoff run` on
each configuration in `signoff/` and prints `signoff/pending`. `make sim` draws the column and
runs the whole macro at typical, and `make test` only the Python tests. Each target installs what it
needs on a fresh machine, and a Python test dry-runs every `make` command of this README in a copy of
the tracked files. `make plots` installs matplotlib (which CI does not) and redraws the datasheet's
plots: `doc/rw_column.png` from the built layout, and the others from the run folders of a finished
`make check` and `make energy-activity` (`PLOT_SPEC` and `PLOT_ACTIVITY` name other folders).

Besides ngspice the checks use Icarus Verilog (the `logic` and `model` benches), Yosys with
`read_slang` and the stock OpenROAD flow scripts in `$FLOW_HOME` (`python3 flow/run.py`, the `flow`
bench), all installed on the machine.

`signoff` is a required tool, installed on the machine and not part of this repository. Its last
line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

The command benches that run ngspice (`benches/macro.py`, `power.py`, `breakdown.py`, `readpath.py`, `replica.py` and `model.py`) write a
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

The command benches take the clock period from the corner's `period_ns` parameter (signoff passes
it as `SIGNOFF_PERIOD_NS`), 10 ns where a corner gives none; the 1.5 V mode's corners give 20 ns. The
stimulus, the sampling time 0.5 ns before each rising edge, the model bench's column and delay runs
and the model's read bench all follow it.

The read-path, replica, power and model benches need only the code that the search finds, so their search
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
| heavy and early replica bitlines (keeper latches) | high and high: power, activity, the read-path read deck | heavy low and early high: the macro bench's search; heavy high and early low: the macro pattern and the replica, read-path and model searches, all in CI; both low, with the replica latch preset high, once outside CI (below) |
| replica latch RQ | low | high, in the run with both lines low |
| data column RBL, RD and output latch | RBL high, RD and Q low: macro, power, activity, column deck | RD and Q opposite to the first datum read: the read-path read deck (CI); RD already at the first datum with Q opposite, so that the latch must take it without an RD edge: the column deck, once outside CI (below) |
| cell contents | written by the pattern before each read; seeded random for power | the pattern writes every row before reading it, so no read depends on them |
| strobe-load latches of the fixture | low | none; they only load STB |

In the 1.5 V mode the benches preset the same states, and the starts of the table ran at the mode's
corners as well: the macro bench's search with the heavy line low and the early line high at
tt_1v50_27C, ss_1v425_m20C and ff_1v575_85C (`make low-power` on 6073baf) and the read-path
search with the heavy line high and the early line low (CI), with no read without a strobe in
either, and the power run with both lines high (CI), with no bit read wrong. The starts run once outside CI at 1.8 V (both lines low; RD already at the datum)
were not run in the mode.

The control block, the decoders and the delay line are not preset: ngspice finds their operating
point. The strobe pulse latch in rw_ctrl (FIRED and ARMED) needs none, because DLY low forces FIRED
low and ARMED high.

The two runs outside CI were made on 2026-12-24 on a copy of commit 12de05e, before the wordline
wire change of f1fb0b9, with the preset changed in the copy: the read-path bench at tt_1v80_27C, ss_1v71_m20C and ff_1v89_85C (no mismatch)
with both replica lines low and RQ high gave no read without a strobe, codes 4, 6 and 3 as in CI, and
no Q error; the column deck at tt_1v80_27C, ss_1v71_m20C, sf_1v71_m20C and ff_1v89_85C with RD high
and Q low before a first read of 1 gave no Q error (its access figure is not one there, as that read
has no RD edge). On the stronger read port (a scratch copy of commit 9fd3678 with the preset
changed) the replica search started with both replica lines low and RQ high gave no read without a
strobe at tt_1v80_27C, ss_1v71_m20C and ff_1v89_85C, with codes 3, 3 and 2 as in CI. The same run on
the replica of two heavy cells (a scratch copy of commit f6d0224 with the same preset change) again
gave no read without a strobe and codes 3, 3 and 2, as in CI. The column deck start was not repeated
on either.

## Runs outside CI

These runs are make targets on `sweeps/crossings.toml`, which includes the models configuration and
adds corners, except the 1.5 V mode's on `sweeps/low_power.toml` (its own entry, last); each leaves
its table under `build/sweeps/`. All but the mode's ran on this machine on 2026-12-24,
schematic blocks with the drawn column extracted, as in CI, on commit f6d0224 (six cores, while
the two-core CI run held the other two); the figures of commit 78cdfbb, before the read-energy cut,
are kept beside them. They were not run again on commit 6073baf, which changed the replica's write
drivers (L2 in the design review); in CI at 1.71 to 1.89 V that change moved the read path and the
replica under mismatch, the energy by block group (the replica 8 fJ a read cheaper) and the model's
clock to Q at fs and sf by 1 ps, and left every other figure as it was. The earlier runs of the pattern under mismatch are named
in its section. Their figures are not in CI's log.

**Crossings** (`make crossings`, no mismatch samples): the column, delay, readpath and macro benches
at ff_1v71_85C, ff_1v89_m20C, ss_1v71_85C, sf_1v89_85C and fs_1v89_85C. Every row that those benches
carry was met at all five (commit f6d0224).

| bench | figure | range over the five crossings |
|---|---|---|
| macro | clock to Q | 1.75 to 3.29 ns |
| macro | capture margin after trim | 0.566 ns (ff_1v89_m20C) to 1.069 ns (ss_1v71_85C) |
| macro | first passing code | 2 at all five |
| macro | pattern bit errors, reads without a strobe | 0 |
| column | read-bitline access, extracted | 0.48 to 0.83 ns (ss_1v71_85C) |
| column | Q errors | 0 |
| delay | delay step | 0.129 ns (ff_1v89_m20C) to 0.276 ns (ss_1v71_85C) |
| readpath | capture margin, sixteen columns, nominal draw | 0.386 (ff_1v89_m20C) to 1.013 ns |
| readpath | first passing code, strobe peak over VDD | 1 to 2; at least 0.998 |

At ff_1v89_m20C the macro bench's search found its first pass at code 2 and the read-path bench's at
code 1, so the two benches read at codes 3 and 2 there; the two searches start the replica from
different power-up states and end differently (the whole search against a search stopped at its
first pass), and which of these moves the code was not looked into. On 78cdfbb the crossings gave
1.65 to 3.25 ns, 0.410 to 1.051 ns of macro margin, first pass 1 to 2, and 0.380 to 0.991 ns on the
read path.

Nothing stopped working, so nothing was mended or listed for them. The cell rows were not run at the
crossings: the specification fixes their conditions (1.71 V; 85 C for hold), and they run there in CI.
The design has no kit resistor or capacitor, so there is no crossing of passives against transistors
to run: the only resistances and capacitances are the transistors' own and the extracted column wire.

**A code found hot, used cold** (`make temperature-code`): the macro bench at ff_1v89_m20C and
ss_1v71_m20C with its search run at 85 C (`search_temp` in the corner's parameters) and the pattern
at -20 C with the code that search found.

| corner | search at 85 C | pattern at -20 C: clock to Q | capture margin | bit errors |
|---|---|---|---|---|
| ff_1v89_m20C | first pass 1, code 2 | 1.60 ns | 0.381 ns | 0 |
| ss_1v71_m20C | first pass 2, code 3 | 3.30 ns | 1.000 ns | 0 |

(commit f6d0224). At ss the code found at 85 C is the one that the search finds at -20 C, and the
figures equal CI's. At ff_1v89_m20C the search at -20 C finds its first pass at code 2 and uses code
3 (the crossing run below, 0.566 ns of margin), so the code found at 85 C, 2, is that first pass: the
cooled die had used up its guard code and still read every bit right, with 0.381 ns of margin. On
78cdfbb the code found hot equalled the one found cold at both corners, and the same run gave 1.65
and 3.29 ns and 0.410 and 0.952 ns, with no bit wrong. On commit 97b7ee0 the code found hot at ss was one
below the first pass cold, and RPASS read 0 at -20 C while the data still read right.

**The macro pattern under mismatch** (`make pattern-mismatch`): the macro bench at ff_1v89_85C and
sf_1v71_m20C with three fixed-seed samples each besides the nominal draw. It missed at sf on commits
97b7ee0 and f1fb0b9 (0.074 and 0.059 ns lowest, one bit wrong in the first run) and again on
a5f4c8d, whose macro first draws the same replica and delay line as the search (X2 in the design
review): 0.229, 0.080 and 0.188 ns at sf, 0.395 ns lowest at ff, no bit wrong. On commit 78cdfbb,
with the stronger read port, it met every row (ff 0.406 to 0.461 ns, sf 0.667 to 0.702 ns over the
samples, first pass 1 at ff and 2 at sf in every draw). On commit f6d0224, with two heavy replica
cells, it met every row again:

| draw, commit f6d0224 | first pass | clock to Q | capture margin | bit errors |
|---|---|---|---|---|
| ff_1v89_85C nominal | 1 | 1.71 ns | 0.429 ns | 0 |
| ff_1v89_85C samples 1 to 3 | 1, 2, 1 | 1.69, 1.84, 1.69 ns | 0.400, 0.580, 0.448 ns | 0 |
| sf_1v71_m20C nominal | 2 | 2.82 ns | 0.883 ns | 0 |
| sf_1v71_m20C samples 1 to 3 | 2, 2, 2 | 2.83, 2.72, 2.83 ns | 0.718, 0.702, 0.752 ns | 0 |

The failed runs and the read-port attempts are in `doc/failures/receiver-mismatch-sf.md` (V7).

**Read energy against bit activity** (`make energy-activity`, the `activity` bench at tt_1v80_27C):
its own search, then the whole macro reads rows in turn so that each read changes 0, 4, 8 or 16
bits, three reads each, followed by idle cycles and writes. All reads returned their data.

| bits changed | 0 | 4 | 8 | 16 | fixed part | per changed bit | idle cycle | write cycle |
|---|---|---|---|---|---|---|---|---|
| energy, commit f6d0224 | 2.29 pJ | 2.97 pJ | 3.62 pJ | 4.85 pJ | 2.31 pJ | 160 fJ | 0.81 pJ | 1.87 pJ |
| energy, commit 78cdfbb | 3.35 pJ | 3.95 pJ | 4.69 pJ | 5.83 pJ | 3.36 pJ | 156 fJ | 0.95 pJ | 2.21 pJ |

**Input setup and hold** (`make input-timing`, the `inputs` bench at ss_1v71_m20C and
ff_1v89_85C): the control block with both decoders and the 16 write drivers as load, with RE, WE,
RA0, WA0 and WD0 moving together at offsets from -1.0 to +0.7 ns of the rising edge in 50 ps steps,
in both directions. On commit f6d0224 setup was -0.25 ns at ss and -0.20 ns at ff for RE, WE and RA0,
so those inputs may still move just after the edge, and 0.05 ns at ss and 0.00 ns at ff for WA0 and
WD0, whose latches now open only once WE is high and WE rose with them (on 78cdfbb: -0.25 and -0.20 ns,
-0.15 ns for WD0 at ff). Hold was 0.35 ns at ss and 0.25 ns at ff, as before. The hold at ss is
above the 0.3 ns that the plan's rule of use gave, so the datasheet asks for 0.4 ns (T2 in the
design review).

**The 1.5 V mode** (`make low-power`, `sweeps/low_power.toml`, 20 ns cycle): the macro and model
benches at tt_1v50_27C, ss_1v425_m20C and ff_1v575_85C, the breakdown bench at tt_1v50_27C, the
read path at sf_1v425_m20C with ten samples, the replica search at ss_1v425_m20C with ten samples,
and the cell at 1.425 V with fifty. It ran on 2026-12-25 on a clone of commit 6073baf, schematic
blocks with the drawn column extracted, on six cores that it shared with a six-core CI run of the
same commit, and exited 0; every row was met and no row failed.

| bench | figure | ff_1v575_85C | tt_1v50_27C | ss_1v425_m20C |
|---|---|---|---|---|
| macro | code used (first pass) | 3 (2) | 3 (2) | 5 (4) |
| macro | clock to Q, at most 10 ns | 2.61 ns | 3.63 ns | 6.81 ns |
| macro | capture margin after trim, at least 0.3 ns | 0.812 ns | 1.076 ns | 2.435 ns |
| macro | capture margin at the untrimmed code 4 | 1.000 ns | 1.434 ns | 1.965 ns |
| macro | pattern bit errors; reads without a strobe; RPASS idle flips | 0; 0; 0 | 0; 0; 0 | 0; 0; 0 |
| macro | end of a write to the next write's bitlines | 0.17 ns | 0.33 ns | 0.59 ns |
| model | model against transistors, clock to Q, at most 10% | 2.3% | 2.3% | 1.9% |
| model | code, transistors and model | 3 and 3 | 3 and 3 | 5 and 5 |
| model | delay step | 0.200 to 0.220 ns | 0.308 to 0.329 ns | 0.545 to 0.565 ns |

| bench | figure | result |
|---|---|---|
| breakdown, tt_1v50_27C | energy a read, same word; alternating words | 1.521 pJ; 3.343 pJ (2.256 and 4.916 pJ at 1.8 V, CI) |
| breakdown, tt_1v50_27C | energy a changed bit; same over alternating | 113.9 fJ; 45.5% (166.2 fJ and 45.9% at 1.8 V) |
| breakdown, tt_1v50_27C | wrong bits in the two sweeps | 0 |
| readpath, sf_1v425_m20C, 10 samples | capture margin, slowest of 16 columns, at least 0.3 ns | 1.055 to 1.919 ns (mean 1.465, sigma 0.292) |
| readpath, sf_1v425_m20C, 10 samples | Q errors; reads without a strobe; first pass | 0; 0; 2 in one, 3 in six, 4 in three |
| replica, ss_1v425_m20C, 10 samples | first passing code, 1 to 6; reads without a strobe | 3 in five, 4 in five; 0 |
| cell, 50 samples, 1.425 V | write margin, ss and sf at -20 and 85 C, at least 200 mV | 372.2 mV (ss, 85 C) |
| cell, 50 samples, 1.425 V | hold SNM at 85 C, printed | 514.9 mV (sf); 529.7 at ff, 556.2 at tt, 577.0 at ss |

The first three read-path samples equal CI's. The macro, model, breakdown, replica and cell figures
also equal, to the digits recorded, those of the same benches run on the uncommitted tree before the commit, while the mode
was being built. Before the mode was decided, the replica bench at ss_1v425_m20C with a 10 ns cycle
found no passing code (L1), and at sf_1v425_m20C with a 20 ns cycle found none, with 35 reads
unstrobed, before the replica's write lines were each driven from TGL (L2); those runs were on the
tree of commit 849dafb with the clock period made a corner parameter, and their failure notes
give them.

## CI jobs

Clean-clone runs were timed on 2026-12-25 (`git clone` of main into an empty folder, `bash .ci/run`
with an empty HOME and CI set, under `/usr/bin/time`). Each ended with exit 0, SIGNOFF PASS for the
1.5 V mode's `signoff/low_power.toml`, SIGNOFF OPEN for `signoff/reuse_window.toml` (the two
read-energy rows of the project's own in `signoff/pending`) and SIGNOFF PASS for
`signoff/rw_column.toml`:

| run | wall time | CPU minutes | largest process |
|---|---|---|---|
| commit 6073baf, held to two cores (`taskset -c 0,1`) | 92.2 minutes | 173 (10,265 s user, 113 s system) | 0.90 GB |
| commit 6073baf, held to the other six cores (`taskset -c 2-7`) | 60.1 minutes | 193 (11,474 s user, 122 s system) | 0.90 GB |
| commit f41ff5e, all eight cores, alone on the machine | 33.6 minutes | 165 (9,794 s user, 110 s system) | 0.90 GB |
| commit db53d2b, all eight cores, alone on the machine | 31.2 minutes | 154 (9,114 s user, 110 s system) | 0.90 GB |

Both runs started together, and for their first hour the six cores also ran `make low-power` on a
clone of the same commit, so the two-core run shared the machine's memory and caches with up to
twelve ngspice runs; the six-core run shared its cores with the mode's runs, which is why its CPU
minutes exceed the two-core run's. Both gave the same values, row for row, in every configuration.
The commits after 6073baf changed the docs and two comments in `spice/generate.py` and the netlist
that it writes (f41ff5e and db53d2b), so the eight-core runs check those heads (the commit after
db53d2b only fills in this table); each gave the same values, row for row, as the two-core run of
6073baf. The two-core run is the measure of the budget: 92.2 minutes against 100. On commit f6d0224, before
the mode's two CI benches, the same kind of run took 82.2 minutes and 152 CPU minutes held to two
cores, sharing the machine with runs outside CI for its first 60 minutes. A machine of this kind
that is half again slower would take about 138 minutes held to two cores, over the two hours that
CI has; the mode's whole-macro pattern (about 16 CPU minutes at ss_1v425_m20C) therefore runs as
`make low-power` and not in CI, and the two-core run has no room for more benches. A first start of
the two runs failed at once in both with apt's lock held by the other (`.ci/run` installs its apt
packages); the two-core run was started again once the six-core run was past that step, and the
table gives that run.

The ngspice time by bench in the two-core run of 6073baf, summed from each run's log (the deck
benches and the Python, Icarus and OpenROAD steps, about 26 CPU minutes together, print no time of
their own; the largest process of the whole run, 0.90 GB, is in the table above). The first hour of
the run shared the machine, as above, so the benches that ran then (the mode's, the macro and most
of the read path) took longer than they would alone: the macro took 52.9 minutes here and 47.8 in
the two-core run of f6d0224.

| job | runs | ngspice minutes |
|---|---|---|
| macro: whole search and the pattern | 5 corners | 52.9 |
| readpath: search to the first pass, and sixteen columns read | 10 samples at sf, 3 at ff and fs | 40.8 |
| 1.5 V mode, readpath | 3 samples at sf_1v425_m20C | 13.3 |
| replica: search to the first pass | 10 samples at ff and ss, and tt | 9.2 |
| 1.5 V mode, power: own search and 20 random cycles | tt_1v50_27C | 7.7 |
| breakdown: search to the first pass, and the two read sweeps | tt | 7.5 |
| model: search, delay, latch, column and read runs | 5 corners | 7.5 |
| power: own search and 20 random cycles | tt | 6.0 |
| planted faults: toggle from RQ (replica, tt), starved delay (model, ss) | 2 | 2.3 |
| cell, column, energy, delay decks, logic, flow, rw_column checks, Python tests | | about 26 (not split) |

The read deck of sixteen columns took 270 s of analysis at sf with eight runs sharing the machine,
where the two-column deck had taken 54 s with three, so it runs only where the margin rows bind: ten samples at sf and three
at ff and fs. The replica bench runs the search alone for the first-pass rows, and the read deck
ends just after its last sample. The earlier runs: the CI of f1fb0b9 took 21.7 minutes and 155 CPU
minutes on eight cores with no other run beside it, and a review's clean-clone run of 6ca777b took
70 minutes and 138 CPU minutes held to two cores.

## Repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `generate.py` types out rw_rdec, rw_wdec, rw_column, rw_replica and the top rw_macro, which say so in their first line |
| `layout/` | `rw_column.py`, the klayout.db script that draws the column into `build/gds/`, and `plot_column.py`, which renders `doc/rw_column.png` |
| `benches/` | ngspice decks, the command benches (macro, power, breakdown, readpath, replica, model, and outside CI activity and inputs) with their shared stimulus, and the `logic` bench's runner |
| `meas/` | raw-file reader, edge and margin measurements, the pattern, the trim search and the SNM calculation |
| `tests/` | tests of `meas/` and the benches' measurements, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the models one, the 1.5 V mode's and the drawn column's), the locked limits and the pending list |
| `rtl/` | the trim engine `rw_trim.sv` and the real-number model `rw_macro_model.sv` |
| `tb/` | the logic bench around the model, the model's read bench and the engine's reset test, for Icarus |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the trim engine, and `run.py`, which runs it and reads the slack and violations |
| `sweeps/` | the configurations of the runs outside CI: `crossings.toml` at 1.71 to 1.89 V, `low_power.toml` for the 1.5 V mode |
| `doc/` | the datasheet with its plots and their script, the design review and the failure notes |
