# Wordline wire counted twice, and the replica's dummy row left light

Found in the review of the change that drew the column. Once rw_column was simulated extracted, its
netlist brought each row's wordline wire across the drawn column (1.86 fF of RWL, 1.54 fF of RWLB and
2.3 fF of WWL a column, summed from `build/extracted/rw_column.spice`, about 30, 25 and 36 fF a row).
The decoders still added their own estimates of the same wire (8 fF on every RWL, RWLB and WWL), and
the energy deck added 0.5 fF a row on top of the extracted share. The replica's dummy row, which is
not drawn, kept its 8 fF, so RWLR rose ahead of a data row: 0.22 ns from RWLEN against 0.36 ns at
ss_1v71_m20C in CI's macro bench, and the replica read early by that difference.

A run of the macro bench at ss_1v71_m20C and tt_1v80_27C on a copy with only the data rows'
estimates removed (`signoff sim ... macro`, 2026-12-24) gave capture margins of 1.062 and 0.625 ns
against 1.012 and 0.606 ns, the same codes and the same clock to Q, so the double count was
pessimistic by 20 to 50 ps.

Fix: the decoders carry no wire estimate on data rows, the dummy row carries the extracted wire of a
real row as an estimate (30 and 25 fF, `ROW_WIRE_FF` in `spice/generate.py`), the column and model
benches load a row with the other 15 columns' extracted wire (28 and 23 fF), and the energy deck
meters only the drivers' share. The figures after the fix are those of CI on commit f1fb0b9.
