# reuse-window datasheet

reuse-window is a 16-word by 16-bit dual-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8). It
does one write and one read in every cycle at 100 MHz, from 1.71 to 1.89 V and -20 to 85 C, and at
50 MHz from 1.425 to 1.575 V in its low-power mode. It was
built as the sample buffer of a low-IF radio receiver, where each sample is written once and read
many times. The read bitline is never precharged, so a read spends bitline charge only in the
columns whose datum differs from the one read before. The output latches are strobed by a replica
column through a delay with a 3-bit trim code, which the trim engine `rw_trim` finds after power-up.

Every figure below says where it comes from. "Schematic" means the transistor netlists of the
control, decoder, replica and delay blocks with the drawn column extracted (capacitance only), as
CI simulates them. "Model" means the real-number SystemVerilog model. The runs are named by the
command that made them; "CI" is the clean-clone CI run of commit ea8d37a on 2026-12-25, held to two
cores, with the column made final (fight-free output latch, STB edge to edge). Since commit 0fe2f36
every race runs at the converged integration setting (README, Time steps), which moved the searched
codes and the timing figures against earlier commits; 579ebbc runs the pattern at the tolerance
found for each corner and the read deck without its 40 ps bound, which moved clock to Q and the
margins by up to 10 ps against 0fe2f36. The column made final moved the codes by one at ff, sf and fs
and clock to Q by up to 0.32 ns (sf, at the higher code) against 579ebbc.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V; 1.425 to 1.575 V in the low-power mode |
| CLK | input | clock, 100 MHz (50 MHz in the low-power mode); a cycle starts at the rising edge |
| RE | input | read enable |
| RA[3:0] | input | read address |
| WE | input | write enable |
| WA[3:0] | input | write address |
| WD[15:0] | input | write data |
| TRIM[2:0] | input | strobe delay code, from `rw_trim`; 4 untrimmed |
| Q[15:0] | output | read data, held until the next read |
| RPASS | output | 1 when the replica read of the last read cycle was captured |

Each output is specified into one kit inverter (1.26/0.64 um) and each input is driven through 200
ohms with 0.1 ns edges, as in every bench.

## Operating conditions

| quantity | min | max |
|---|---|---|
| VDD | 1.71 V | 1.89 V |
| temperature | -20 C | 85 C |
| clock frequency | | 100 MHz |

The clock may depart from a 50% duty cycle within the phases below. Every bench runs at 50%, and
`make duty-cycle` (commit 6befb44, the column made final, read-path bench, schematic with the drawn
column extracted, no mismatch; the same shortest phases as on commit 0fe2f36) shortened the high phase and then the low phase, in steps of 0.5 ns at 10 ns and 1 ns at
the low-power mode's 20 ns. The high phase is set by the pass flag: RWLEN closes its latch when CLK
falls, so the replica's read must be latched by then, and one step shorter than the table's least
no trim code passed the search, while the sixteen data columns still read right at code 7. No low
phase that was run failed at 1.8 V, down to the bench's least of 1 ns. In the mode at ss a 1 ns low
phase let the replica's toggle write run past the next rising edge, and the search settled one code
higher (6, the last that leaves a guard code).

| | ss_1v71_m20C | ff_1v89_85C | ss_1v425_m20C | ff_1v575_85C |
|---|---|---|---|---|
| clock period | 10 ns | 10 ns | 20 ns | 20 ns |
| at 50%: code used (first pass), capture margin | 4 (3), 1.188 ns | 3 (2), 0.565 ns | 5 (4), 2.40 ns (macro, low-power) | 3 (2), 0.75 ns (macro, low-power) |
| shortest high phase that works | 3.0 ns | 1.5 ns | 6 ns | 3 ns |
| code used (first pass), capture margin there | 4 (3), 1.191 ns | 3 (2), 0.564 ns | 5 (4), 2.412 ns | 3 (2), 0.759 ns |
| one step shorter | 2.5 ns, no code passes | 1.0 ns, no code passes | 5 ns, no code passes | 2 ns, no code passes |
| shortest low phase run | 1.0 ns | 1.0 ns | 1 ns | 1 ns |
| code used (first pass), capture margin there | 4 (3), 1.191 ns | 3 (2), 0.565 ns | 6 (5), 2.661 ns | 3 (2), 0.755 ns |

The clock's high phase must therefore be at least 3.5 ns and its low phase at least 1.5 ns at 1.8 V,
and at least 7 ns and 2 ns in the low-power mode: one step above the shortest working high phase,
whose pass flag was latched with almost nothing to spare, and above the shortest low phase run. None
of these phases was run under mismatch, or at sf, fs or typical. The low-power mode's other
conditions, with its 20 ns clock, are in its own section.

## Operation

All inputs pass through latches that are transparent while CLK is low and close at the rising
edge. The write address and data latches open only while WE is high, so in a cycle with WE low they
hold the last write's address and data and do not switch. A read and a write may go to different rows in the same cycle. Both take the whole 16-bit
row. Q changes only in bits whose datum differs from the last read, and holds through cycles with
RE low. Q is undefined until the first read.

