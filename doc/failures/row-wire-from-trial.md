# Row wire taken from a trial layout

Found in the review of the column made final. The wordline wire that stands in for undrawn columns
(`ROW_WIRE_FF` in `spice/generate.py`, the replica's dummy row; `CRWL` and `CRWLB` in the column
deck and the model bench's column run, the other fifteen columns) was read from the extraction left
in the energy bench's run folder by a trial with RWLB 1.0 um above RWL (attempt 7 of the failure note
*Fixed read energy of the macro*), after the trial had been undone: 28 and 24 fF a row, 26 and 23 fF
for fifteen columns. The column as drawn, read from the extraction of the CI run of ea8d37a, has
1.670 fF of RWL and 1.578 fF of RWLB a column on average over its sixteen rows, 26.7 and 25.2 fF a
row, 25.0 and 23.7 fF for fifteen columns. Its RBL wire there is 22.4 fF, not the 22.0 fF that the
README gave.

Fix: 27 and 25 fF a row, 25 and 24 fF for fifteen columns, taken from that extraction. The figures of
the README and the datasheet are those of CI of ea8d37a, with the old constants; the eight-core
clean-clone run of the mended head is recorded in the README's CI jobs.
