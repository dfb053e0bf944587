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

A changed bit costs 166 fJ, all in the data column (RBL, receiver, keeper, output latch and Q), and
none of the attempts above touched the column. It was 161 fJ on commit 6ca777b; the stronger
read port (a wider read inverter pfet and transmission-gate pfet on every cell's RBL junction) raised
it. Per device in the alternating sweep, a column spends about 74 fJ a read on RBL through the cells'
read inverter pfets, 45 fJ in the output latch's storage pair as the capture stack overpowers it,
26 fJ in the receiver pfet and 8 fJ on Q. Cutting it means redrawing the column's latch or receiver,
which was not attempted in this work, so `macro_energy_changed_bit` stays in `signoff/pending`
with 166.3 fJ.