```
             edge n                                  edge n+1
CLK      ____/~~~~~~~~~~~~~~~~~~~~~\___________________/~~~~
inputs   ==X=====valid======X=======================X==valid==
             |<-- hold      |                       |<-setup-|
RWL            _/~~~~~~~~~~~~~~~~~~~\_
STB                     _/~\_
Q        ================X===== data of read n ==============
             |<-- clock to Q -->|
RPASS    ===========================X== pass of read n =======
```

The rules of use are:

- Inputs must be stable from 1 ns before to 0.4 ns after the rising edge (0.6 ns in the 1.5 V mode).
- The clock's high phase must be at least 3.5 ns and its low phase at least 1.5 ns (7 ns and 2 ns
  in the 1.5 V mode; Operating conditions).
- A read of the row that is written in the same cycle returns undefined data. The model returns X
  on every bit of such a read, and no bench makes one.
- TRIM may change only in a cycle with RE low. TRIM reaches the delay line without a latch.
- Q is undefined until the first read, and RPASS until the first read cycle has ended.

## Timing

| figure | ff_1v89_85C | tt_1v80_27C | fs_1v71_m20C | sf_1v71_m20C | ss_1v71_m20C | source |
|---|---|---|---|---|---|---|
| clock to Q, searched code | 1.83 ns | 2.35 ns | 2.85 ns | 2.99 ns | 3.53 ns | schematic, CI (macro) |
| code used (first passing code) | 3 (2) | 3 (2) | 4 (3) | 4 (3) | 4 (3) | schematic, CI (macro) |
| capture margin after trim | 0.56 ns | 0.70 ns | 0.93 ns | 1.07 ns | 1.17 ns | schematic, CI (macro) |
| capture margin at the untrimmed code 4 | 0.72 ns | 0.90 ns | 0.94 ns | 1.07 ns | 1.17 ns | schematic, CI (macro) |
| RWL to RD, worse direction | 0.45 ns | 0.64 ns | 0.79 ns | 0.80 ns | 1.04 ns | extracted column, CI (column) |
| delay step, one code | 0.138 to 0.157 ns | 0.186 to 0.198 ns | 0.209 to 0.214 ns | 0.232 to 0.253 ns | 0.270 to 0.280 ns | schematic, CI (delay) |
| end of a write to the next write's bitlines | 0.13 ns | 0.19 ns | 0.23 ns | 0.25 ns | 0.29 ns | schematic, CI (macro) |
| clock to Q on the read-path fixture | 1.80 ns | 2.32 ns | 2.79 ns | 2.95 ns | 3.47 ns | schematic, CI (model bench reference) |
| clock to Q | 1.76 ns | 2.26 ns | 2.75 ns | 2.87 ns | 3.39 ns | model, CI (model bench) |

At sf_1v71_m20C and fs_1v71_m20C the code, clock to Q and capture margin after trim are those of the
search fixture, whose strobe drives sixteen schematic latches without the columns' STB wire. On the
macro's heavier strobe the replica passes the search at a lower code there, so a trimmed macro at
those corners reads with less capture margin and a shorter clock to Q than the table gives.

The macro's clock to Q is the slowest read of the pattern over 16 columns. The read-path fixture has
two columns, which is what the model is compared with.

