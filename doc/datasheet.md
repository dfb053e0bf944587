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
command that made them; "CI" is the clean-clone CI run of commit 78cdfbb on 2026-12-24.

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
edge. A read and a write may go to different rows in the same cycle. Both take the whole 16-bit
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
| clock to Q, searched code | 1.71 ns | 2.44 ns | 2.70 ns | 2.82 ns | 3.29 ns | schematic, CI (macro) |
| code used (first passing code) | 2 (1) | 3 (2) | 3 (2) | 3 (2) | 3 (2) | schematic, CI (macro) |
| capture margin after trim | 0.46 ns | 0.77 ns | 0.79 ns | 0.81 ns | 0.95 ns | schematic, CI (macro) |
| capture margin at the untrimmed code 4 | 0.81 ns | 0.99 ns | 0.95 ns | 1.04 ns | 1.26 ns | schematic, CI (macro) |
| RWL to RD, worse direction | 0.44 ns | 0.63 ns | 0.78 ns | 0.80 ns | 1.03 ns | extracted column, CI (column) |
| delay step, one code | 0.138 to 0.157 ns | 0.186 to 0.198 ns | 0.209 to 0.214 ns | 0.232 to 0.253 ns | 0.270 to 0.280 ns | schematic, CI (delay) |
| end of a write to the next write's bitlines | 0.11 ns | 0.14 ns | 0.19 ns | 0.17 ns | 0.25 ns | schematic, CI (macro) |
| clock to Q on the read-path fixture | 1.67 ns | 2.31 ns | 2.55 ns | 2.67 ns | 3.15 ns | schematic, CI (model bench reference) |
| clock to Q | 1.61 ns | 2.25 ns | 2.51 ns | 2.61 ns | 3.06 ns | model, CI (model bench) |

The macro's clock to Q is the slowest read of the pattern over 16 columns. The read-path fixture has
two columns, which is what the model is compared with.

Setup and hold of the inputs were measured on the control block with its decoders and write drivers
as load (`make input-timing` on commit 78cdfbb, schematic, 50 ps steps). An input that changes after the edge by the
setup figure below (negative) is still taken, and one that changes later than the hold figure after
the edge no longer disturbs what was taken.

| input | setup, ss_1v71_m20C | hold, ss_1v71_m20C | setup, ff_1v89_85C | hold, ff_1v89_85C |
|---|---|---|---|---|
| RE, WE, RA0, WA0 | -0.25 ns | 0.35 ns | -0.20 ns | 0.25 ns |
| WD0 | -0.25 ns | 0.35 ns | -0.15 ns | 0.25 ns |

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
data column kept at least 0.38 ns of margin in every draw (see Mismatch).

The rules are:

1. After power-up, hold rst_n low with RE low, then start a search. Reads before the search ends
   run at the untrimmed code 4, which reads right at every corner on the schematic.
2. Search again after any change of supply.
3. Search again when RPASS reads 0 after a read. A code found at 85 C read the macro pattern right
   at -20 C at ff and ss, and was the code found at -20 C (README, Runs outside CI, commit 78cdfbb).
4. Do not assert rst_n during a read: TRIM would change inside that read's strobe.

The engine was synthesised and routed by the stock OpenROAD flow on sky130hd at 100 MHz (`python3
flow/run.py`, slow ss_n40C_1v60 and fast ff_100C_1v95 libraries, 5% derate): setup slack 0.962
ns, hold slack 0.135 ns against the 0.4 ns hold of the macro's inputs, and no routing violations
(CI, `flow` bench).

## Energy and power

Only a rising read bitline draws charge, so a read costs a fixed part and a part for each bit that
changes. The activity bench (`make energy-activity` on commit 78cdfbb, tt_1v80_27C, schematic with
the extracted column) reads rows in turn so that 0, 25, 50 and 100% of the bits change:

| bits changed | 0% | 25% | 50% | 100% |
|---|---|---|---|---|
| energy of a read cycle | 3.35 pJ | 3.95 pJ | 4.69 pJ | 5.83 pJ |

A straight line through all twelve reads gives 3.36 pJ a read cycle plus 156 fJ a changed bit. An
idle cycle costs 0.95 pJ and a write cycle with RE low 2.21 pJ. The fixed part is 0.07 pJ more than on
commit f1fb0b9 (3.29 pJ plus 154 fJ a bit); which block took it was not measured. The fixed part is the clock, the
control, a whole row of RWL and RWLB, both replica bitlines, the delay line and the strobe.

![Read energy against bit activity](read_energy.png)

| power at tt_1v80_27C, 100 MHz, random data, a write and a read every cycle | 0.642 mW (CI, power bench) |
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
| read decoder, 16 rows and the replica row | 276 | 990 um2 | estimate |
| write decoder | 184 | 660 um2 | estimate |
| 16 write drivers with their data latches | 256 | 920 um2 | estimate |
| control | 220 | 790 um2 | estimate |
| replica | 173 | 620 um2 | estimate |
| delay line | 84 | 300 um2 | estimate |
| macro | 3993 | about 9840 um2 | 5560 um2 drawn, the rest estimated |

The trim engine is placed in the digital flow: its routed core is 60 × 60 um on sky130hd.

## Results

