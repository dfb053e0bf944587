# Fixed read energy of the whole macro

W3 in the design review. The non-precharge column saves charge when the datum read does not change,
but at the macro the periphery spends a fixed amount on every read. The `breakdown` bench shows it:
two read sweeps of the sixteen rows in order (WE low, the searched code), one with every row holding
the same word and one with the rows alternating between a word and its complement, each block group
fed through its own bench ammeter (`harness.metered_macro`), at tt_1v80_27C, schematic blocks with the
extracted column.

Run on the design as the stronger read port left it (commit c898e58 with the new bench, `signoff sim
signoff/reuse_window.toml breakdown --corner tt_1v80_27C`), energy a read:

| block group | same word | alternating words |
|---|---|---|
| replica column (XREP) | 1.186 pJ | 1.186 pJ |
| control, clock and strobe (XCTRL) | 1.001 pJ | 1.008 pJ |
| read decoder and wordline drivers (XRDEC) | 0.825 pJ | 0.825 pJ |
| strobe delay line (XDLY) | 0.185 pJ | 0.185 pJ |
| write drivers (XWD0 to XWD15), WE low | 0.077 pJ | 0.077 pJ |
| write decoder (XWDEC) | 0.000 pJ | 0.000 pJ |
| data columns (XCOL0 to XCOL15) | 0.001 pJ | 2.659 pJ |
| whole macro | 3.275 pJ | 5.940 pJ |

The same word cost 55.1% of alternating words, and a changed bit 166.6 fJ. Both rows of the project's
own missed: `macro_read_energy_same` at most 1.6 pJ and `macro_energy_changed_bit` at most 161 fJ.

## Where it went

A copy of the same-word deck with every kit device's VDD behind its own 0 V source (a scratch script
outside the repository, same sweep, same corner) gave each device's share. The largest, energy a read:

| device | share | what it charges |
|---|---|---|
| read inverter pfets of the six heavy replica cells | 6 × 86 fJ | the heavy replica bitline, 7.2 column loads, on every other read |
| LEN driver in rw_ctrl | 227 fJ | 27 latch enables, 16 of them the write data latches |
| RWLEN driver | 193 fJ | the enable input of 17 row NAND3 gates |
| the six heavy receivers | 6 × 24 fJ | RDR and six keepers' long gates, through a slow ramp |
| dummy row drivers (RWLR, RWLBR) | 140 + 131 fJ | a full row's 16 cells and wire, on every read |
| replica write drivers (T1, T2) | 132 + 58 fJ | WBLR and WBLBR, eight replica cells flipped on every read |
| STB driver | 127 fJ | 17 latch tails and the strobe wire |
| data row drivers (RWL, RWLB) | about 20 fJ a row, 320 fJ a read in all | one row of 16 cells and its drawn wire |
| write data latches' enable inverters | 16 × 5 fJ | LEN toggling with WE low |

The heavy replica line alone took 0.52 pJ, more than its C V squared over two because the six
receivers conduct through its ramp. The write drivers' 77 fJ with WE low is their latches' enable
complement switching with LEN on every cycle.

## Attempts

Each attempt was run with the breakdown bench at tt_1v80_27C and the replica bench at ff_1v89_85C and
ss_1v71_m20C (nominal draw) before the next: the first in the working tree, the other two in copies
of it. Each has its own record beside this note, with its breakdown, for the row's `out_of_reach`.

1. **Two heavy replica cells and a write-only latch enable.** The replica's heavy line had six cells
   to average a data column's spread, which was 0.18 ns a sigma before the stronger read port; that
   port cut it to 35 ps at sf_1v71_m20C, so two cells (with two receivers and their scaled load) now
   halve a column's variance and no longer need six. The write data latches and the write address
   latches open on WLEN, which is LEN in a cycle set up with WE high, so a read-only cycle does not
   toggle their enables; the LEN driver shrank to its 7 remaining latches. Result: same word
   2.461 pJ (replica 0.614, control 0.830, read decoder 0.831, delay 0.185, write drivers 0.000),
   alternating 5.128 pJ, changed bit 166.7 fJ. First passing code 1 at ff and 2 at ss.
