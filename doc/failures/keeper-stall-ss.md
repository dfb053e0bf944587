# Rising read bitline stalled against the keeper at ss, cold

The column deck at ss_1v71_m20C (`signoff sim signoff/reuse_window.toml column --corner ss_1v71_m20C`,
schematic) gave no value: every read that should raise RBL stalled at 0.63 V, below the receiver's
trip. The cell's read inverter pfet and transmission gate could not overcome the keeper nfet
(0.42/1.0) at slow corner and -20 C. sf and fs at the same temperature were slow too (1.60 and 1.77 ns).

Fix: the keeper nfet is 0.42/2.0. With it (and the cell as it now stands) the column deck in the CI
run of 2026-12-23 gave rbl_access_ns of 0.64 (tt), 1.32 (ss), 0.41 (ff), 0.80 (sf) and 0.87 ns (fs)
on the schematic, with no wrong Q, and the energy ratio at tt is 16.5%. How well this weaker keeper
holds RBL against coupling from WBL and WBLB is not simulated yet.