Setup and hold of the inputs were measured on the control block with its decoders and write drivers
as load (`make input-timing` on commit 0fe2f36, schematic, 50 ps steps, the same figures as on commit
f6d0224 at ngspice's default integration), with RE, WE, RA0, WA0 and WD0 moving together. An input that changes after the edge by the setup figure below (negative) is still
taken, and one that changes later than the hold figure after the edge no longer disturbs what was
taken.

| input | setup, ss_1v71_m20C | hold, ss_1v71_m20C | setup, ff_1v89_85C | hold, ff_1v89_85C |
|---|---|---|---|---|
| RE, WE, RA0 | -0.25 ns | 0.35 ns | -0.20 ns | 0.25 ns |
| WA0, WD0, with WE rising at the same time | 0.05 ns | 0.35 ns | 0.00 ns | 0.25 ns |

The write address and data latches open only once WE is high (WLEN), so when WE rises together with
them their setup is WE's path through the enable gate and the latch: 0.05 ns before the edge at ss,
against -0.25 ns on commit 78cdfbb, whose latches were open in every cycle. The rule of use, stable
1 ns before the edge, covers both.

The hold time is set by the input latches closing after the clock buffer and the latch enable, so
the rule of use asks for 0.4 ns. The architecture had planned 0.3 ns; see T2 in the design review.
In the 1.5 V mode the latches close later, and the rule asks for 0.6 ns (its own section, Z1 in the
design review).

## Trim procedure

The strobe comes from a replica column, which is slower than a data column by a fixed allowance, and
the delay line adds one step per code. The search finds the shortest code at which the replica is
captured and uses one code more. It is run by `rtl/rw_trim.sv`, which sits between the user's RE
and the macro.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | the macro's CLK |
| rst_n | input | 1 | asynchronous reset, active low; TRIM returns to 4 |
| start | input | 1 | high at a rising edge starts a search; ignored while busy |
| re_in | input | 1 | the user's read enable |
| rpass | input | 1 | the macro's RPASS |
| re | output | 1 | the macro's RE: re_in outside a search, the search's own reads during it |
| trim | output | 3 | the macro's TRIM; 4 after reset |
| busy | output | 1 | a search is running; the user's reads are not served |
| done | output | 1 | high for one cycle when a search ends |
| failed | output | 1 | the last search found no code with a guard code above it; trim is then 7 |
| first_pass | output | 3 | the first passing code of the last search |

A search takes one idle cycle to set code 0, then for each code four replica reads and one idle
cycle in which TRIM moves to the next code. RPASS is sampled at the rising edge that ends each read.
The first code whose four reads all pass, plus one, is applied in the idle cycle that follows, so
TRIM changes only while RE is low. A first pass at code 7, or none, sets failed and leaves TRIM at
7; the macro still runs, with the capture margin of code 7. A search lasts 1 + 5 × (first pass + 1)
cycles, at most 41 cycles (410 ns).

RPASS changes only just after the falling edge of a cycle whose latched RE was high, and holds
through cycles with RE low. It tells whether the replica read of that cycle was captured, so a user
can watch it during normal reads: the replica reads on every read cycle and carries the data
columns' allowance, so at the corners it fails before a data column does. Under mismatch a
data column kept at least 0.49 ns of margin in every draw (see Mismatch).

The rules are:

1. After power-up, hold rst_n low with RE low, then start a search. Reads before the search ends
   run at the untrimmed code 4, which reads right at every corner on the schematic.
2. Search again after any change of supply.
3. Search again when RPASS reads 0 after a read. A code found at 85 C read the macro pattern right
   at -20 C at ff and ss (README, Runs outside CI, commit f6d0224, at ngspice's default integration,
   not run again since). At ss it was the code found at -20 C; at ff it was one code below it, the
   first pass at -20 C, so the guard code was used up and RPASS did not show it.
4. Do not assert rst_n during a read: TRIM would change inside that read's strobe.

The engine was synthesised and routed by the stock OpenROAD flow on sky130hd at 100 MHz (`python3
flow/run.py`, slow ss_n40C_1v60 and fast ff_100C_1v95 libraries, 5% derate): setup slack 0.962
ns, hold slack 0.135 ns against the 0.4 ns hold of the macro's inputs, and no routing violations
(CI, `flow` bench).

## Energy and power

Only a rising read bitline draws charge, so a read costs a fixed part and a part for each bit that
changes. The breakdown bench (CI, tt_1v80_27C, schematic blocks with the extracted column) reads the
sixteen rows in order with WE low, once with every row holding one word and once with the rows
alternating between a word and its complement, and meters each block group's own supply. Energy a
read:

| block group | same word | alternating words |
|---|---|---|
| replica column | 0.599 pJ | 0.599 pJ |
| control, clock and strobe | 0.817 pJ | 0.825 pJ |
| read decoder and wordline drivers | 0.626 pJ | 0.625 pJ |
| strobe delay line | 0.188 pJ | 0.188 pJ |
| write drivers and write decoder, WE low | 0.000 pJ | 0.000 pJ |
| data columns | 0.001 pJ | 2.356 pJ |
| whole macro | 2.230 pJ | 4.594 pJ |

A changed bit costs 147.7 fJ (166.4 fJ in CI of 579ebbc, before the column was made final), and a
read of the same word costs 48.6% of a read of alternating words (45.9%). The figures are from CI of
ea8d37a.
The read sweeps run at ngspice's own tolerance with device bypass, and the search that sets their
code at the converged setting (README, Time steps).
On commit f6d0224, before the replica's write lines were each driven from TGL (L2 in the design
review), the replica took 0.618 pJ and the whole macro 2.260 and 4.921 pJ. The project's own bounds
for the macro are at most 1.6 pJ for the same word, which is not met and is open in the pending
list, and at most 161 fJ a changed bit, which is met since the column was made final; the failure
note on the fixed read energy of the whole macro gives the three attempts that took the same-word
read from 3.28 pJ to 2.26 pJ, and the nine on the column that took the changed bit to 147.7 fJ. The fixed part is one row of
RWL and RWLB, the half-scale dummy row, the strobe, RWLEN, LEN and the clock, both replica bitlines
and the delay line.

The activity bench (`make energy-activity`, tt_1v80_27C, schematic with the extracted column) reads
rows in turn so that 0, 25, 50 and 100% of the bits change:

| bits changed | 0% | 25% | 50% | 100% |
|---|---|---|---|---|
| energy of a read cycle | 2.27 pJ | 2.83 pJ | 3.46 pJ | 4.55 pJ |

