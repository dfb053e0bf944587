# Replica write drivers chained: no strobe at sf and 1.425 V

The first run of the 1.5 V mode's corners (replica bench, schematic, nominal, 20 ns cycle, on the
tree of commit 849dafb with the clock period made a corner parameter) found the trim search at
sf_1v425_m20C with no passing code and 35 of its reads without a strobe. A probe deck of the same
search, with the replica's write lines and cells saved, showed why. After the first read TGL fell,
but WBLBR rose only to 0.53 V and WBLR stayed at 1.40 V, so the replica cells never flipped, the
heavy and early lines never moved again, and ARR, the delay line and STB stayed still.

Cause: T2, which drives WBLR, took its input from WBLBR, the output of T1. With the cells' write
access always on, a falling TGL had to wait for the T1 pfet (3.36 um) to lift WBLBR against the
pull-downs of four cells through their access nfets. At sf, 1.425 V and -20 C the pfet's overdrive
is small: an operating-point run on that corner's models gave 186 uA from the 3.36 um pfet at 0.53 V
out and 84 uA from one cell's 0.42/0.3 nfet, so the four cells held WBLBR near 0.5 V. A data write
has no such chain: its drivers pull one line low through an nfet from the latched datum, and the
cell's own flip lifts the other.

Fix: T2 takes its input from its own inverter T0 on TGL (0.64/1.26 um), so each direction of the
replica write is an nfet pulling one line low, as in a data write. Rerun of the replica bench after
the fix, schematic, nominal: sf_1v425_m20C first pass 4 with no unstrobed read; ss_1v425_m20C 4,
tt_1v50_27C 2 and ff_1v575_85C 2 (20 ns); tt_1v80_27C 2, ss_1v71_m20C 2, ff_1v89_85C 1 and
sf_1v71_m20C 2, the codes that CI of 89c59fb gave at 1.8 V.

Covered by: `lp_readpath_strobed` (readpath bench at sf_1v425_m20C, three samples, in CI), and the
1.8 V rows `replica_out_of_step` and `replica_strobed` as before.