2. **Attempt 1 and a half-scale dummy row.** The dummy row is a data row at half scale: half the
   RWLR and RWLB driver widths, eight cells in all (the replica's four and four load gates) and half
   the row's wire estimate, with the scaled-away half of the driver gates hung on NBR and XBR so that
   the NAND and the RWLB predriver see a data row's load. Result: 2.331 pJ (read decoder 0.687),
   alternating 4.990 pJ, changed bit 166.2 fJ. First passing code 2 at ff and 2 at ss.
3. **Attempt 2 and lighter row gates.** RWLEN drives the enable input of all 17 row NAND3 gates;
   their nfets went from 1.26 to 0.84 um and their pfets from 0.84 to 0.64 um, in the dummy row too.
   Result: 2.260 pJ (replica 0.618, control 0.792, read decoder 0.662, delay 0.187), alternating
   4.921 pJ, changed bit 166.3 fJ, same over alternating 45.9%. First passing code 1 at ff and 2 at
   ss.

Attempt 3 is the design. The fixed part fell by 31%, 1.02 pJ a read, and the changed bit did not
move (166.3 against 166.6 fJ). What it cost, from CI of f6d0224 against CI of 78cdfbb and the runs
outside CI named in the README:

- capture margin after trim at ff_1v89_85C 0.43 ns (0.46 before); clock to Q at ss 3.30 ns (3.29);
- read-path margin under mismatch, slowest of sixteen columns: 0.609 ns lowest at sf over ten draws
  (0.654), 0.410 ns at ff and 0.634 ns at fs over three (0.384 and 0.629);
- the replica's first pass under mismatch spreads over one more code: 1 or 2 at ff, 2 or 3 at ss;
- the setup of the write address and data, when WE rises with them, is 0.05 ns at ss (-0.25 ns),
  since their latches open only once WE is high; the rule of use asks for 1 ns;
- power with random data fell from 0.642 to 0.562 mW.

## Why 1.6 pJ is out of reach here

What is left is spent on every read by parts that every read needs, at their present structure.
The same-word deck of the attempt-3 breakdown run, rerun with every kit device's VDD behind its own
ammeter (the scratch script above, tt_1v80_27C, 2.260 pJ in all), puts it here, energy a read:

- read decoder, 0.662 pJ: one data row's RWL and RWLB drivers 0.319 pJ, mostly the drawn row wire
  (30 and 25 fF); the half-scale dummy row 0.184 pJ; predecoders and address complements 0.100 pJ;
  row NAND3 gates 0.043 pJ;
- control, 0.792 pJ: the strobe driver and pulse logic 0.255 pJ; RWLEN and its logic 0.176 pJ; LEN,
  its NOR and driver 0.140 pJ; the input and pass-flag latches 0.109 pJ; the clock buffers 0.056 pJ;
  the pass flag's XNOR 0.031 pJ and the toggle driver 0.021 pJ;
- replica, 0.618 pJ: the two heavy cells 0.200 pJ and their receivers 0.058 pJ; the two early cells
  0.095 pJ and their receivers 0.032 pJ; the write of the four cells through T1 and T2 0.101 pJ;
  the replica latch 0.044 pJ; the detector, restore and hold chain the rest;
- delay line, 0.187 pJ.

Reaching 1.6 pJ would need 0.66 pJ more from parts of this list, which is a
change of architecture (a replica that is read only when RPASS is wanted, a delay line whose
unused groups stand still, a row decoder without a dummy row), not of sizes. Candidates weighed and
not taken:

- gating the unused groups of the delay line from the trim code: about 57 fJ at code 3, the share of
  the four-pair group that code 3 bypasses in the first metered run, but it
  moves every delay step, the model's step rows and the planted starving fault's context;
- one early cell in place of two: about 63 fJ (a cell and its receiver in the attempt-3 run), at the
  cost of the spread of ARR, which sets the
  strobe directly;
- the RWLEN enable moved into the P23 predecoder: the dummy row needs its own copy of that path, so
  the enable charge stays about the same (about 57 fF against 59 fF, counted from the gate widths).

`macro_read_energy_same` stays in `signoff/pending` with its best figure, 2.26 pJ.

## The changed bit

A changed bit cost 166 fJ at the macro (166.4 fJ in CI of 579ebbc), all in the data column, and none
of the attempts above touched the column. It was 161 fJ on commit 6ca777b; the stronger read port (a
wider read inverter pfet and transmission-gate pfet on every cell's RBL junction) raised it. The
column's own row binds the other way: `read_energy_ratio` (at most 20%) is the energy deck's
same-word read S over its alternating read A, 34.4 over 195.3 fJ (17.6%) on commit 5ce27ec, so A may
fall by about 23 fJ before the locked row fails unless S falls with it.

### Where it went

A scratch copy of the energy deck on the extracted column of 5ce27ec, each kit pfet's VDD terminal
behind its own 0 V source (a script outside the repository, tt_1v80_27C, both halves of the deck), put
the column's 161.0 fJ of an alternating read here, energy a read:

| device | alternating read | what it charges |
|---|---|---|
| the cells' read inverter pfets | 73.9 fJ | RBL, 22 fF of wire and 16 gate pairs' drains, on every other read |
| latch SB pull-up (XMP5) | 27.6 fJ | SB, and the fight while a capture stack overpowers it |
| receiver pfet | 25.9 fJ | RD: the keeper's long gates (l = 1 and 2 um), the latch input, its wire |
| latch S pull-up (XMP6) | 14.0 fJ | S, and the same fight |
| latch input inverter | 7.5 fJ | DB |
| output driver | 7.0 fJ | Q and the next stage |
| keeper pfet | 5.1 fJ | RBL while it holds against a rising line |

The storage pair took 41.6 fJ, of which its nodes' own charge is about 12 fJ; the rest is the fight.
The receiver's share is mostly RD's charge, not a crowbar current: RD carries 1.26 um2 of keeper gate.

### Attempts on the column

Each was run on the energy deck at tt_1v80_27C first; the scratch ones edit the extracted netlist of
5ce27ec, the drawn ones run `signoff sim signoff/reuse_window.toml energy --corner tt_1v80_27C` on
the working tree. S and A are energy a read; the split is the column's supply by device in the
alternating half.

| | change | S (RWL, RWLB, STB) | A | ratio | column split in A | kept |
|---|---|---|---|---|---|---|
| 0 | 5ce27ec as landed | 34.41 (12.54, 12.34, 9.51) | 195.34 | 17.61% | as above | |
| 1 | each storage pull-up in series with a pfet on the datum that clears its node, one shared strobe device (scratch) | 34.41 | 213.90 | 16.09% | cells 74.0, output driver 35.8, receiver 27.0, S pull-up 16.8, SB pull-up 12.6, input inverter 8.3, keeper 5.1 | no: Q moved 2.3 ns before STB in every changed read |
| 2 | keeper nfet l = 2 to 1 um (scratch) | 34.41 | 200.55 | 17.16% | cells 82.4, SB pull-up 27.5, receiver 22.6, S pull-up 14.0 | no: the falling RD came 76 ps later (645 against 569 ps) and A rose |
| 3 | attempt 1 with the strobe device on top of each capture stack; stacks of 0.42 um; SB pull-ups 0.84 + 0.84 um, S pull-ups 0.42 + 0.42 um (scratch) | 33.82 (12.54, 12.34, 8.80) | 172.81 | 19.57% | cells 73.8, receiver 25.3, SB pull-up 14.0, S pull-up 8.5, output driver 7.0, input inverter 6.1, keeper 5.1 | yes, the latch |
| 4 | attempt 3 drawn: STB edge to edge in the first metal beside the rail, RWLB in the cell 1.4 um above RWL; the deck's undrawn STB wire still 0.6 fF | 36.06 (11.15, 12.35, 12.49) | 176.16 | 20.47% | not metered | no: the ratio missed |
| 5 | STB in the third metal, the two strobe gates joined in the first; the deck's undrawn STB wire 0.18 fF | 35.52 (11.15, 12.35, 11.95) | 175.80 | 20.20% | not metered | no: the ratio missed |
| 6 | each strobe gate with its own stack of vias to the track (34.79 and 175.06 fJ, 19.87%, with 0.18 fF); the deck's undrawn STB wire 0.12 fF, rw_ctrl's 2 fF over 17 latches | 34.61 (11.15, 12.35, 11.04) | 174.88 | 19.79% | cells 75.9, receiver 25.4, SB pull-up 13.7, S pull-up 8.0, output driver 7.2, input inverter 5.6, keeper 5.1 | yes, the column as drawn |
| 7 | attempt 6 with RWLB at 1.0 um above RWL | 34.93 (11.64, 12.18, 11.04) | 174.30 | 20.04% | not metered | no: RWL gained more than RWLB lost |
| 8 | attempt 6 with the read gate pfet 0.84 um in place of 1.0 (scratch, gates only) | 34.00 (11.15, 11.74, 11.04) | 174.27 | 19.51% | not metered | no: 0.3 points for a weaker read port |
| 9 | attempt 6 with a weak always-on pfet (0.42/0.5 um) beside each gated pull-up, drawn under the latch's rail | 34.61 (11.15, 12.35, 11.04) | 179.32 | 19.30% | cells 75.9, receiver 25.4, SB pull-up 16.0, S pull-up 9.5, output driver 7.2, input inverter 5.6, keeper 5.1 (scratch, same devices, 144.7 fJ of the drawn 145.45) | yes, the design |

Attempt 1 found a fault of the fight-free latch (failure note *Output latch flipped by its own
tail*), and attempt 6 another, found only by the model bench at the 1.5 V mode's fast corner (failure
note *Output latch left partway by a late datum*), which attempt 9 mends. Attempts 4 to 7 are layout only; the devices of the column are those of attempt 3, so their
split moves only by the drawn wire. The read path at sf_1v71_m20C was run on attempt 6 and on
attempt 9 (`signoff sim signoff/reuse_window.toml readpath --corner sf_1v71_m20C`, ten samples):
0.696 and 0.661 ns lowest margin over sixteen columns, against 0.598 ns in CI of 579ebbc, with no Q
wrong. On attempt 9 the column deck at tt gave 0.638 ns of RBL access and no Q wrong or early, and
the macro bench at tt 2.35 ns from clock to Q (2.28 in CI of 579ebbc), STB to Q 0.26 ns (0.20) and
a 0.70 ns margin at code 3.

What attempt 9 gives at the macro (`signoff sim signoff/reuse_window.toml breakdown --corner
tt_1v80_27C` on commit e296805): a changed bit 147.7 fJ against 166.4 fJ, the same word 2.230 pJ
against 2.254 pJ (the wordline pair's coupling and the dummy row's wire fell; the STB wire that the
columns now draw is 22 fF across sixteen, against the 10 fF that rw_ctrl had estimated for all of
it). The ratio keeps 0.7 points to its limit: S is 11.2 fJ of RWL, 12.3 of RWLB and 11.0 of STB, and
a cheaper changed bit would have to take S down with it. `macro_energy_changed_bit` left the pending
list.