A straight line through all twelve reads gives 2.28 pJ a read cycle plus 143 fJ a changed bit (commit
ea8d37a, the fight-free output latch). An idle cycle costs 0.82 pJ and a write cycle with RE low
1.88 pJ. On commit f6d0224, before the column was made final, the same run gave 2.29, 2.97, 3.62 and
4.85 pJ, 2.31 pJ plus 160 fJ, 0.81 pJ idle and 1.87 pJ a write; on commit 78cdfbb, before the cut of
the fixed part, 3.36 pJ plus 156 fJ, 0.95 pJ idle and 2.21 pJ a write. The line
through reads that change different bits of different rows is not the breakdown bench's sweep, so
its figures differ from that bench's by a few percent.

![Read energy against bit activity](read_energy.png)

| power at tt_1v80_27C, 100 MHz, random data, a write and a read every cycle | 0.546 mW (CI, power bench) |
|---|---|

The column alone spends 19.3% as much on 16 reads of one word as on 16 reads of alternating
words (CI, energy deck, extracted column), against the specification's 20%: 34.6 fJ a read of the
same word (RWL 11.2, RWLB 12.3, STB 11.0) over 179.3 fJ a read of alternating words. Before the column
was made final (CI of 579ebbc) it was 17.6%, 34.4 over 195.3 fJ; the fight-free latch took 16 fJ off
the alternating read, and the ratio row bounds how much more it may lose (README, The column for the
array).

## Area

The bit cell is 4.96 um wide and 3.815 um high (18.9 um2). The drawn column, 16 cells with the
receiver, keeper and output latch, is 4.96 um wide and 70.06 um high, 347.5 um2 (the LVS run of
`signoff/rw_column.toml` in CI). The rest of the macro is not drawn. Its area below is an estimate
at 3.58 um2 a transistor, which is twice the drawn column's area per transistor before its read
port was made stronger, because logic shares fewer contacts and wells than the array does. The
stronger read port made the cell 0.42 um taller and left the periphery as it was, so the rate was
not raised with it.

| block | transistors | area | basis |
|---|---|---|---|
| 16 columns | 2800 | 5560 um2 | drawn (16 × 347.5 um2) |
| read decoder, 16 rows and the replica's half-scale row | 272 | 970 um2 | estimate |
| write decoder | 184 | 660 um2 | estimate |
| 16 write drivers with their data latches | 256 | 920 um2 | estimate |
| control | 226 | 810 um2 | estimate |
| replica | 119 | 430 um2 | estimate |
| delay line | 84 | 300 um2 | estimate |
| macro | 3941 | about 9650 um2 | 5560 um2 drawn, the rest estimated |

The trim engine is placed in the digital flow: its routed core is 60 × 60 um on sky130hd.

## Results

Every row of the specification was met in CI at each of its corners, and every row of the project's
own except the one on the whole macro's same-word read energy (Energy and power), which is open
in `signoff/pending` (CI of ea8d37a): CI ends in SIGNOFF OPEN for `signoff/reuse_window.toml` and SIGNOFF PASS for
`signoff/rw_column.toml` and for the low-power mode's `signoff/low_power.toml` (its rows are in the
mode's section).

| row | limit | result | source |
|---|---|---|---|
| clock to latched output | at most 5.0 ns | 1.83 to 3.53 ns (ss_1v71_m20C) | schematic, CI (macro) |
| pattern bit errors, searched code | 0 | 0 at all five, the first read after an out-of-step power-up counted | schematic, CI (macro) |
| capture margin after trim | at least 0.3 ns | 0.56 ns (ff_1v89_85C) to 1.17 ns | schematic, CI (macro) |
| read-bitline access | at most 2.5 ns | 0.45 to 1.04 ns (ss_1v71_m20C) | extracted column, CI (column) |
| latched Q moved before STB (own row) | 0 | 0 at all five | extracted column, CI (column) |
| write margin, 50 samples, 1.71 V | at least 200 mV | 504.5 mV (ss, 85 C) | schematic, CI (cell) |
| read energy, same word over alternating | at most 20% | 19.3% | extracted column, CI (energy) |
| power, random data | at most 1 mW | 0.546 mW | schematic, CI (power) |
| hold SNM, 50 samples, 1.71 V, 85 C (stretch) | at least 450 mV | 596.1 mV (ff) | schematic, CI (cell) |
| model against transistors, clock to Q | at most 10% | 1.6 to 2.6% (sf_1v71_m20C) | model, CI (model) |
| trim engine's logic bench, reset test | 0 failures, 0 unknown outputs | 0 and 0 | Icarus, CI (logic) |
| trim engine routed, setup and hold slack, violations | at least 0, 0 | see Trim procedure | OpenROAD, CI (flow) |
| read-path margin, slowest of 16 columns, 10 mismatch samples at sf, 3 at ff and fs | at least 0.3 ns | 0.492 ns (ff); 0.661 ns at sf | schematic, CI (readpath) |
| first passing code, 10 mismatch samples at ff and ss | 1 to 6 | 2 (ff) to 3 (ss) | schematic, CI (replica) |
| strobe peak over VDD, 10 mismatch samples at sf and 3 at ff | at least 0.95 | 1.026 | schematic, CI (readpath) |
| whole macro, energy a read of one word in every row (own row) | at most 1.6 pJ | 2.23 pJ, missed, open | schematic, CI (breakdown) |
| whole macro, energy a changed bit (own row) | at most 161 fJ | 147.7 fJ | schematic, CI (breakdown) |

