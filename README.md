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
and the model and logic rows. They come from the clean-clone CI run of commit ea8d37a (the column
made final) recorded under CI jobs, every race at the converged integration setting (Time steps), and
the mismatch figures from its `readpath` bench (sixteen data columns, ten fixed-seed samples at sf and
three at ff and fs) and `replica` bench (the search alone, ten samples at ff and ss). One row of the
project's own, the whole macro's same-word read energy, is missed and open in `signoff/pending`, so
CI ends in SIGNOFF OPEN for `signoff/reuse_window.toml`. The datasheet, `doc/datasheet.md`, gives the figures per corner.

| row | limit | tt_1v80_27C | worst corner | bench |
|---|---|---|---|---|
| clock edge to latched output | at most 5.0 ns | 2.35 ns | 3.53 ns (ss_1v71_m20C) | macro |
| pattern bit errors, first read after an out-of-step power-up counted | 0 | 0 | 0 at all five | macro |
| capture margin after trim | at least 0.3 ns | 0.70 ns | 0.56 ns (ff_1v89_85C) | macro |
| capture margin at the untrimmed code 4 | printed | 0.90 ns | 0.72 ns (ff_1v89_85C) | macro |
| first passing trim code | 1 to 6 | 2 | 2 (ff) to 3 (ss; sf and fs the search fixture's, datasheet, Timing) | macro |
| RPASS changes in idle cycles | 0 | 0 | 0 at all five | macro |
| reads without a strobe, replica powered up out of step | 0 | 0 | 0 at all five | macro |
| read-path margin, slowest of 16 columns, 10 samples at sf | at least 0.3 ns | | 0.661 ns (sf) | readpath |
| read-path margin, slowest of 16 columns, 3 samples at ff and fs | at least 0.3 ns | | 0.492 ns (ff); 0.837 at fs | readpath |
| read-path Q errors, 16 columns | 0 | | 0 at ff, sf and fs | readpath |
| strobe peak over VDD, 10 samples at sf and 3 at ff | at least 0.95 | | 1.026 (ff); 1.037 at sf | readpath |
| replica first passing code, 10 samples | 1 to 6 | 2 | 2 (ff) to 3 (ss) | replica |
| replica reads without a strobe, out of step | 0 | 0 | tt only | replica |
| read-bitline access, worse polarity, extracted | at most 2.5 ns | 0.64 ns | 1.04 ns (ss_1v71_m20C) | column |
| latched Q moved before STB, extracted (own row) | 0 | 0 | 0 at all five | column |
| read energy, same word over alternating, extracted | at most 20% | 19.3% | tt only | energy |
| power, random data | at most 1 mW | 0.55 mW | tt only | power |
| delay step, one trim code | 0.10 to 0.30 ns | 0.186 to 0.198 ns | 0.138 (ff) to 0.280 ns (ss) | delay |
| whole macro, energy a read of one word in every row (own row) | at most 1.6 pJ | 2.23 pJ, missed (pending) | tt only | breakdown |
| whole macro, energy a changed bit (own row) | at most 161 fJ | 147.7 fJ | tt only | breakdown |
| whole macro, same word over alternating words | printed | 48.6% | tt only | breakdown |
| wrong bits in the energy sweeps | 0 | 0 | tt only | breakdown |
| write margin, 50 samples, 1.71 V | at least 200 mV | | 504.5 mV (ss, 85 C) | cell |
| hold SNM, 50 samples, 1.71 V, 85 C (stretch) | at least 450 mV | | 596.1 mV (ff) | cell |
| drawn column: KLayout and Magic DRC, netgen LVS | clean | | clean | rw_column |
| model against transistors, clock to Q | at most 10% | 2.2% | 2.6% (sf_1v71_m20C) | model |
| model's delay steps | 0.10 to 0.30 ns | | 0.137 (ff) and 0.280 ns (ss) | model |
| trim engine around the model, failures | 0 | 0 | no corners | logic |
| trim engine after reset, unknown outputs | 0 | 0 | no corners | logic |
| trim engine routed, setup and hold slack | at least 0 | | 0.962 and 0.135 ns | flow |
| trim engine routed, violations | 0 | | 0 | flow |
| trim engine routed, 1.5 V mode at 50 MHz, setup and hold slack | at least 0 | | 3.491 and 0.059 ns | flow |

The drawn column is 4.96 um wide and 71.47 um high (354.5 um2 from the LVS run of
`signoff/rw_column.toml`; 70.06 um before the output latch's weak pull-ups took a row of their own).
The cell is 3.815 um high, 0.42 um more than before its read port was made stronger, and its RBL
wire is 22.4 fF in the extraction (`signoff extract`), against the 9 fF of wire that the schematic
had estimated before the column was drawn. STB, every wordline and the rails run from the column's
left edge to its right at one height, so sixteen columns abutted join them
(`tests/test_abutment.py`); STB is a 0.33 um track in the third metal in the latch row.

### The column for the array

The column was drawn for the last time before the array, with a fight-free output latch. Each
storage pull-up is in series with a pfet on the datum that would clear its node, so the node that the
strobe clears is no longer held up; each capture stack has its own strobe device on top, and a weak
always-on pfet (0.42/0.5 um) beside each gated pull-up keeps the pair bistable when a datum arrives as
the strobe closes (design review A2 to A5). RWLB sits 1.4 um above RWL in the cell, since the two swing
against each other on every read. Energy a read at tt_1v80_27C, extracted column, energy deck (S, A)
and breakdown bench (whole macro):

| | S: same word (RWL, RWLB, STB) | A: alternating words | S over A | changed bit, whole macro | same word, whole macro |
|---|---|---|---|---|---|
| commit 5ce27ec (CI of 579ebbc) | 34.4 fJ (12.5, 12.3, 9.5) | 195.3 fJ | 17.6% | 166.4 fJ | 2.25 pJ |
| the column made final (CI of ea8d37a) | 34.6 fJ (11.2, 12.3, 11.0) | 179.3 fJ | 19.3% | 147.7 fJ | 2.23 pJ |

In a metered scratch copy of the deck the latch's storage pair took 41.6 fJ of A and takes 25.5 fJ; the strobe's share of S rose, as the
column now draws its part of the STB wire (1.39 fF a column), while the wordline pair's fell. A
cheaper changed bit is bounded by the ratio row: with S unchanged, A may fall about 6 fJ more. The
attempts, with S, A and the split by device of each, are in `doc/failures/macro-read-energy.md`. The macro bench prints
`write_gap_ns`, the time from a write wordline falling through half supply to WBL0 leaving its rail
by a tenth of the supply for the next write: 0.13 ns at ff_1v89_85C, 0.19 at tt, 0.23 at fs, 0.25
at sf and 0.29 at ss (CI of ea8d37a, the run that the datasheet also gives). It is positive
everywhere, so no write reaches into the next cycle's data, but at ff it is short.

The clock-to-Q budget of the slowest read (macro bench):

| segment | tt_1v80_27C | ss_1v71_m20C |
|---|---|---|
| CLK pin to RWLEN | 0.23 ns | 0.29 ns |
| RWLEN to the selected RWL | 0.23 ns | 0.30 ns |
| RWL to the latest RD | 0.65 ns | 1.06 ns |
| latest RD to STB (margin in that read) | 0.98 ns | 1.51 ns |
| STB to Q | 0.26 ns | 0.36 ns |

The replica is slower than the slowest data column by the hold of five starved inverters, so the
trimmed margin is about three delay steps: 0.56 ns at ff, 0.70 ns at tt and 1.17 ns at ss. The
stronger read port took 0.3 ns (tt) to 0.9 ns (ss) off the RWL-to-RD segment, and the replica, built
of the same cells and receivers, moved with it. With the column made final the nominal first pass on
the search fixture is 2 at ff and tt and 3 at ss, sf and fs, and under mismatch the replica bench's
first pass is 2 in all ten draws at ff and 3 in all ten at ss (CI of ea8d37a); in CI of 579ebbc it
was 2 at every corner but ss, and 1 or 2 at ff and 2 or 3 at ss under mismatch. The fixture's strobe
drives sixteen schematic latches without the columns' STB wire, so at sf and fs these are the
fixture's codes, not a trimmed macro's (datasheet, Timing). The replica reads into the same output
latch, whose clear is slower, and rw_ctrl's estimate of the strobe wire went from 10 to 2 fF, the
part outside the drawn columns; in the macro STB carries the drawn wire as well. Which of these
moved the fixture's code was not separated. At ff the code below the first pass now fails with 33 to
78 ps of slack, where in CI of 579ebbc code 0 failed at 32 to 45 ps below zero. The codes used, 3 at
ff and tt and 4 at ss, sf and fs, keep three codes above them at 1.8 V; the STB-to-Q segment grew by
0.06 ns at tt and 0.09 ns at ss, and the macro bench now reads at sf and fs at the search fixture's
code 4, so its clock to Q there rose from 2.67 to 2.99 ns and from 2.54 to 2.85 ns. The replica's
dummy row is a data row at half scale, its drivers, cells and wordline wire alike (W3); the wire
itself came in with T3 of the design review, before which the replica led the data rows by 0.14 ns
at ss and clock to Q at ss was 4.01 ns.

### The 1.5 V mode

The low-power mode runs the same macro from 1.425 to 1.575 V at 50 MHz; its rows, all the project's
own, are in `signoff/low_power.toml`, which does not include the locked limits, and its corners are
named by their supply. At 100 MHz it did not work at ss_1v425_m20C: the replica's pass flag was
sampled before its latch moved, so no code passed, and a read there needs 6.76 ns from clock to Q
(L1 in the design review). At sf_1v425_m20C the replica stopped toggling until its write lines were
each driven from TGL (L2). CI runs the mode's read path and power (commit ea8d37a, SIGNOFF PASS for
`signoff/low_power.toml`), and the `flow` bench of `signoff/reuse_window.toml` times the trim
engine at the mode's libraries:

| row of the mode | limit | result | bench |
|---|---|---|---|
| read-path margin, slowest of 16 columns, 3 samples at sf_1v425_m20C | at least 0.3 ns | 1.333 ns (1.333 to 1.766) | readpath |
| read-path Q errors; reads without a strobe | 0; 0 | 0; 0 | readpath |
| read-path first passing code | 1 to 6 | 3 to 4 | readpath |
| power, random data, 50 MHz, tt_1v50_27C | printed | 0.184 mW (0.546 mW at 1.8 V and 100 MHz) | power |
| wrong bits in the power run | 0 | 0 | power |
| trim engine routed, 50 MHz, setup and hold slack (rows in `signoff/reuse_window.toml`) | at least 0 | 3.491 and 0.059 ns | flow |

The pattern at ss_1v425_m20C would add about 22 CPU minutes to CI at the converged setting, which
the two-core budget does not hold (CI jobs), so the mode's whole-macro, energy, replica, cell and model rows run as `make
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
  mismatch every data column kept at least 0.49 ns in CI of ea8d37a, V7). A 0 means that the code has become too short
  for the replica, and the search must be run again.

