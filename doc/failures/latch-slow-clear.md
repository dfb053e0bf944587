# Output latch slow to clear

The first pattern run at tt_1v80_27C (schematic) gave 0.74 ns from STB to Q against a budget of
0.2 ns. A bench of one rw_latch with the strobe driver and 16 more latch tails showed 0.12 ns for a
rising Q and 0.56 ns for a falling one. Clearing pulls S low through its capture stack, but Q waits on
SB rising through a pull-up of 0.42/0.5, which had been made weak so that a capture stack could
overpower it.

Fix: both pull-ups at l = 0.15 (the SB one 0.6 um wide), capture devices of 1.0 um and a 0.64 um
strobe device. STB to Q became 0.12/0.17 ns at tt, 0.16/0.23 ns at ss_1v71_m20C, 0.15/0.19 ns at
fs_1v71_m20C and 0.10/0.14 ns at ff_1v89_85C (rise/fall, schematic, from a scratch deck of one latch with that load, which is not kept in the project).
