# The 1.5 V mode at 100 MHz: the read does not fit in the clock's high phase

The mode's first run (commit 6ca777b, macro bench at ss_1v425_m20C, 10 ns cycle) found no code from
0 to 7 passing the search and 248 wrong bits at code 7. On the tree of commit 849dafb (the replica
bench, schematic, nominal, the clock period a corner parameter), the search at ss_1v425_m20C again
found no passing code with a 10 ns cycle, and first passed at code 4 with a 20 ns cycle.

Cause: the read, not the code range. Read wordlines, the strobe's pass flag and the replica's latch
all work inside the clock's high phase: RWLEN falls with CLK, the pass flag's master latch closes
with RWLEN, and LEN then restores the early line and toggles the replica. At ss_1v425_m20C the
replica's rising read reaches RDR 2.42 ns and its falling read 3.47 ns after the clock, and its
latch input, five starved stages later, needs a strobe near 5.3 to 5.8 ns: code 4 strobed at 5.30
to 5.82 ns. With a 10 ns cycle the high phase ends at 5.03 ns, so the pass flag was sampled before
RQ moved (RQ 5.62 to 6.09 ns) and every code failed; the higher codes only moved the strobe further
past the edge. With a 20 ns cycle the same strobe times lie well inside the 10 ns high phase.

Clock to Q would miss half a 10 ns cycle even with a strobe that fitted. The macro bench at 20 ns on
the same tree (schematic, column extracted, nominal, `make low-power`) gave at ss_1v425_m20C a clock
to Q of 6.81 ns with the searched code 5: the columns' latest RD comes 3.37 ns after the clock
(clock to RWLEN 0.46, RWLEN to RWL 0.58, RWL to RD 2.33 ns), and the strobe waits for the replica,
whose allowance past the data is counted in delay steps of 0.55 ns there, against 0.21 ns at
1.71 V. A mode pin that added a fixed delay group, or a fourth code bit, would only place the
strobe later; neither shortens a read that needs more than 5 ns. Clock to Q at 100 MHz would need
the strobe near 4.5 ns and the data settled before it, which the columns' 3.37 ns to RD and the
latch's 0.48 ns from strobe to Q leave no room for under mismatch. This is analysis from that run,
not a run at a shorter strobe.

Fix: the mode's clock is 50 MHz. The 3-bit code is kept: its first pass at the mode's slowest corner
(4 at ss_1v425_m20C, nominal; 3 or 4 over ten mismatch draws of the replica bench there) leaves
room for the guard code, and the earliest first pass of both supplies (ff_1v89_85C) is the one that
CI gives at 1.8 V; the runs that bound both ends are in the README.

Covered by: the mode's rows in `signoff/low_power.toml` (CI) and `sweeps/low_power.toml`
(`make low-power`), all at 20 ns.