With a code found at 85 C and used at -20 C the macro pattern read right at ff and ss, with 0.38
and 1.00 ns of capture margin (commit f6d0224, at ngspice's default integration, not run again
since), so a code found at 85 C served -20 C. The other way round was not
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
the tracked files. `make test` and `make sim` were run on a fresh `git clone` of commit 16560d1 and
exited 0 (clock to Q 2.28 ns at tt, every row of the macro bench met). `make sim` on a fresh clone of
5f33125 with an empty HOME exited 0 in 15.4 minutes (schematic with the drawn column extracted,
clock to Q 2.35 ns at tt, every row of the macro bench met). `make plots` installs matplotlib (which CI does not) and redraws the datasheet's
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

Every search ends once a code has passed four reads, as the trim engine's does: ngspice halts at
each read's sampling time, counts RPASS, and stops the transient after the first passing code
(`run_to_first_pass` in `benches/harness.py`). The bench decides again from the raw file. The macro
bench's search goes on to the idle cycle after the first pass, where RPASS must hold the pass, and
makes its two probe reads at code 0, each followed by an idle cycle, straight after the warm-up, so
that RPASS is also seen to hold a fail whatever the power-up state. Its hold row
(`rpass_idle_flips`) counts those idle cycles; before, the macro bench ran every code to 7.

## Time steps