The drawn column is clean in KLayout's and Magic's DRC and matches its schematic in netgen (CI,
`signoff/rw_column.toml`).

## Model

`rtl/rw_macro_model.sv` has the macro's pins and reads its parameters from a text file named by the
plusarg `+params`. Clock to Q is the sum of the measured segments: CLK to the wordline enable, the
enable to RWL, then the later of the bitline arriving at RD and the strobe (ARR, plus the delay of
the code, plus the pulse), then STB to Q. The replica passes when its datum reaches its latch before
the strobe closes. The `model` bench measures every parameter at its corner from short runs of the
replica fixture, the delay line, the output latch and one data column, and compares the model's
clock to Q with a transistor read at the code that the search fixture found:

| corner | transistors | model | difference | code, search fixture | code, model |
|---|---|---|---|---|---|
| ff_1v89_85C | 1.800 ns | 1.761 ns | 2.2% | 3 | 3 |
| tt_1v80_27C | 2.315 ns | 2.264 ns | 2.2% | 3 | 4 |
| fs_1v71_m20C | 2.793 ns | 2.747 ns | 1.6% | 4 | 4 |
| sf_1v71_m20C | 2.945 ns | 2.869 ns | 2.6% | 4 | 4 |
| ss_1v71_m20C | 3.467 ns | 3.395 ns | 2.1% | 4 | 4 |

