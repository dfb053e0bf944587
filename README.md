# reuse-window

reuse-window is a 16-word by 16-bit dual-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8 only)
for the sample buffer of a low-IF radio receiver. It does one write and one read in every cycle at
100 MHz from 1.71 to 1.89 V and -20 to 85 C. The array uses the 10T non-precharge cell: a 6T core
with an inverter and a transmission gate onto a single-ended read bitline that is never precharged.
A read therefore spends bitline charge only when its datum differs from the one read before, and a
weak keeper in each receiver holds the bitline between reads. Oversampled radio samples rarely
change between neighbouring reads, which is where the energy is saved.

The latch strobe comes from a replica column through a current-starved delay with a 3-bit trim code,
found by a search on the replica itself.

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

Every figure below is from the schematic: no block is drawn yet. The macro, column and energy
figures come from `signoff sim` runs of this design on 2026-12-23 (macro at all five corners in one
run, `signoff sim signoff/reuse_window.toml macro -j 5`; column and energy at tt and ss); the power,
delay and cell figures come from the CI run recorded below, which gave the same macro, column and
energy figures.

| row | limit | tt_1v80_27C | worst corner | bench |
|---|---|---|---|---|
| clock edge to latched output | at most 5.0 ns | 2.18 ns | 4.21 ns (ss_1v71_m20C) | macro |
| pattern bit errors | 0 | 0 | 0 at all five | macro |
| capture margin after trim | at least 0.3 ns | 0.82 ns | 0.52 ns (ff_1v89_85C) | macro |
| capture margin at the untrimmed code 4 | printed | 0.99 ns | 0.85 ns (ff_1v89_85C) | macro |
| first passing trim code | 1 to 6 | 2 | 1 (ff) to 5 (ss) | macro |
| RPASS changes in idle cycles | 0 | 0 | 0 at all five | macro |
| read-bitline access, worse polarity | at most 2.5 ns | 0.64 ns | 1.32 ns (ss_1v71_m20C) | column |
| read energy, same word over alternating | at most 20% | 16.5% | tt only | energy |
| power, random data | at most 1 mW | 0.44 mW | tt only | power |
| delay step, one trim code | 0.10 to 0.30 ns | 0.186 to 0.198 ns | 0.138 (ff) to 0.281 ns (ss) | delay |
| write margin, 50 samples, 1.71 V | at least 200 mV | | 504.5 mV (ss, 85 C) | cell |
| hold SNM, 50 samples, 1.71 V, 85 C (stretch) | at least 450 mV | | 596.1 mV (ff) | cell |

At tt the energy bench gives 22.2 fJ for a read that keeps its datum (6.1 fJ RWL, 7.2 fJ RWLB,
8.8 fJ STB, the column itself under 0.1 fJ) and 134.6 fJ for one that changes it. The drivers in
that deck are minimum inverters for one column's share of a row, so their own drain charge is
counted in full.

The clock-to-Q budget of the slowest read (macro bench):

| segment | tt_1v80_27C | ss_1v71_m20C |
|---|---|---|
| CLK pin to RWLEN | 0.26 ns | 0.32 ns |
| RWLEN to the selected RWL | 0.16 ns | 0.21 ns |
| RWL to the latest RD | 0.63 ns | 1.31 ns |
| latest RD to STB (margin in that read) | 0.97 ns | 2.15 ns |
| STB to Q | 0.16 ns | 0.22 ns |

The margin is larger at ss than the plan's 1.2 ns because the replica's rising bitline slows 3.6
times from ff to ss while a delay step only doubles, and code 0 must still fail at ff. The search
then lands on code 6 at ss (first pass at 5).

## Building and testing

The test command, which CI runs on a clean clone:

    make check

It installs the Python packages (numpy, scipy, pytest), runs the Python tests, checks that the
generated netlists match `spice/generate.py`, runs `signoff run` on each configuration in `signoff/`
and prints `signoff/pending`. `make sim` runs the whole macro at typical, and `make test` only the
Python tests. Each target installs what it needs on a fresh machine.

`signoff` is a required tool, installed on the machine and not part of this repository. Its last
line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

The command benches (`benches/macro.py`, `benches/power.py`) write a `.spiceinit` into their run
folder that sets ngspice's `hsa` compatibility mode and its SKY130 option, as signoff does for its
own decks. Without it the expansion of the macro's 4,000 kit devices took 271 s of a run; with it,
12 s. A short search fixture gave the same edges to 0.1 ps either way. The macro transient uses KLU:
on the pattern deck at tt it took 469 s of analysis against 795 s with the default sparse solver
(one thread each, run side by side on this machine).

## CI jobs

CPU minutes are from the CI run of 2026-12-23 on a clean clone (`bash .ci/run`, 8 cores, 11.7
minutes of wall time and 74 CPU minutes in all). The macro figures are ngspice's own elapsed times;
the others are taken from the times of each run folder's files.

| job | runs | CPU minutes |
|---|---|---|
| Python tests and the netlist check | 1 | under 0.1 |
| macro: search fixture (1.9 to 2.1 minutes) and pattern (8.2 to 9.5 minutes) | 5 corners | 56 |
| power: own search and 20 random cycles | tt | 8 |
| cell: write margin and hold SNM, 50 samples each | 300 | 10 |
| column | 5 corners | 3 |
| energy | tt | 1 |
| delay | 5 corners | 0.5 |

The longest single transient is the macro pattern at sf_1v71_m20C, 9.5 minutes on one thread.

## Repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `generate.py` types out rw_rdec, rw_wdec, rw_column, rw_replica and the top rw_macro, which say so in their first line |
| `benches/` | ngspice decks and the two command benches with their shared stimulus |
| `meas/` | raw-file reader, edge and margin measurements, the pattern, the trim search and the SNM calculation |
| `tests/` | tests of `meas/`, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the failure notes |