The search decides a race: the replica latch's input (RDD, behind the starved hold inverters)
against the end of the strobe pulse, which the starved delay line sets. At ngspice's own truncation
tolerance (trtol 7) and steps of up to 0.1 ns, which every bench used before, that race followed
the integrator (Z6 in the design review). The study below halved the setting until no time figure
moved by more than 10 ps. It ran on the tree of commit 5c1d8d2 with the integration parameters of
`benches/harness.py` added, nominal draws, on eight cores shared by up to twelve runs, so its
analysis times are given as Newton iterations, which do not depend on the load. `make
timestep-study` runs it again (`sweeps/timestep.toml`; each corner's name ends in its setting).

The `replica` bench (the search to its first pass, replica fixture) prints the slack of each read:
the end of the strobe pulse less RDD, both at half supply. A read passes once the slack exceeds what
the latch needs to flip: in the converged runs a falling read at ff failed at 84 ps and passed at
89, and at ss failed at 117 ps and passed at 395. The table
gives the first passing code, the slack of the falling reads at the code below it and at it, the
replica's read time and the iterations per simulated cycle.

| setting | ss: first pass | ss: falling-read slack, code 2; code 3 | ss: iterations a cycle | ff: first pass | ff: falling-read slack, code 1; code 2 | ff: iterations a cycle |
|---|---|---|---|---|---|---|
| trtol 7, steps to 0.1 ns (ngspice's default) | 2 | 258, 304 ps; not run | 617 | 1 | 146, 146 ps; not run | 639 |
| gear integration, the same steps | 3 | 210, 175 ps; 501, 475 ps | 747 | 2 | 79, 82 ps; 239, 234 ps | 749 |
| trtol 1 | 3 | 150, 122 ps; 428, 428 ps | 1171 | 1 | 102, 104 ps; not run | 1091 |
| trtol 0.5, steps to 1 ns, bypass | 3 | 118, 117 ps; 409, 401 ps | 1366 | 2 | 87, 89 ps; 231, 231 ps | 1170 |
| trtol 0.25, steps to 1 ns, bypass | 3 | 117, 116 ps; 402, 396 ps | 1743 | 2 | 81, 84 ps; 227, 226 ps | 1448 |
| trtol 0.1 | 3 | 116, 117 ps; 393, 394 ps | 2462 | 2 | 79, 82 ps; 225, 226 ps | 2146 |
| steps to 50 ps | 2 | 175, 190 ps; not run | 885 | 1 | 129, 133 ps; not run | 872 |
| steps to 25 ps | 3 | 126, 127 ps; 402, 402 ps | 1530 | 1 | 96, 98 ps; not run | 1478 |
| steps to 12.5 ps | 3 | 119, 120 ps; 398, 398 ps | 2747 | 2 | 83, 86 ps; 230, 231 ps | 2692 |
| steps to 6.25 ps | 3 | 117, 117 ps; 395, 396 ps | 5010 | 2 | 79, 82 ps; 226, 227 ps | 4947 |
| steps to 3.125 ps | 3 | 116, 117 ps; 395, 395 ps | 8572 | 2 | 78, 81 ps; 225, 225 ps | 8236 |

The replica's read time moved by 9 ps over the whole table, so the error sat in the slow starved
nodes. At ff, code 1's falling reads lie within 10 ps of what the latch needs: at trtol 0.5 one of
them passed and one failed, at 0.25 both failed. That is the one place where a code may differ
between converged settings. Between trtol 0.5 and 0.25 the bench's printed figures (the least slack
at the first pass and at the code below, the read time) moved by at most 6 ps, and between 0.25
and 0.1 by at most 4 ps. A tighter charge tolerance (chgtol 1e-16) also converged, at 1704 and 1467
iterations a cycle, and steps of 1 ns where nothing moves took 7 to 11% fewer iterations than 0.1 ns
steps with no figure moved by more than 3 ps, as device bypass took a fifth to a quarter off the
device-evaluation time.

The `readpath` bench at sf_1v71_m20C (its read deck already bounded to 40 ps steps) and the `macro`
bench at ss and ff:

| bench, figure | trtol 7 | trtol 0.5 | trtol 0.25 | trtol 0.1 | steps to 12.5 ps |
|---|---|---|---|---|---|
| readpath, sf: capture margin, sixteen columns | 0.801 ns | 0.787 ns | 0.783 ns | 0.782 ns | 0.784 ns |
| readpath, sf: read deck iterations | 5513 | 9006 | 10885 | 13825 | 13953 |
| macro, ss: code used (first pass) | 3 (2) | 4 (3) | 4 (3) | 4 (3) | 4 (3) |
| macro, ss: clock to Q; margin; margin at code 4 | 3.303; 1.000; 1.271 ns | 3.442; 1.143; 1.149 ns | 3.426; 1.141; 1.146 ns | 3.426; 1.140; 1.145 ns | not finished |
| macro, ss: pattern iterations | 26303 | 63440 | 78985 | 100107 | |
| macro, ff: code used (first pass) | 2 (1) | 3 (2) | 3 (2) | not run | 3 (2) |
| macro, ff: clock to Q; margin; margin at code 4 | 1.706; 0.429; 0.763 ns | 1.780; 0.541; 0.704 ns | 1.775; 0.539; 0.696 ns | | not finished |
| macro, ff: pattern iterations | 25497 | 52208 | 65019 | not run | |

The readpath columns ran with steps to 0.1 ns and no bypass; the macro columns from trtol 0.5 on
ran with steps to 1 ns and bypass, and its column under trtol 0.1 is trtol 0.125, run at ss only. At steps of 12.5 ps, and at trtol 0.25 and 0.1 with 0.1 ns steps, the
pattern had not finished after the bench's 30 minutes on the shared machine. The slowest read of the pattern at ss moved
17 ps between trtol 0.5 and 0.25 (its strobe, 1.498 against 1.481 ns after its latest RD), and by
under 2 ps from 0.25 to 0.125, so the pattern runs at 0.25. The waveforms show the same: in the
pattern at ss, between 4.5 and 9.5 ns after each edge, where Q0 has settled, ngspice's default
steps left Q0 ringing from point to point (170 changes of sign, 11 mV peak to peak), and the
converged run of the CI of 0fe2f36 none (0.2 mV).

The benches therefore run at trtol 0.5 with steps of up to 1 ns and device bypass, and the whole-macro
pattern at trtol 0.25 where it needs that (`RACE`, `PATTERN` and `PATTERN_TRTOL` in
`benches/harness.py`, below), and each deck keeps its own tighter bound where it has one (the model
bench's 10 and 20 ps block runs, the inputs bench's 50 ps). The read deck's 40 ps bound, which had
been set for the strobe's peak at the old tolerance, was dropped after commit 0fe2f36: at
sf_1v71_m20C, nominal, it moved the margin by 0.7 ps and the strobe peak by 0.0003 of VDD, and took
23% fewer iterations. The energy sweeps (`power`, `breakdown`, `activity`) decide no race and keep
ngspice's tolerance with bypass: the power bench at tt gave 0.561 mW there and 0.555 mW at trtol
0.5, 1.2% apart. The `delay` deck keeps its 20 ps steps, which gave, at ss_1v71_m20C and
ff_1v89_85C, figures within 3 ps (delays within 7 ps) of runs at half those steps.

**The pattern at each corner.** The pattern is the dearest run of CI (five runs of 17 to 21 CPU
minutes each), and trtol 0.25 is what ss needs. The pattern decks that the CI run of 0fe2f36 wrote,
each at the code that its search had found, were run again on 2026-12-25 with only their tolerance
changed (scratch runs, five at a time on the shared machine; the rows at 0.5 for ss and ff are the
study's runs above, on the same circuit, whose runs at 0.25 took 78985 and 65019 iterations). Times are the pattern's own figures, in ns; the largest
move is against trtol 0.25:

| corner | trtol | clock to Q | margin | margin at code 4 | RD to STB, slowest read | largest move | iterations |
|---|---|---|---|---|---|---|---|
| ss_1v71_m20C | 0.25 | 3.426 | 1.141 | 1.146 | 1.481 | | 78487 |
| ss_1v71_m20C | 0.35 | 3.436 | 1.143 | 1.147 | 1.494 | 13 ps | 70852 |
| ss_1v71_m20C | 0.5 | 3.442 | 1.143 | 1.149 | 1.498 | 17 ps | 63440 |
| sf_1v71_m20C | 0.25 | 2.663 | 0.778 | 1.038 | 1.069 | | 78500 |
| sf_1v71_m20C | 0.35 | 2.668 | 0.779 | 1.040 | 1.073 | 4 ps | 70408 |
| sf_1v71_m20C | 0.5 | 2.677 | 0.781 | 1.036 | 1.081 | 14 ps | 61939 |
| fs_1v71_m20C | 0.25 | 2.543 | 0.706 | 0.922 | 1.007 | | 72381 |
| fs_1v71_m20C | 0.35 | 2.541 | 0.706 | 0.929 | 1.004 | 7 ps | 65977 |
| fs_1v71_m20C | 0.5 | 2.553 | 0.711 | 0.929 | 1.016 | 11 ps | 59088 |
| tt_1v80_27C | 0.25 | 2.281 | 0.678 | 0.879 | 0.959 | | 69430 |
| tt_1v80_27C | 0.35 | 2.282 | 0.680 | 0.882 | 0.962 | 3 ps | 62606 |
| tt_1v80_27C | 0.5 | 2.291 | 0.684 | 0.882 | 0.968 | 10 ps | 56424 |
| ff_1v89_85C | 0.25 | 1.775 | 0.539 | 0.696 | 0.763 | | 64713 |
| ff_1v89_85C | 0.35 | 1.777 | 0.541 | 0.697 | 0.766 | 3 ps | 58862 |
| ff_1v89_85C | 0.5 | 1.780 | 0.541 | 0.704 | not printed then | 8 ps | 52208 |

The write gap moved by at most 1 ps and no bit was read wrong in any of them. The pattern therefore
runs at 0.5 at ff_1v89_85C, at 0.35 at tt_1v80_27C, sf_1v71_m20C and fs_1v71_m20C, and at 0.25 at
ss_1v71_m20C and at every corner outside this table (the 1.5 V mode's and the sweeps'). That takes
9 to 19% off the iterations at four corners, about 9 CPU minutes of CI. tt at 0.5 moved clock to Q by
9.7 ps, too near the tolerance to use. `make timestep-study` repeats these runs through the bench
(`pattern_trtol`, with the search as in CI); a change to the read path or the self-timing asks for it
again before the table is trusted.

The fight-free output latch changed the read path, so the pattern part of the study was run again on
commit 0e8894e (`signoff sim sweeps/timestep.toml macro` at the fifteen `_p05`, `_p035` and `_p025`
corners, the fourth line of `make timestep-study`; the replica, read-path and macro parts of the study
were not run again). It is the latch before its weak pull-ups of e296805, which the study has not seen.
At the tolerance that each corner uses, against 0.25, the largest move of clock to Q, the trimmed and
untrimmed margins and the margin in the slowest read was 8.2 ps at sf_1v71_m20C (0.35; margin in the
slowest read 1.114 against 1.106 ns), 7.8 ps at ff_1v89_85C (0.5; clock to Q 1.832 against 1.824 ns),
6.1 ps at tt_1v80_27C (0.35; untrimmed margin 0.906 against 0.900 ns) and 3.4 ps at fs_1v71_m20C, with the same codes (3 at ff, tt and sf, 4 at ss and fs) and no
bit wrong, so the table's choice stands. At 0.5, tt moved by 12 ps and ss by 17 ps.

**The column deck.** The `column` deck ran with steps of at most 10 ps at ngspice's tolerance, which
the study had found converged (half those steps moved its figures by 0.1 ps), and took 48 to 50 s a
corner, ten runs in CI with those of `signoff/rw_column.toml`. Run again at trtol 0.25 with steps up
to 1 ns and bypass (scratch copies of the CI decks of 0fe2f36), its access time moved by 5 ps at
ss_1v71_m20C (1.030 to 1.025 ns), 5 ps at sf_1v71_m20C and 0.3 ps at ff_1v89_85C against the 10 ps
run, with no Q error, in 17 to 19 s; at trtol 0.5 it moved by up to 11 ps. The deck now runs at
trtol 0.25 with steps up to 1 ns and bypass.

**The operating point.** The decks that start from preset states spent much of their run before the
first time step: in the CI run of 0fe2f36 the read deck of sf sample 2 took 36 of its 139 s there,
and the whole-macro energy decks about 40 s each, while the same read deck's `.op` alone took 1.6 s.
In the operating point of a transient, ngspice's CKTload holds every `.ic` node by walking the
circuit's whole node list for it in each iteration (read in ngspice's source), and these decks did
not converge by plain Newton iteration, so they spent ngspice's 100 iterations before falling back to
gmin stepping. Run to 2 ps on 2026-12-25 (scratch copies of that read deck):

| read deck, operating point | iterations | time |
|---|---|---|
| `.ic` on Q and QB of every cell, as in CI | 220 | 32.7 s |
| the same, with the option noopiter (straight to gmin stepping) | 119 | 14.0 s |
| `.ic` on Q alone | 219 | 18.4 s |
| `.ic` on Q alone, with noopiter | 118 | 8.1 s |
| `.nodeset` in place of `.ic`, with noopiter | 145 | 2.4 s, but the presets were lost: RD0 and RDR high, 47 wrong bits |

Run through, the deck with Q alone and noopiter gave the same margin (0.5976 ns), strobe peak and
errors, the same 7206 transient iterations, and no saved waveform more than 0.08 mV from the run with
both nodes preset. The pattern's operating point converged by plain Newton iteration at ss_1v71_m20C alone
(in 54 iterations in the CI run of 131de1b, 85 to 2 ps): with Q alone it took 6.8 s against 11.3 s,
and with noopiter 11.1 s. At the other four corners it fell back to gmin stepping after 199 to 311
iterations and spent 39 to 62 s before its first step (that CI run). So every bench presets a cell
on Q alone and lets its own inverters set QB (`harness.cell_preset`), and every transient of the
command benches runs with noopiter (`harness.integration`), which costs the pattern at ss a few
seconds and saves the rest tens of seconds each. Through signoff at one corner each,
the read path at sf_1v71_m20C (samples 1 and 2) gave margins of 0.6481 and 0.5976 ns with its read
deck in 88 to 90 s, against 139 s in the CI run of 0fe2f36 (with the 40 ps bound, where those two samples gave
0.6558 and 0.5878 ns: dropping the bound moved them by 8 and 10 ps, not the 0.7 ps of the nominal
run; the same deck at trtol 0.25 gave 0.5912 ns for sample 2), and the power bench
at tt_1v80_27C gave 0.56147 mW, as in that CI run, its macro deck in 194 s against 252 s.

One figure moved by more than the presets should explain. Between the CI runs of 131de1b (`.ic` on
both cell nodes, plain Newton first) and 579ebbc, the 1.5 V mode's read path at sf_1v425_m20C draw 2
went from 1.471 to 1.429 ns, and the model bench's transistor clock to Q at ss_1v71_m20C from 3.416
to 3.424 ns; every other figure of both runs moved by under 2 ps (the first three digits that the
README and datasheet print are the same but for those). In that draw RPASS, which no bench presets,
started at 1.425 V in the first run and at 0 V in the second, and the Q outputs part from the first
read on. Why the pass flag's power-up level moves a data read by 42 ps was not looked into; it is
within the row's room (the limit is 0.3 ns, the draw 1.43 ns) but it is a state that the benches do
not fix, and the next piece of work on the self-timing presets RPASS or shows why it does not matter.

**Tried for the budget and not kept** (scratch runs on 2026-12-25, the first twelve cycles of the
pattern deck at ss_1v71_m20C, or the read deck of the CI run's sf sample 2 at its code):

| change | what it gave |
|---|---|
| the read deck without its idle first cycle | the same margin and strobe peak, and no time saved (136 against 127 s on the shared machine) |
| the read deck at trtol 1 or 2 | margin 14 and 8 ps above trtol 0.5, which was 6 ps from 0.25: 0.5 stays |
| pattern with vntol 10 uV, or with abstol 10 pA too | the same iterations (24577 and 24292 against 24848) |
| pattern with reltol 2e-3 | the figures and iterations of trtol 0.5 (the truncation tolerance scales with reltol) |
| pattern with trapezoidal xmu 0.4 | 25 ps from trtol 0.25 and 30 ps from 0.125, at the iterations of 0.5 |
| pattern with gear integration at trtol 0.5 or 1 | 16 and 28 ps from 0.125, with more iterations than trapezoidal at 0.5 |
| pattern without device bypass | 16% more time (414 against 358 s, both beside other runs), the same iterations, figures within 10 ps |
| the column's energy deck at trtol 0.25 with steps to 1 ns | the ratio of same-word to alternating read energy moved from 17.61 to 17.80%; it keeps its 10 ps steps, 53 s once a run |

## Power-up states

Each bench presets the bistable nodes that it starts from, so that the operating point has one
solution. Every preset is a state that the macro must also leave from another start, and these are
the starts that were run:

| preset | where | other starts run |
|---|---|---|
| heavy and early replica bitlines (keeper latches) | high and high: power, activity, the read-path read deck | heavy low and early high: the macro bench's search; heavy high and early low: the macro pattern and the replica, read-path and model searches, all in CI; both low, with the replica latch preset high, once outside CI (below) |
| replica latch RQ | low | high, in the run with both lines low |
| data column RBL, RD and output latch (S and SB; the latch's inner nodes PU, RU, SM and RM are not preset, and the operating point finds them) | RBL high, RD and Q low: macro, power, activity, column deck | RD and Q opposite to the first datum read: the read-path read deck (CI); RD already at the first datum with Q opposite, so that the latch must take it without an RD edge: the column deck, once outside CI (below) |
| cell contents, on Q alone since commit 579ebbc (QB set by the cell's own inverters) | written by the pattern before each read; seeded random for power; the read decks' four rows | the pattern writes every row before reading it, so no read depends on them; the power and breakdown runs and the read decks read the preset words back with no bit wrong in the CI run of 579ebbc, as with both nodes preset in that of 131de1b |
| RPASS (not preset) | found by the operating point | low at power-up in every search and read deck of the CI runs of 131de1b and 579ebbc but one: the 1.5 V mode's read deck of draw 2 in the run of 131de1b started high, read right, and gave a margin 42 ps larger than the same draw started low (Time steps) |
| strobe-load latches of the fixture | low | none; they only load STB |

In the 1.5 V mode the benches preset the same states, and the starts of the table ran at the mode's
corners as well: the macro bench's search with the heavy line low and the early line high at
tt_1v50_27C, ss_1v425_m20C and ff_1v575_85C (`make low-power` on 0fe2f36 and on ea8d37a) and the read-path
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
on either. It was repeated on the fight-free latch (scratch copies of commits 0e8894e and ea8d37a
with RBL low, RD high and Q low before a first read of 1), where the latch's SB node has only its
weak pull-up, or none before e296805, from power-up until the first strobe: at tt_1v80_27C,
ss_1v71_m20C, sf_1v71_m20C and ff_1v89_85C no Q was wrong and none had moved before STB (`q_early`
0) on either.

## Runs outside CI

These runs are make targets on `sweeps/crossings.toml`, which includes the models configuration and
adds corners, except the 1.5 V mode's on `sweeps/low_power.toml`, the duty cycle's on
`sweeps/duty_cycle*.toml` and the integration study's on `sweeps/timestep.toml`; each leaves its
table under `build/sweeps/`. The input timing ran on commit 0fe2f36 at the converged integration
setting (Time steps), the duty cycle on commit 6befb44, and the 1.5 V mode and the read energy
against bit activity on commit ea8d37a, the column made final, at that setting. The crossings, the code found hot
and the pattern under mismatch ran on commit f6d0224, at ngspice's default integration, and were not
run again at the converged setting or on the final column: their codes and timing figures are those
of the old setting, which moved the code by one at ss and ff and the strobe by up to 150 ps, so they
stand as a record of that commit only. The earlier runs of the pattern under mismatch are
named in its section. Their figures are not in CI's log.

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
| energy, commit ea8d37a (fight-free latch) | 2.27 pJ | 2.83 pJ | 3.46 pJ | 4.55 pJ | 2.28 pJ | 143 fJ | 0.82 pJ | 1.88 pJ |
| energy, commit f6d0224 | 2.29 pJ | 2.97 pJ | 3.62 pJ | 4.85 pJ | 2.31 pJ | 160 fJ | 0.81 pJ | 1.87 pJ |
| energy, commit 78cdfbb | 3.35 pJ | 3.95 pJ | 4.69 pJ | 5.83 pJ | 3.36 pJ | 156 fJ | 0.95 pJ | 2.21 pJ |

**Input setup and hold** (`make input-timing`, the `inputs` bench at ss_1v71_m20C and ff_1v89_85C,
and at the 1.5 V mode's ss_1v425_m20C and ff_1v575_85C with its 20 ns clock): the control block with
both decoders and the 16 write drivers as load, with RE, WE, RA0, WA0 and WD0 moving together at
offsets from -1.0 to +0.7 ns of the rising edge in 50 ps steps, in both directions. On commit
0fe2f36, at the converged setting, the 1.8 V figures are those of commit f6d0224 at ngspice's
default: setup -0.25 ns at ss and -0.20 ns at ff for RE, WE and RA0, so those inputs may still move
just after the edge, and 0.05 ns at ss and 0.00 ns at ff for WA0 and WD0, whose latches open only
once WE is high and WE rose with them; hold 0.35 ns at ss and 0.25 ns at ff. The hold at ss is above
the 0.3 ns that the plan's rule of use gave, so the datasheet asks for 0.4 ns (T2 in the design
review). In the mode the hold is 0.50 ns at ss_1v425_m20C (RE, WE and RA0; 0.45 ns for WA0 and WD0)
and 0.30 ns at ff_1v575_85C, with setup -0.40 and 0.10 ns at ss and -0.25 and 0.00 ns at ff, so the
mode's rule of use asks for 0.6 ns of hold (Z1 in the design review).

**Clock duty cycle** (`make duty-cycle`, `sweeps/duty_cycle.toml` and `duty_cycle_low_power.toml`,
the `readpath` bench, nominal, commit 0fe2f36): the high phase shortened at ss and ff of both supply
ranges, and then the low phase. The search failed (no code passed) with a high phase of 2.5 ns at
ss_1v71_m20C, 1.0 ns at ff_1v89_85C, 5 ns at ss_1v425_m20C and 2 ns at ff_1v575_85C, and worked at
3.0, 1.5, 6 and 3 ns with the codes and margins of a 50% clock to within 3 ps at 1.8 V. Every low
phase run worked, down to 1 ns; at ss_1v425_m20C a 1 ns low phase moved the first pass from 4 to 5.
The datasheet gives the table and the rules of use (high phase at least 3.5 ns, low phase at least
1.5 ns; 7 and 2 ns in the mode). A first run of the same corners on the uncommitted tree before
0fe2f36, at trtol 0.25, gave the same codes and the same shortest phases. Run again on commit 6befb44
(the column made final), every phase that had worked worked and every one that had failed failed,
with the codes of a 50% clock at each corner and the margins within 11 ps of the 50% clock's at 1.8 V;
at ss_1v425_m20C a 1 ns low phase still moved the first pass from 4 to 5. The datasheet's table gives
that run.

**The 1.5 V mode** (`make low-power`, `sweeps/low_power.toml`, 20 ns cycle): the macro and model
benches at tt_1v50_27C, ss_1v425_m20C and ff_1v575_85C, the breakdown bench at tt_1v50_27C, the
read path at sf_1v425_m20C with ten samples, the replica search at ss_1v425_m20C with ten samples,
and the cell at 1.425 V with fifty. It ran on 2026-12-25 on commit ea8d37a (the column made final;
its code is that of e296805), schematic blocks with the drawn column extracted, on three cores beside
this work's other runs for its first 20 minutes and then beside the two-core CI run of the same code,
and exited 0; every row was met and no row failed. The earlier run, on a clone of commit 0fe2f36
before the column was made final, is in brackets where a figure moved.

| bench | figure | ff_1v575_85C | tt_1v50_27C | ss_1v425_m20C |
|---|---|---|---|---|
| macro | code used (first pass) | 3 (2) | 4 (3) | 5 (4) |
| macro | clock to Q, at most 10 ns | 2.52 ns (2.46) | 3.94 ns (3.84) | 6.93 ns (6.76) |
| macro | capture margin after trim, at least 0.3 ns | 0.745 ns (0.721) | 1.336 ns (1.312) | 2.404 ns (2.375) |
| macro | capture margin at the untrimmed code 4 | 0.970 ns (0.948) | 1.344 ns (1.316) | 1.869 ns (1.832) |
| macro | pattern bit errors; reads without a strobe; RPASS idle flips | 0; 0; 0 | 0; 0; 0 | 0; 0; 0 |
| macro | end of a write to the next write's bitlines | 0.20 ns | 0.33 ns | 0.59 ns |
| model | model against transistors, clock to Q, at most 10% | 2.4% (2.6) | 2.1% (2.5) | 1.2% (2.3) |
| model | code, transistors and model | 3 and 3 | 4 and 4 | 5 and 5 |
| model | delay step | 0.200 to 0.221 ns | 0.312 to 0.328 ns | 0.545 to 0.566 ns |

| bench | figure | result |
|---|---|---|
| breakdown, tt_1v50_27C | energy a read, same word; alternating words | 1.501 pJ; 3.122 pJ (1.519; 3.334) |
| breakdown, tt_1v50_27C | energy a changed bit; same over alternating | 101.3 fJ; 48.1% (113.5 fJ; 45.6%) |
| breakdown, tt_1v50_27C | wrong bits in the two sweeps | 0 |
| readpath, sf_1v425_m20C, 10 samples | capture margin, slowest of 16 columns, at least 0.3 ns | 1.144 to 2.135 ns, mean 1.552, sigma 0.349 (0.932 to 2.196) |
| readpath, sf_1v425_m20C, 10 samples | Q errors; reads without a strobe; first pass | 0; 0; 3 in four, 4 in six (3 in five, 4 in five) |
| replica, ss_1v425_m20C, 10 samples | first passing code, 1 to 6; reads without a strobe | 4 in all ten (3 in two, 4 in eight); 0 |
| cell, 50 samples, 1.425 V | write margin, ss and sf at -20 and 85 C, at least 200 mV | 372.2 mV (ss, 85 C) |
| cell, 50 samples, 1.425 V | hold SNM at 85 C, printed | 514.9 mV lowest |

The model bench of the first run on the fight-free latch (commit 0e8894e, before its weak pull-ups)
stopped at ff_1v575_85C with a latch of its capture deck at mid-supply (A5 in the design review);
that run is not the one above.

The run on 0fe2f36, against the same run on commit 6073baf at ngspice's default integration: the codes rose by one at tt
and by up to one under mismatch, and the macro's margins moved by up to 0.24 ns (the margin after
trim at tt, where the code rose). The cell rows are DC sweeps that the integration setting does not touch, and they
gave the figures of that run. Before the mode was decided, the replica bench at ss_1v425_m20C with a
10 ns cycle found no passing code (L1), and at sf_1v425_m20C with a 20 ns cycle found none, with 35
reads unstrobed, before the replica's write lines were each driven from TGL (L2); those runs were on
the tree of commit 849dafb with the clock period made a corner parameter, and their failure notes
give them.

## CI jobs

Each clean-clone run below is `git clone` of main into an empty folder with a copy of `shared/`
beside it, then `bash .ci/run` with an empty HOME and CI set, under `/usr/bin/time`, held to two
cores (`taskset -c 0,1`) unless the table says otherwise. The runs of 131de1b and 579ebbc were made
on 2026-12-25 on the eight-core machine with the other six cores otherwise idle, but for up to two
scratch runs of one core each beside the run of 131de1b for half an hour (the operating-point runs of
Time steps). Both ended with exit 0, SIGNOFF PASS for the 1.5 V mode's `signoff/low_power.toml`,
SIGNOFF OPEN for `signoff/reuse_window.toml` (only the two read-energy rows of the project's own, in
`signoff/pending`) and SIGNOFF PASS for `signoff/rw_column.toml`. The run of ea8d37a, the column made
final, was made the same way with `make low-power` (three jobs, pinned to cores 2 to 7) beside it
for its first 26 minutes; it ended with exit 0 and the same verdicts, with one read-energy row, the
same-word read, left in `signoff/pending`. The runs of d64fb28 and ae11fac were made on 2026-12-26 with nothing
else of the project's running beside them, the run of ae11fac on all eight cores straight after its
two-core run; each ended with exit 0 and the same verdicts as that of ea8d37a.

| run | wall time | CPU minutes | largest process |
|---|---|---|---|
| commit ae11fac (code of 06ece2f; only documents changed after it), alone | 108.8 minutes | 213 (12,646 s user, 119 s system) | 0.96 GB |
| commit ae11fac, all eight cores, alone | 34.6 minutes | 226 (13,449 s user, 136 s system) | 0.96 GB |
| commit d64fb28 (code of 06ece2f: after ea8d37a, the row-wire constants and the column deck's count), alone | 104.9 minutes | 205 (12,190 s user, 115 s system) | 0.96 GB |
| commit ea8d37a: the column made final (fight-free latch, STB edge to edge), `make low-power` on cores 2 to 7 for its first 26 minutes | 79.0 minutes | 154 (9,172 s user, 85 s system) | 0.96 GB |
| commit 7a3172b (code of ea8d37a; only documents changed after it), all eight cores, alone | 23.9 minutes | 155 (9,235 s user, 95 s system) | 0.96 GB |
| commit 579ebbc: cells preset on Q alone, every operating point from gmin stepping | 85.6 minutes | 167 (9,926 s user, 90 s system) | 0.90 GB |
| commit 6a3ddd8 (code of 579ebbc; only documents changed after it), all eight cores, alone but for one `make sim` on a fresh clone for its first 19 minutes | 26.5 minutes | 166 (9,837 s user, 102 s system) | 0.90 GB |
| commit 131de1b: long runs queued first, the column deck and the pattern at the tolerance found for them | 89.3 minutes | 174 (10,357 s user, 92 s system) | 0.90 GB |
| commit 0fe2f36, converged integration, six busy cores beside it | 117.9 minutes | 224 (13,348 s user, 107 s system) | 0.90 GB |
| commit 16560d1, all eight cores, with one `make sim` beside it | 39.8 minutes | 212 (12,579 s user, 115 s system) | 0.90 GB |
| commit 6073baf, ngspice's default integration | 92.2 minutes | 173 (10,265 s user, 113 s system) | 0.90 GB |
| commit db53d2b, ngspice's default integration, all eight cores, alone | 31.2 minutes | 154 (9,114 s user, 110 s system) | 0.90 GB |

The eight-core runs of 6a3ddd8, 7a3172b and ae11fac gave the same verdicts as their two-core runs
and exit 0; they are no measure of the budget. The head's two-core runs took 104.9 minutes (d64fb28)
and 108.8 minutes (ae11fac, the same code), above the 100 minutes that a two-core run on this
machine may take and above the 75 minutes to which it is now held; a two-core machine half again
slower would take about 163 minutes, past CI's two hours. CI's budget is therefore not met on the
head, and the budget plan below, written against 100 minutes from the run of ea8d37a, is out of date
with it. The run of ea8d37a had taken 79.0 minutes, with 13 fewer CPU minutes than that of 579ebbc
(85.6 minutes); the column's change added no bench, so most of that difference is this machine's own
speed. The run of ae11fac spent 59 CPU minutes more than that of ea8d37a, the 1.8 V benches three
tenths to four fifths more and the 1.5 V mode's, which ran first, a quarter more, though its benches
differ from ea8d37a's only in the row-wire constants and the column deck's count. As a reference of
this machine's speed, the `replica` bench at tt_1v80_27C (its search deck, 21,782 iterations), alone
on one core, took 39.9 s of ngspice time before the run of d64fb28, 35.4 s after it and 44.0 s after
the two-core run of ae11fac; on ea8d37a's code the same deck took 21,785 iterations and 30.3 s
alone, and 50.9 s beside the head's (45.3 s) on another core. How much of the 59 minutes is this
machine's speed and how much the code was not separated: no deck of the two runs was timed side by
side but this one. The same search deck of the 1.5 V mode took 25 s of load time in the run of
131de1b and 34 s in that of 579ebbc, with the same iterations and nothing else of the project's
running, so this machine's own speed moves by a third or more from run to run; these figures are
single runs.

What took 0fe2f36's 118 minutes to 131de1b's 89:

- signoff queues a bench's runs in the order in which its rows first appear. The breakdown's rows
  had come last, so its 7-minute run started after every other and ran alone with the other core
  idle; the project's own rows now put it and the read path's samples before the short runs, and
  the last runs to start are replica searches and delay decks of under a minute.
- The pattern runs at the tolerance found for each corner (Time steps): 71 ngspice minutes in place
  of 94.
- The read deck lost its 40 ps bound, and the column deck its 10 ps steps (Time steps).
- The other six cores were idle: six whole-macro runs beside the run of 0fe2f36 had slowed it, as
  the same twelve pattern cycles at ss took 358 s beside six other runs and 335 s alone.

What took 131de1b's 89 minutes to 579ebbc's 85.6: each deck's operating point, where ngspice
had spent up to a minute on its `.ic` presets (Time steps). The read path's ngspice time fell from
40.3 to 32.1 minutes; the macro's rose from 73.8 to 77.8 with the same iterations, as the machine
ran slower, which hid part of the cut.

The ngspice time by bench, summed from each run's log (its elapsed time, one run a core). The deck
benches, the Python tests, Icarus, OpenROAD and the column's DRC, LVS and extraction print no time
of their own; they are the rest of the CPU minutes.

| job | runs | ae11fac | ea8d37a | 579ebbc | 131de1b | 0fe2f36 |
|---|---|---|---|---|---|---|
| macro: search to the idle cycle after its first pass, and the pattern | 5 corners | 96.7 | 68.9 | 77.8 | 73.8 | 98.7 |
| readpath: search to the first pass, and sixteen columns read | 10 samples at sf, 3 at ff and fs | 43.3 | 29.9 | 32.1 | 40.3 | 49.3 |
| replica: search to the first pass | 10 samples at ff and ss, and tt | 18.7 | 11.3 | 12.2 | 12.3 | 12.5 |
| 1.5 V mode, readpath | 3 samples at sf_1v425_m20C | 9.1 | 7.3 | 7.9 | 7.8 | 11.9 |
| breakdown: search to the first pass, and the two read sweeps | tt | 7.3 | 5.6 | 5.9 | 7.0 | 7.3 |
| 1.5 V mode, power: own search and 20 random cycles | tt_1v50_27C | 6.1 | 4.9 | 5.4 | 5.5 | 6.8 |
| model: search, delay, latch, column and read runs | 5 corners | 8.4 | 6.1 | 5.8 | 5.2 | 7.4 |
| power: own search and 20 random cycles | tt | 5.0 | 3.6 | 3.5 | 4.2 | 4.8 |
| planted faults: toggle from RQ (replica, tt), starved delay (model, ss) | 2 | 3.2 | 1.8 | 1.4 | 2.0 | 1.9 |
| all ngspice runs of the command benches | 107 | 197.9 | 139.5 | 151.9 | 158.2 | 200.6 |
| cell, column, energy and delay decks, logic, flow, rw_column checks, Python tests, installs | | about 15 | about 15 | about 15 | about 16 | about 24 |

The pattern is still the largest job: five runs of 11 to 17 ngspice minutes in the run of ea8d37a and
14 to 21 in the two-core run of ae11fac, about two fifths of CI.

### Budget plan for the queued work

The queued work adds drawn blocks, each with DRC, LVS and extraction and rows at every corner of both
supply ranges, and a guard flag that lengthens every search. Its cost, estimated from the runs above
(a search costs 28 to 42 s, a small block deck 3 to 6 s, a whole-macro deck 3 to 17 minutes):

| work | what it adds to CI | estimate, CPU minutes |
|---|---|---|
| the column made final (STB edge to edge, a cheaper changed bit): done in ea8d37a | no new bench; `q_early` in the column deck, `tests/test_abutment.py` (under a second) | about 0: 154 CPU minutes against 167, within this machine's run-to-run speed |
| a guard flag that sees a used-up guard | every search reads the applied code four times more before it ends (about a quarter more on some 55 searches, 33 CPU minutes now), the extra hold's row on a small deck at nine corners, a planted fault on that deck | about 9 |
| the replica and delay line drawn | one analog configuration (DRC, LVS, extraction), rows on each block at nine corners on small decks, the extracted replica in every search, its heavy line's extra load drawn as read-port devices and wire (Z3), which adds about a tenth to the fixture | about 8 |
| the periphery drawn and the array assembled | one analog configuration with the array's DRC and LVS (about 4,000 devices), rows on three blocks at nine corners on small decks, the extracted decoders and write drivers in every deck, about a twentieth more on each | about 18 |

That is about 35 CPU minutes, 17 to 18 minutes held to two cores, which takes the head's
79.0 minutes to about 97, or 85.6 minutes (the run of 579ebbc, on a slower day of this machine) to
about 103. The plan therefore holds only with the cuts below,
which each piece makes before it lands, and each piece records its own two-core run against the
budget:

| cut | room, CPU minutes | cost |
|---|---|---|
| the energy sweeps (power, breakdown, activity) with steps of up to 1 ns where nothing moves, as the races already have | about 1.5 | the energy figures re-run and re-stated |
| no untrimmed reads in the pattern where the searched code is already the untrimmed code 4 (ss_1v71_m20C today); their margin is then the trimmed reads' | about 2 | one bench branch |
| the search's warm-up cut from three cycles to the one idle cycle, if the two warm-up reads guard nothing that the search's own reads at code 0 do not | about 3 | a review of what the warm-up reads were for; not yet read |
| the column's energy deck at trtol 0.25 (Time steps: the ratio moved from 17.61 to 17.80%) | under 1 | a locked row's figure moves by 0.2 points, and since ea8d37a that row has 0.7 points to its limit |

With them the estimate is about 94 minutes from the run of ea8d37a and about 100 from that of
579ebbc: at or near the budget, with no margin that these estimates could show, so the plan holds only as far as the estimates do. The queued work must therefore not add a whole-macro run, a
mismatch sample on the sixteen-column deck, or a new search in CI; its cross-temperature and
cross-supply runs go to make targets. Fewer corners, samples or rows are not a way to make room.
## Repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `generate.py` types out rw_rdec, rw_wdec, rw_column, rw_replica and the top rw_macro, which say so in their first line |
| `layout/` | `rw_column.py`, the klayout.db script that draws the column into `build/gds/`, and `plot_column.py`, which renders `doc/rw_column.png` |
| `benches/` | ngspice decks, the command benches (macro, power, breakdown, readpath, replica, model, and outside CI activity and inputs) with their shared stimulus and integration setting, and the `logic` bench's runner |
| `meas/` | raw-file reader, edge and margin measurements, the pattern, the trim search and the SNM calculation |
| `tests/` | tests of `meas/` and the benches' measurements, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the models one, the 1.5 V mode's and the drawn column's), the locked limits and the pending list |
| `rtl/` | the trim engine `rw_trim.sv` and the real-number model `rw_macro_model.sv` |
| `tb/` | the logic bench around the model, the model's read bench and the engine's reset test, for Icarus |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the trim engine (`constraint.sdc` at 1.8 V, `constraint_lp.sdc` for the 1.5 V mode), and `run.py`, which runs it and reads the slack and violations |
| `sweeps/` | the configurations of the runs outside CI: `crossings.toml` at 1.71 to 1.89 V, `low_power.toml` for the 1.5 V mode, `duty_cycle.toml` and `duty_cycle_low_power.toml` for short clock phases, `timestep.toml` for the integration study |
| `doc/` | the datasheet with its plots and their script, the design review and the failure notes |