(CI, `model` bench, commit ea8d37a.) The model reads 39 to 76 ps early at every corner. The cause was
not isolated; one candidate is the STB to Q of the column run, whose strobe comes from the bench's own
driver. Its own search lands on the search fixture's code at every corner but tt, where it finds code 4
against the fixture's 3; in CI of 579ebbc, before the column was made final, the corner that
differed was sf, and why was not looked into either time. The row compares clock to Q at the
fixture's code, at which the model runs. Its energies at tt are 0.23 pJ an idle cycle, 1.67 pJ a
read plus 139 fJ a changed bit, and 1.73 pJ a write (CI, the model bench's parameter file), against the whole macro's figures in the
activity run (Energy and power). The model's runs leave out the write decoder and the data columns'
share of the wordline load, so its energies are estimates, below the whole macro's.

## Mismatch

The capture margin is checked with the kit's device mismatch on fixed seeds. Each draw of the
`readpath` bench reads sixteen data columns, each with its own mismatch, against the replica and
delay line of the same draw, so the figure of a draw is the slowest of sixteen columns, as in the
macro. Each column reads four cells, two of them with a rising bitline. Each draw's code comes from a
search, with that draw's mismatch, on the macro bench's search fixture, whose strobe drives sixteen
schematic latches without the columns' STB wire (Timing).

| corner | draws | mean margin | sigma | least | mean less four sigma | source |
|---|---|---|---|---|---|---|
| sf_1v71_m20C | 10 | 0.847 ns | 0.131 ns | 0.661 ns | 0.32 ns | schematic, CI (readpath) |
| ff_1v89_85C | 3 | 0.522 ns | 0.029 ns | 0.492 ns | 0.41 ns | schematic, CI (readpath) |
| fs_1v71_m20C | 3 | 0.867 ns | 0.030 ns | 0.837 ns | 0.75 ns | schematic, CI (readpath) |

Three draws give only a rough sigma, so the ff and fs rows are an indication. In CI of ea8d37a, with
the column made final, the sf draws first pass at code 2 in four draws (0.661 to 0.751 ns) and at 3
in six (0.861 to 1.023 ns), which sets most of that sigma: the draws fall on two codes about 0.2 ns
apart. All three fs draws first pass at 3 and all three ff draws at 2; the replica bench gives 2 in
all ten draws at ff and 3 in all ten at ss. In CI of 579ebbc the least draws were 0.598 ns at sf,
0.485 ns at ff and 0.632 ns at fs, with nine sf draws at code 2, and the replica bench gave 1 in four
draws and 2 in six at ff. At ngspice's default setting (commit 6073baf) the least
draws were 0.653 ns at sf and 0.380 ns at ff, with the ff draws at code 1. The whole macro pattern
with mismatch (`make pattern-mismatch`, three draws besides the nominal one at ff and sf) gave 0.400
to 0.580 ns at ff and 0.702 to 0.752 ns at sf over the three draws, with no bit wrong (commit
f6d0224, at ngspice's default setting, not run again since). The write margin and hold SNM are
minima over 50 draws (Results).

## 1.5 V low-power mode

The same macro, pins and trim engine run from 1.425 to 1.575 V at half the clock rate. A read cycle
then costs about two thirds of one at 1.8 V, close to the square of the supply ratio (69%). The
figures of this section are from the schematic blocks with the drawn column extracted, as at 1.8 V:
"CI" is the mode's configuration, `signoff/low_power.toml`, in the clean-clone CI run
of commit ea8d37a, and "low-power" is `make low-power` on the same commit (README, Runs outside CI),
both with the column made final.
The mode's rows are the project's own; the specification gives the mode no rows.

| quantity | min | max |
|---|---|---|
| VDD | 1.425 V | 1.575 V |
| temperature | -20 C | 85 C |
| clock frequency | | 50 MHz |

The clock is 50 MHz and not 100 MHz. At ss_1v425_m20C the replica's latch needs its strobe 5.3 to
5.8 ns after the clock, while RWLEN closes the pass flag's latch when CLK falls, 5 ns into a 10 ns
cycle, so no trim code passes the search; and a read there needs 6.8 ns from the clock to Q, more
than half a 10 ns cycle (L1 in the design review). The 3-bit code covers both supplies: the latest
first pass of the mode, at ss_1v425_m20C, is 4 in every draw under mismatch, and the earliest of both
supplies is at ff_1v89_85C, 2 in every draw: both inside the usable 1 to 6, with the guard code above.

To enter the mode, or to leave it:

1. Take the user's RE (`re_in`) low and wait until no search is running (`busy` low).
2. Entering: bring CLK to 50 MHz, then lower VDD into 1.425 to 1.575 V. Leaving: raise VDD into
   1.71 to 1.89 V, then raise CLK to 100 MHz. No other clock rate was simulated in either range.
3. Start a search (`start` high at a rising edge) with RE still low, and read again once `done` has
   pulsed. This is rule 2 of the trim procedure: the code found at one supply is not the code of the
   other (ss: code 4 at 1.71 V, 5 at 1.425 V).

A ramp of VDD between the two ranges was not simulated; the cell's hold SNM at 1.425 V is below,
and at 1.71 V in Results. No write or read may be made while VDD is outside both ranges.

Timing at 50 MHz:

| figure | ff_1v575_85C | tt_1v50_27C | ss_1v425_m20C | sf_1v425_m20C | source |
|---|---|---|---|---|---|
| clock to Q, searched code | 2.52 ns | 3.94 ns | 6.93 ns | not run | schematic, low-power (macro) |
| code used (first passing code) | 3 (2) | 4 (3) | 5 (4) | 4 to 5 (3 to 4), three draws | schematic, low-power (macro); CI (readpath) at sf |
| capture margin after trim | 0.75 ns | 1.34 ns | 2.40 ns | 1.33 to 1.77 ns, three draws | schematic, low-power (macro); CI (readpath) at sf |
| capture margin at the untrimmed code 4 | 0.97 ns | 1.34 ns | 1.87 ns | | schematic, low-power (macro) |
| delay step, one code | 0.200 to 0.221 ns | 0.312 to 0.328 ns | 0.545 to 0.566 ns | | schematic, low-power (model bench's delay run) |
| end of a write to the next write's bitlines | 0.20 ns | 0.33 ns | 0.59 ns | | schematic, low-power (macro) |
| clock to Q on the read-path fixture | 2.49 ns | 3.88 ns | 6.77 ns | | schematic, low-power (model bench reference) |
| clock to Q | 2.43 ns | 3.80 ns | 6.69 ns | | model, low-power (model bench) |

The clock-to-Q budget of the slowest read (macro bench):

| segment | ff_1v575_85C | tt_1v50_27C | ss_1v425_m20C |
|---|---|---|---|
| CLK pin to RWLEN | 0.25 ns | 0.32 ns | 0.44 ns |
| RWLEN to the selected RWL | 0.26 ns | 0.34 ns | 0.53 ns |
| RWL to the latest RD | 0.68 ns | 1.10 ns | 2.38 ns |
| latest RD to STB (margin in that read) | 1.07 ns | 1.79 ns | 2.96 ns |
| STB to Q | 0.26 ns | 0.38 ns | 0.63 ns |

The input latches close later at the mode's supply, because the clock buffer and the latch enable
slow with it (CLK pin to RWLEN 0.44 ns at ss_1v425_m20C against 0.29 ns at ss_1v71_m20C). Setup and
hold were measured as at 1.8 V (`make input-timing` on commit 0fe2f36, `inputs` bench, 50 ps
offsets, RE, WE, RA0, WA0 and WD0 moving together). At
ss_1v425_m20C an input that changes 0.45 ns after the edge still upsets RE, WE and RA0, and from
0.50 ns none, so the mode's rule of use asks for inputs stable until 0.6 ns after the rising edge.
The setup part of the rule stays at 1 ns before the edge.

| input | setup, ss_1v425_m20C | hold, ss_1v425_m20C | setup, ff_1v575_85C | hold, ff_1v575_85C |
|---|---|---|---|---|
| RE, WE, RA0 | -0.40 ns | 0.50 ns | -0.25 ns | 0.30 ns |
| WA0, WD0, with WE rising at the same time | 0.10 ns | 0.45 ns | 0.00 ns | 0.30 ns |

The trim engine, as routed for 1.8 V, is timed again by the `flow` bench at the kit's ss_n40C_1v40
and ff_100C_1v65 libraries, with a 20 ns clock, the mode's 0.6 ns hold on RE and TRIM, and RPASS
valid by 11.5 ns and held until 10.0 ns (`flow/constraint_lp.sdc`, 5% derate). See the mode's table
of rows for its slack.

The margin after trim is longer than at 1.8 V because the replica's allowance past the data columns
is counted in delay steps, and a step at ss_1v425_m20C is twice one at ss_1v71_m20C. That allowance,
2.96 ns from the latest RD to STB, is what lifts clock to Q at ss above 5 ns: the columns' latest RD
comes 3.34 ns after the clock.

Energy a read at tt_1v50_27C (breakdown bench, the same sweeps as at 1.8 V, low-power), beside the
1.8 V figures (CI):

| block group | same word, 1.5 V | same word, 1.8 V | alternating, 1.5 V | alternating, 1.8 V |
|---|---|---|---|---|
| replica column | 0.410 pJ | 0.599 pJ | 0.410 pJ | 0.599 pJ |
| control, clock and strobe | 0.541 pJ | 0.817 pJ | 0.545 pJ | 0.825 pJ |
| read decoder and wordline drivers | 0.430 pJ | 0.626 pJ | 0.430 pJ | 0.625 pJ |
| strobe delay line | 0.119 pJ | 0.188 pJ | 0.119 pJ | 0.188 pJ |
| write drivers and write decoder, WE low | 0.000 pJ | 0.000 pJ | 0.000 pJ | 0.000 pJ |
| data columns | 0.001 pJ | 0.001 pJ | 1.618 pJ | 2.356 pJ |
| whole macro | 1.501 pJ | 2.230 pJ | 3.122 pJ | 4.594 pJ |

At 1.5 V a read of the same word costs 67.3% of one at 1.8 V, a read of alternating words 68.0%,
and a changed bit 101.3 fJ against 147.7 fJ (68.6%); the square of the supply ratio is 69.4%. The
same word costs 48.1% of alternating words, against 48.6% at 1.8 V, and no bit was read wrong in
either sweep.

| power, random data, one write and one read every cycle | 1.5 V, 50 MHz, tt_1v50_27C | 1.8 V, 100 MHz, tt_1v80_27C |
|---|---|---|
| power | 0.184 mW (CI, power bench) | 0.546 mW (CI, power bench) |
| energy of a cycle (power times period) | 3.68 pJ | 5.46 pJ |

Power falls with the clock as well as with the supply, so the energy of a cycle is the fairer
comparison: a cycle at 1.5 V costs 67.5% of one at 1.8 V (3.683 against 5.456 pJ). No bit was read wrong in the 1.5 V power
run.

Cell at 1.425 V, 50 fixed-seed mismatch draws (cell deck, low-power): the write margin is at least
372.2 mV (ss, 85 C) over ss and sf at -20 and 85 C, against 200 mV; the hold SNM at 85 C is at
least 514.9 mV (sf), 529.7 mV at ff and 556.2 mV at tt.

Model: the model bench measures the model's parameters at the mode's corners from the same block
runs as at 1.8 V, with the clock period of the corner.

| corner | transistors | model | difference | code, search fixture | code, model |
|---|---|---|---|---|---|
| ff_1v575_85C | 2.488 ns | 2.427 ns | 2.4% | 3 | 3 |
| tt_1v50_27C | 3.878 ns | 3.797 ns | 2.1% | 4 | 4 |
| ss_1v425_m20C | 6.770 ns | 6.691 ns | 1.2% | 5 | 5 |

Mismatch: at sf_1v425_m20C the `readpath` bench (sixteen data columns against the
replica and delay line of each draw, ten fixed-seed draws, low-power) gave a capture margin of
1.144 to 2.135 ns, mean 1.552 ns and sigma 0.349 ns, with no Q wrong, first passing code 3 in four
draws and 4 in six, and a strobe peak of 1.044 to 1.053 of VDD. CI runs the first three of these
draws, which gave 1.333, 1.452 and 1.766 ns (1.171, 1.429 and 1.564 ns in CI of 579ebbc, before the
column was made final). The draws fall on two codes about 0.55 ns apart, which sets much of that
sigma, so mean less four sigma (0.16 ns) is no bound on a margin whose least draw is 1.144 ns. The
`replica` bench at ss_1v425_m20C, the mode's latest first pass, gave 4 in all ten draws (3 in two
and 4 in eight on commit 0fe2f36), with every read strobed (low-power); at ff_1v89_85C, the earliest
of both supplies, it gives 2 in all ten draws (CI). The code used at ss_1v425_m20C is then 5, with
two codes of the 3-bit range above it.

| row of the mode | limit | result | source |
|---|---|---|---|
| pattern bit errors, searched code | 0 | 0 at ff_1v575_85C, tt_1v50_27C and ss_1v425_m20C | schematic, low-power (macro) |
| capture margin after trim | at least 0.3 ns | 0.75 ns (ff_1v575_85C) to 2.40 ns | schematic, low-power (macro) |
| first passing code | 1 to 6 | 2 (ff) to 4 (ss) | schematic, low-power (macro) |
| clock to Q | at most 10 ns, half the cycle | 2.52 to 6.93 ns (ss_1v425_m20C) | schematic, low-power (macro) |
| reads without a strobe, replica powered up out of step | 0 | 0 at all three | schematic, low-power (macro) |
| read-path margin, slowest of 16 columns, 3 draws at sf_1v425_m20C | at least 0.3 ns | 1.333 ns | schematic, CI (readpath) |
| the same, 10 draws | at least 0.3 ns | 1.144 ns | schematic, low-power (readpath) |
| read-path Q errors; reads without a strobe | 0; 0 | 0; 0 in ten draws | schematic, CI and low-power (readpath) |
| read-path first passing code | 1 to 6 | 3 to 4 in CI's three draws and in ten | schematic, CI and low-power (readpath) |
| replica first passing code, 10 draws at ss_1v425_m20C | 1 to 6 | 4 in all ten | schematic, low-power (replica) |
| write margin, 50 draws, 1.425 V, ss and sf at -20 and 85 C | at least 200 mV | 372.2 mV (ss, 85 C) | schematic, low-power (cell) |
| hold SNM, 50 draws, 1.425 V, 85 C | printed | 514.9 mV (sf) | schematic, low-power (cell) |
| whole macro, energy a read of the same word | printed | 1.501 pJ | schematic, low-power (breakdown) |
| whole macro, energy a changed bit | printed | 101.3 fJ | schematic, low-power (breakdown) |
| wrong bits in the energy sweeps | 0 | 0 | schematic, low-power (breakdown) |
| power, random data, 50 MHz | printed | 0.184 mW | schematic, CI (power) |
| wrong bits in the power run | 0 | 0 | schematic, CI (power) |
| model against transistors, clock to Q | at most 10% | 1.2 to 2.4% | model, low-power (model) |
| trim engine routed, 50 MHz, setup and hold slack | at least 0 | 3.491 and 0.059 ns | OpenROAD, CI (flow) |

Every row of the mode was met; the configuration ends in SIGNOFF PASS in CI. The cold runs of the
write rows also print the hold SNM at -20 C, which is lower at sf than at 85 C: 477.3 mV at
sf_1v425_m20C (low-power, cell deck); the mode's hold row, as the specification's, is at 85 C.

## Open items

- Only the column is drawn; the area of the rest of the macro is an estimate.
- With the column made final the search fixture's first passing code rose by one at ff (2 in
  every draw), sf and fs (Timing), and the code used at ss_1v425_m20C is 5. The model's own search
  lands one code above the search fixture's at tt (Model).
- CI at the converged integration setting took 104.9 and 108.8 minutes held to two cores on
  commits d64fb28 and ae11fac (79.0 on ea8d37a, 85.6 on 579ebbc), above the 100-minute budget and
  the 75 minutes to which a two-core run is now held; the README's budget plan (CI jobs) is out of
  date.
- In the low-power mode, a ramp of VDD between the two supply ranges was not simulated, and the
  whole-macro pattern, energy, replica, cell and model rows run outside CI (`make low-power`); CI
  carries the mode's read path at sf_1v425_m20C and its power.
- The whole macro's read energy misses the project's own bound for a read of one word in every
  row: 2.23 pJ against 1.6 pJ (Energy and power). A changed bit, 147.7 fJ, meets its bound.
- The column's read-energy ratio is 19.3% against the specification's 20%; a cheaper changed bit
  would have to cut the same-word read with it.
- The crossings, the code found hot and used cold and the pattern under mismatch were last run at
  ngspice's default integration (commit f6d0224) and not again.

## Plots

![Clock to Q per corner](clock_to_q.png)

![Delay against trim code per corner](delay_codes.png)

![Cell hold butterfly](butterfly.png)

![The drawn column](rw_column.png)

The plots are made by `make plots` (`doc/plot_datasheet.py`) from the run folders of the CI run
(`build/signoff/reuse_window/spec`) and of `make energy-activity`, and `doc/rw_column.png` by
`layout/plot_column.py`. The clock-to-Q, delay-code and butterfly plots were redrawn from the CI run
of commit 0fe2f36, again from that of 579ebbc, and with the read-energy plot from the CI run of
ea8d37a and `make energy-activity` on the same commit.
