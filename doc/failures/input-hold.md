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
