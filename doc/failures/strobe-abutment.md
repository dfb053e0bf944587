# STB drawn as a pad, and its wire estimated light

Found in the review of the column for the array. In the column as drawn up to commit 5ce27ec, STB
was a small first-metal pad on the latch's strobe gate, labelled in the foot, while only the
wordlines and the rails reached the column's edges. Sixteen columns abutted would have given
sixteen STB nets, and the array could not pass LVS without routing. `tests/test_abutment.py` run on
the layout script of 5ce27ec fails on STB alone: "STB on met1: the shape spans x 3500 to 3790, not
-200 to 4760".

Fix: STB runs edge to edge in the third metal in the latch row, 0.33 um wide at the same height in
every column, and each of the latch's two strobe gates reaches it through its own stack of vias
(failure note *Fixed read energy of the macro*, attempts 4 to 6, for why not a first-metal line).

The drawn track showed the estimate light. rw_ctrl had carried 10 fF for STB's wire between the
columns and to the replica; the extracted column now carries 1.39 fF of STB wire and contacts a
column, 22 fF across sixteen. rw_ctrl keeps only the undrawn part, from its driver to the first
column and from the last column to the replica latch, about 15 um at the drawn track's 0.115 fF/um,
2 fF. The strobe's load in the macro went from 13.5 to 24 fF of wire; the driver (4.2/2.1 um) was
kept, and STB to Q at tt went from 0.20 to 0.26 ns, most of it the new latch's slower clear
(`signoff sim signoff/reuse_window.toml macro --corner tt_1v80_27C`). The column and model benches
load STB with the other fifteen columns' extracted wire and the undrawn 2 fF (23 fF), the energy
deck with the undrawn share alone.

Covered by: `tests/test_abutment.py`, which draws the column and checks that STB, every WWL, RWL
and RWLB and every first-metal rail run from the left edge to the right at one height at both.
