# Read energy of the macro, attempt 1: two heavy replica cells and a write-only latch enable

An attempt on `macro_read_energy_same` (at most 1.6 pJ), recorded for the row's `out_of_reach`.
The whole account is in the failure note on the fixed read energy of the macro.

The heavy replica line went from six cells (each with a receiver, a keeper and 1.2 times a data
column's load) to two, with its load scaled alike (`REPLICA_CELLS` in `spice/generate.py`); the
replica's write drivers follow the cell count. The write data latches (in rw_wdrv) and the write
address latches open on WLEN, a NOR of LENB and WE's complement in rw_ctrl, so they switch only in a
cycle set up with WE high; the LEN driver went from 4.0/2.0 to 1.26/0.64 um for its 7 remaining latches
and the replica's restore, and the LENB driver from 1.26/0.64 to 1.68/0.84 um for the NOR.

Run on the working tree with this change, before it was committed: `signoff sim signoff/reuse_window.toml breakdown
--corner tt_1v80_27C` (schematic blocks, extracted column), energy a read:

| block group | same word | alternating words |
|---|---|---|
| replica column | 0.614 pJ | 0.613 pJ |
| control, clock and strobe | 0.830 pJ | 0.837 pJ |
| read decoder and wordline drivers | 0.831 pJ | 0.834 pJ |
| strobe delay line | 0.185 pJ | 0.184 pJ |
| write drivers, WE low | 0.000 pJ | 0.000 pJ |
| write decoder | 0.000 pJ | 0.000 pJ |
| data columns | 0.001 pJ | 2.660 pJ |
| whole macro | 2.461 pJ | 5.128 pJ |

A changed bit cost 166.7 fJ and a read of the same word 48.0% of one of alternating words; no
bit was read wrong, at trim code 3. The replica bench (nominal draw, same tree) found its
first pass at code ff_1v89_85C 1, ss_1v71_m20C 2, tt_1v80_27C 2.

Result: 2.461 pJ against 1.6 pJ, missed.
