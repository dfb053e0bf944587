# Read energy of the macro, attempt 3: attempt 2 and lighter row gates on rwlen

An attempt on `macro_read_energy_same` (at most 1.6 pJ), recorded for the row's `out_of_reach`.
The whole account is in the failure note on the fixed read energy of the macro.

The 17 row NAND3 gates, whose enable input RWLEN drives on every read, went from nfets of 1.26 um
and pfets of 0.84 um to 0.84 and 0.64 um, in the dummy row too, so each input is 1.48 um of gate
against 2.1 um.

Run on a copy of the repository with this change: `signoff sim signoff/reuse_window.toml breakdown
--corner tt_1v80_27C` (schematic blocks, extracted column), energy a read:

| block group | same word | alternating words |
|---|---|---|
| replica column | 0.618 pJ | 0.618 pJ |
| control, clock and strobe | 0.792 pJ | 0.798 pJ |
| read decoder and wordline drivers | 0.662 pJ | 0.662 pJ |
| strobe delay line | 0.187 pJ | 0.186 pJ |
| write drivers, WE low | 0.000 pJ | 0.000 pJ |
| write decoder | 0.000 pJ | 0.000 pJ |
| data columns | 0.001 pJ | 2.656 pJ |
| whole macro | 2.260 pJ | 4.921 pJ |

A changed bit cost 166.3 fJ and a read of the same word 45.9% of one of alternating words; no
bit was read wrong, at trim code 3. The replica bench (nominal draw, same copy) found its
first pass at code ff_1v89_85C 1, ss_1v71_m20C 2.

Result: 2.260 pJ against 1.6 pJ, missed.
