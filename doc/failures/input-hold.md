# Input hold longer than the rule of use

The plan's rule of use asked for inputs stable until 0.3 ns after the rising edge. The input timing
run (`make input-timing` on commit 9a939ab, control block with both decoders and the 16 write drivers
as load, inputs moved in 50 ps steps) found a hold of 0.35 ns at ss_1v71_m20C for RE, WE, RA0, WA0 and
WD0, and 0.25 ns at ff_1v89_85C. The input latches close on LEN, which falls through the clock buffer
and the enable logic after CLK rises, and at ss cold that takes longer than 0.3 ns.

Fix: the rule of use is 0.4 ns of hold (datasheet), and the trim engine's constraints give RE and
TRIM that hold (`flow/constraint.sdc`); the routed engine meets it with 0.135 ns of hold slack (CI,
`flow` bench). The latch enable was not made faster, which would have needed a new clock buffer in
rw_ctrl and a new run of every bench.

The 1.5 V mode's hold is longer. The `inputs` bench at ss_1v425_m20C (20 ns clock, trtol 0.25, run on
the tree of commit 5c1d8d2 with the integration parameters added) took the late change of all five
inputs at 0.40 ns after the edge, still of RE, WE and RA0 at 0.45 ns, and of none from 0.50 ns; at
ff_1v575_85C the hold was 0.30 ns. At 1.71 and 1.89 V the same setting gave the recorded 0.35 and
0.25 ns, and `make input-timing` on commit 0fe2f36, at the benches' converged setting, gave the same
figures in both ranges. The mode therefore has its own rule of use, 0.6 ns of hold, and `flow/constraint_lp.sdc`
times the routed engine against it at the kit's 1.40 V slow and 1.65 V fast libraries.
