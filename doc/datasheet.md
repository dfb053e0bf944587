# reuse-window datasheet

reuse-window is a 16-word by 16-bit dual-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8). It
does one write and one read in every cycle at 100 MHz, from 1.71 to 1.89 V and -20 to 85 C. It was
built as the sample buffer of a low-IF radio receiver, where each sample is written once and read
many times. The read bitline is never precharged, so a read spends bitline charge only in the
columns whose datum differs from the one read before. The output latches are strobed by a replica
column through a delay with a 3-bit trim code, which the trim engine `rw_trim` finds after power-up.

Every figure below says where it comes from. "Schematic" means the transistor netlists of the
control, decoder, replica and delay blocks with the drawn column extracted (capacitance only), as
CI simulates them. "Model" means the real-number SystemVerilog model. The runs are named by the
command that made them; "CI" is the clean-clone CI run of commit f6d0224 on 2026-12-24.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| CLK | input | clock, 100 MHz; a cycle starts at the rising edge |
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

Every bench runs the clock at 10 ns with a 50% duty cycle, and no other duty cycle was simulated.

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

- Inputs must be stable from 1 ns before to 0.4 ns after the rising edge.
- A read of the row that is written in the same cycle returns undefined data. The model returns X
  on every bit of such a read, and no bench makes one.
- TRIM may change only in a cycle with RE low. TRIM reaches the delay line without a latch.
- Q is undefined until the first read, and RPASS until the first read cycle has ended.

## Timing

| figure | ff_1v89_85C | tt_1v80_27C | fs_1v71_m20C | sf_1v71_m20C | ss_1v71_m20C | source |
|---|---|---|---|---|---|---|
| clock to Q, searched code | 1.71 ns | 2.43 ns | 2.73 ns | 2.82 ns | 3.30 ns | schematic, CI (macro) |
| code used (first passing code) | 2 (1) | 3 (2) | 3 (2) | 3 (2) | 3 (2) | schematic, CI (macro) |
| capture margin after trim | 0.43 ns | 0.78 ns | 0.80 ns | 0.88 ns | 1.00 ns | schematic, CI (macro) |
| capture margin at the untrimmed code 4 | 0.81 ns | 0.95 ns | 0.96 ns | 1.06 ns | 1.27 ns | schematic, CI (macro) |
| RWL to RD, worse direction | 0.44 ns | 0.63 ns | 0.78 ns | 0.80 ns | 1.03 ns | extracted column, CI (column) |
| delay step, one code | 0.138 to 0.157 ns | 0.186 to 0.198 ns | 0.209 to 0.214 ns | 0.232 to 0.253 ns | 0.270 to 0.280 ns | schematic, CI (delay) |
| end of a write to the next write's bitlines | 0.11 ns | 0.17 ns | 0.20 ns | 0.20 ns | 0.24 ns | schematic, CI (macro) |
| clock to Q on the read-path fixture | 1.67 ns | 2.31 ns | 2.56 ns | 2.67 ns | 3.16 ns | schematic, CI (model bench reference) |
| clock to Q | 1.61 ns | 2.25 ns | 2.51 ns | 2.60 ns | 3.07 ns | model, CI (model bench) |

The macro's clock to Q is the slowest read of the pattern over 16 columns. The read-path fixture has
two columns, which is what the model is compared with.

Setup and hold of the inputs were measured on the control block with its decoders and write drivers
as load (`make input-timing` on commit f6d0224, schematic, 50 ps steps), with RE, WE, RA0, WA0 and WD0
moving together. An input that changes after the edge by the setup figure below (negative) is still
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
data column kept at least 0.40 ns of margin in every draw (see Mismatch).

The rules are:

1. After power-up, hold rst_n low with RE low, then start a search. Reads before the search ends
   run at the untrimmed code 4, which reads right at every corner on the schematic.
2. Search again after any change of supply.
3. Search again when RPASS reads 0 after a read. A code found at 85 C read the macro pattern right
   at -20 C at ff and ss (README, Runs outside CI, commit f6d0224). At ss it was the code found at
   -20 C; at ff it was one code below it, the first pass at -20 C, so the guard code was used up and
   RPASS did not show it.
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
| replica column | 0.618 pJ | 0.618 pJ |
| control, clock and strobe | 0.792 pJ | 0.798 pJ |
| read decoder and wordline drivers | 0.662 pJ | 0.662 pJ |
| strobe delay line | 0.187 pJ | 0.186 pJ |
| write drivers and write decoder, WE low | 0.000 pJ | 0.000 pJ |
| data columns | 0.001 pJ | 2.656 pJ |
| whole macro | 2.260 pJ | 4.921 pJ |