Every row of the specification and every row of the project's own was met in CI at each of its
corners (SIGNOFF PASS for `signoff/reuse_window.toml` and `signoff/rw_column.toml`).

| row | limit | result | source |
|---|---|---|---|
| clock to latched output | at most 5.0 ns | 1.71 to 3.29 ns (ss_1v71_m20C) | schematic, CI (macro) |
| pattern bit errors, searched code | 0 | 0 at all five, the first read after an out-of-step power-up counted | schematic, CI (macro) |
| capture margin after trim | at least 0.3 ns | 0.46 ns (ff_1v89_85C) to 0.95 ns | schematic, CI (macro) |
| read-bitline access | at most 2.5 ns | 0.44 to 1.03 ns (ss_1v71_m20C) | extracted column, CI (column) |
| write margin, 50 samples, 1.71 V | at least 200 mV | 504.5 mV (ss, 85 C) | schematic, CI (cell) |
| read energy, same word over alternating | at most 20% | 17.6% | extracted column, CI (energy) |
| power, random data | at most 1 mW | 0.642 mW | schematic, CI (power) |
| hold SNM, 50 samples, 1.71 V, 85 C (stretch) | at least 450 mV | 596.1 mV (ff) | schematic, CI (cell) |
| model against transistors, clock to Q | at most 10% | 1.9 to 3.3% (ff_1v89_85C) | model, CI (model) |
| trim engine's logic bench, reset test | 0 failures, 0 unknown outputs | 0 and 0 | Icarus, CI (logic) |
| trim engine routed, setup and hold slack, violations | at least 0, 0 | see Trim procedure | OpenROAD, CI (flow) |
| read-path margin, slowest of 16 columns, 10 mismatch samples at sf, 3 at ff and fs | at least 0.3 ns | 0.384 ns (ff); 0.654 ns at sf | schematic, CI (readpath) |
| first passing code, 10 mismatch samples at ff and ss | 1 to 6 | 1 (ff) to 2 | schematic, CI (replica) |
| strobe peak over VDD, 3 mismatch samples at ff and sf | at least 0.95 | 0.996 | schematic, CI (readpath) |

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
| ff_1v89_85C | 1.670 ns | 1.615 ns | 3.3% | 2 | 2 |
| tt_1v80_27C | 2.311 ns | 2.249 ns | 2.7% | 3 | 3 |
| fs_1v71_m20C | 2.553 ns | 2.506 ns | 1.9% | 3 | 3 |
| sf_1v71_m20C | 2.669 ns | 2.613 ns | 2.1% | 3 | 3 |
| ss_1v71_m20C | 3.154 ns | 3.063 ns | 2.9% | 3 | 3 |

(CI, `model` bench.) The model reads 47 to 91 ps early at every corner. The cause was not isolated;
one candidate is the STB to Q of the column run, whose strobe comes from the bench's own driver. Its own search lands on the transistors' code at every
corner. Its energies at tt are 0.66 pJ an idle cycle, 2.45 pJ a read plus 153 fJ a changed bit, and
1.72 pJ a write (CI, the model bench's parameter file), against the whole macro's figures in the
activity run below. The model's runs leave out the write decoder and the data columns' share of the
wordline load, so its energies are estimates, within 0.5 pJ of the whole macro at tt.

## Mismatch

The capture margin is checked with the kit's device mismatch on fixed seeds. Each draw of the
`readpath` bench reads sixteen data columns, each with its own mismatch, against the replica and
delay line of the same draw, so the figure of a draw is the slowest of sixteen columns, as in the
macro. Each column reads four cells, two of them with a rising bitline.

| corner | draws | mean margin | sigma | least | mean less four sigma | source |
|---|---|---|---|---|---|---|
| sf_1v71_m20C | 10 | 0.699 ns | 0.037 ns | 0.654 ns | 0.55 ns | schematic, CI (readpath) |
| ff_1v89_85C | 3 | 0.400 ns | 0.020 ns | 0.384 ns | 0.32 ns | schematic, CI (readpath) |
| fs_1v71_m20C | 3 | 0.668 ns | 0.050 ns | 0.629 ns | 0.47 ns | schematic, CI (readpath) |

Three draws give only a rough sigma, so the ff and fs rows are an indication. The whole macro
pattern with mismatch (`make pattern-mismatch`, three draws besides the nominal one at ff and sf)
gave 0.406 to 0.461 ns at ff and 0.667 to 0.702 ns at sf, with no bit wrong (commit 78cdfbb,
schematic with the extracted column). The write margin and hold SNM are minima over 50 draws (Results).

## Open items

- Only the column is drawn; the area of the rest of the macro is an estimate.
- At ff_1v89_85C the first passing code is 1 in every draw, the lowest that the search accepts. A
  replica faster by one more delay step there would let code 0 pass.

## Plots

![Clock to Q per corner](clock_to_q.png)

![Delay against trim code per corner](delay_codes.png)

![Cell hold butterfly](butterfly.png)

![The drawn column](rw_column.png)

The plots are made by `python3 doc/plot_datasheet.py SPEC ACTIVITY` from the run folders of the CI
run (`build/signoff/reuse_window/spec`) and of `make energy-activity`; `doc/rw_column.png` by
`layout/plot_column.py`.
