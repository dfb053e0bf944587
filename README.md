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

Figures are from the schematic (no block is drawn yet) at tt_1v80_27C, from `signoff sim` runs of
the benches named, on the netlists of this commit. The other corners run in CI, and what they miss
stands in `signoff/pending` with its figure.

| row | limit | figure | bench |
|---|---|---|---|
| clock edge to latched output | at most 5.0 ns | 2.08 ns | macro |
| pattern bit errors | 0 | 0 | macro |
| capture margin after trim | at least 0.3 ns | 0.66 ns | macro |
| capture margin at the untrimmed code 4 | printed | 0.84 ns | macro |
| first passing trim code (code used) | 1 to 6 | 2 (3) | macro |
| RPASS changes in idle cycles | 0 | 0 | macro |
| read-bitline access, worse polarity | at most 2.5 ns | 0.63 ns | column |
| read energy, same word over alternating | at most 20% | 16.3% (21.3 and 130.8 fJ a read) | energy |
| power, random data | at most 1 mW | POWER_MW | power |
| delay step, one trim code | 0.10 to 0.30 ns | DELAY_STEPS | delay |

The clock-to-Q budget of the slowest read at tt (macro bench, schematic) is 0.26 ns from CLK to
RWLEN, 0.16 ns to the selected RWL, 0.62 ns to the latest RD, 0.87 ns of margin to the strobe in that
read, and 0.18 ns from STB to Q.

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
folder that sets ngspice's `hsa` compatibility mode and its SKY130 option. Without it the expansion of
the macro's 4,000 kit devices took 271 s of a run; with it, 12 s. A short search fixture gave the
same edges to 0.1 ps either way.

## CI jobs

| job | runs | CPU minutes |
|---|---|---|
| CI_TABLE | | |

## Repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `generate.py` types out rw_rdec, rw_wdec, rw_column, rw_replica and the top rw_macro, which say so in their first line |
| `benches/` | ngspice decks and the two command benches with their shared stimulus |
| `meas/` | raw-file reader, edge and margin measurements, the pattern, the trim search and the SNM calculation |
| `tests/` | tests of `meas/`, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the failure notes |