A changed bit costs 166 fJ, and a read of the same word costs 45.9% of a read of alternating words.
The project's own bounds for the macro, at most 1.6 pJ for the same word and at most 161 fJ a changed
bit, are not met; both are open in the pending list, and the failure note on the fixed read energy
of the whole macro gives the three attempts that took the same-word read from 3.28 pJ to 2.26 pJ. The fixed part is one row of
RWL and RWLB, the half-scale dummy row, the strobe, RWLEN, LEN and the clock, both replica bitlines
and the delay line.

The activity bench (`make energy-activity`, tt_1v80_27C, schematic with the extracted column) reads
rows in turn so that 0, 25, 50 and 100% of the bits change:

| bits changed | 0% | 25% | 50% | 100% |
|---|---|---|---|---|
| energy of a read cycle | 2.29 pJ | 2.97 pJ | 3.62 pJ | 4.85 pJ |

A straight line through all twelve reads gives 2.31 pJ a read cycle plus 160 fJ a changed bit (commit
f6d0224). An idle cycle costs 0.81 pJ and a write cycle with RE low 1.87 pJ. On commit 78cdfbb,
before the cut, the same run gave 3.36 pJ plus 156 fJ, 0.95 pJ idle and 2.21 pJ a write. The line
through reads that change different bits of different rows is not the breakdown bench's sweep, so
its figures differ from that bench's by a few percent.

![Read energy against bit activity](read_energy.png)

| power at tt_1v80_27C, 100 MHz, random data, a write and a read every cycle | 0.562 mW (CI, power bench) |
|---|---|

The column alone spends 17.6% as much on 16 reads of one word as on 16 reads of alternating
words (CI, energy deck, extracted column), against the specification's 20%.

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
| replica | 117 | 420 um2 | estimate |
| delay line | 84 | 300 um2 | estimate |
| macro | 3939 | about 9640 um2 | 5560 um2 drawn, the rest estimated |

The trim engine is placed in the digital flow: its routed core is 60 × 60 um on sky130hd.

## Results

Every row of the specification was met in CI at each of its corners, and every row of the project's
own except the two on the whole macro's read energy (Energy and power), which are open in
`signoff/pending`: CI ends in SIGNOFF OPEN for `signoff/reuse_window.toml` and SIGNOFF PASS for
`signoff/rw_column.toml`.

| row | limit | result | source |
|---|---|---|---|
| clock to latched output | at most 5.0 ns | 1.71 to 3.30 ns (ss_1v71_m20C) | schematic, CI (macro) |
| pattern bit errors, searched code | 0 | 0 at all five, the first read after an out-of-step power-up counted | schematic, CI (macro) |
| capture margin after trim | at least 0.3 ns | 0.43 ns (ff_1v89_85C) to 1.00 ns | schematic, CI (macro) |
| read-bitline access | at most 2.5 ns | 0.44 to 1.03 ns (ss_1v71_m20C) | extracted column, CI (column) |
| write margin, 50 samples, 1.71 V | at least 200 mV | 504.5 mV (ss, 85 C) | schematic, CI (cell) |
| read energy, same word over alternating | at most 20% | 17.6% | extracted column, CI (energy) |
| power, random data | at most 1 mW | 0.562 mW | schematic, CI (power) |
| hold SNM, 50 samples, 1.71 V, 85 C (stretch) | at least 450 mV | 596.1 mV (ff) | schematic, CI (cell) |
| model against transistors, clock to Q | at most 10% | 2.1 to 3.3% (ff_1v89_85C) | model, CI (model) |
| trim engine's logic bench, reset test | 0 failures, 0 unknown outputs | 0 and 0 | Icarus, CI (logic) |
| trim engine routed, setup and hold slack, violations | at least 0, 0 | see Trim procedure | OpenROAD, CI (flow) |
| read-path margin, slowest of 16 columns, 10 mismatch samples at sf, 3 at ff and fs | at least 0.3 ns | 0.410 ns (ff); 0.609 ns at sf | schematic, CI (readpath) |
| first passing code, 10 mismatch samples at ff and ss | 1 to 6 | 1 (ff) to 3 (ss) | schematic, CI (replica) |
| strobe peak over VDD, 3 mismatch samples at ff and sf | at least 0.95 | 0.997 | schematic, CI (readpath) |
| whole macro, energy a read of one word in every row (own row) | at most 1.6 pJ | 2.26 pJ, missed, open | schematic, CI (breakdown) |
| whole macro, energy a changed bit (own row) | at most 161 fJ | 166 fJ, missed, open | schematic, CI (breakdown) |

