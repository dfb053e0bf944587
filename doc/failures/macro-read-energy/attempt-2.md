# Read energy of the macro, attempt 2: attempt 1 and a half-scale dummy row

An attempt on `macro_read_energy_same` (at most 1.6 pJ), recorded for the row's `out_of_reach`.
The whole account is in the failure note on the fixed read energy of the macro.

The replica's dummy row became a data row at half scale (`DUMMY_ROW_SCALE` in
`spice/generate.py`): its RWLR and RWLB drivers 0.5/1.0 um, eight cells in all (the replica's four
and four load gates) and half the row's wire estimate (15 and 12.5 fF). The half of the drivers'
gates that was scaled away hangs on NBR and XBR as load gates, so the row NAND and the RWLB
predriver see a data row's load.

Run on a copy of the repository with this change: `signoff sim signoff/reuse_window.toml breakdown
--corner tt_1v80_27C` (schematic blocks, extracted column), energy a read:

| block group | same word | alternating words |
|---|---|---|
| replica column | 0.623 pJ | 0.623 pJ |
| control, clock and strobe | 0.833 pJ | 0.840 pJ |
| read decoder and wordline drivers | 0.687 pJ | 0.687 pJ |
| strobe delay line | 0.187 pJ | 0.186 pJ |
| write drivers, WE low | 0.000 pJ | 0.000 pJ |
| write decoder | 0.000 pJ | 0.000 pJ |
| data columns | 0.001 pJ | 2.653 pJ |
| whole macro | 2.331 pJ | 4.990 pJ |

A changed bit cost 166.2 fJ and a read of the same word 46.7% of one of alternating words; no
bit was read wrong, at trim code 3. The replica bench (nominal draw, same copy) found its
first pass at code ff_1v89_85C 2, ss_1v71_m20C 2, tt_1v80_27C 2.

Result: 2.331 pJ against 1.6 pJ, missed.