The drawn column is clean in KLayout's and Magic's DRC and matches its schematic in netgen (CI,
`signoff/rw_column.toml`).

## Model

`rtl/rw_macro_model.sv` has the macro's pins and reads its parameters from a text file named by the
plusarg `+params`. Clock to Q is the sum of the measured segments: CLK to the wordline enable, the
enable to RWL, then the later of the bitline arriving at RD and the strobe (ARR, plus the delay of
the code, plus the pulse), then STB to Q. The replica passes when its datum reaches its latch before
the strobe closes. The `model` bench measures every parameter at its corner from short runs of the
replica fixture, the delay line, the output latch and one data column, and compares the model's
clock to Q with a transistor read at the code that the transistor search found:

| corner | transistors | model | difference | code, transistors | code, model |
|---|---|---|---|---|---|
| ff_1v89_85C | 1.669 ns | 1.615 ns | 3.3% | 2 | 2 |
| tt_1v80_27C | 2.311 ns | 2.253 ns | 2.5% | 3 | 3 |
| fs_1v71_m20C | 2.560 ns | 2.507 ns | 2.1% | 3 | 3 |
| sf_1v71_m20C | 2.668 ns | 2.600 ns | 2.5% | 3 | 3 |
| ss_1v71_m20C | 3.160 ns | 3.073 ns | 2.8% | 3 | 3 |

(CI, `model` bench.) The model reads 53 to 87 ps early at every corner. The cause was not isolated;
one candidate is the STB to Q of the column run, whose strobe comes from the bench's own driver. Its own search lands on the transistors' code at every
corner. Its energies at tt are 0.42 pJ an idle cycle, 1.59 pJ a read plus 153 fJ a changed bit, and
1.72 pJ a write (CI, the model bench's parameter file), against the whole macro's figures in the
activity run (Energy and power). The model's runs leave out the write decoder and the data columns'
share of the wordline load, so its energies are estimates, below the whole macro's.

## Mismatch

The capture margin is checked with the kit's device mismatch on fixed seeds. Each draw of the
`readpath` bench reads sixteen data columns, each with its own mismatch, against the replica and
delay line of the same draw, so the figure of a draw is the slowest of sixteen columns, as in the
macro. Each column reads four cells, two of them with a rising bitline.

| corner | draws | mean margin | sigma | least | mean less four sigma | source |
|---|---|---|---|---|---|---|
| sf_1v71_m20C | 10 | 0.683 ns | 0.048 ns | 0.609 ns | 0.49 ns | schematic, CI (readpath) |
| ff_1v89_85C | 3 | 0.461 ns | 0.075 ns | 0.410 ns | 0.16 ns | schematic, CI (readpath) |
| fs_1v71_m20C | 3 | 0.670 ns | 0.032 ns | 0.634 ns | 0.54 ns | schematic, CI (readpath) |

Three draws give only a rough sigma, so the ff and fs rows are an indication. At ff one of the three
draws found its first pass a code later than the others (0.547 ns against 0.410 and 0.428 ns), which
sets most of that sigma: the replica has two heavy cells since the read-energy cut, and its first
pass at ff now falls on code 1 or 2. Mean less four sigma there is not a bound on a margin whose
draws fall on two codes. The whole macro
pattern with mismatch (`make pattern-mismatch`, three draws besides the nominal one at ff and sf)
gave 0.400 to 0.580 ns at ff and 0.702 to 0.752 ns at sf over the three draws, with no bit wrong
(commit f6d0224, schematic with the extracted column). The write margin and hold SNM are minima over 50 draws (Results).

## Open items

- Only the column is drawn; the area of the rest of the macro is an estimate.
- At ff_1v89_85C the first passing code is 1 in eight of ten draws, the lowest that the search
  accepts. A replica faster by one more delay step there would let code 0 pass.
- The whole macro's read energy misses the project's own bounds: 2.26 pJ for a read of one word in
  every row against 1.6 pJ, and 166 fJ a changed bit against 161 fJ (Energy and power).

## Plots

![Clock to Q per corner](clock_to_q.png)

![Delay against trim code per corner](delay_codes.png)

![Cell hold butterfly](butterfly.png)

![The drawn column](rw_column.png)

The plots are made by `python3 doc/plot_datasheet.py SPEC ACTIVITY` from the run folders of the CI
run (`build/signoff/reuse_window/spec`) and of `make energy-activity`; `doc/rw_column.png` by
`layout/plot_column.py`.
