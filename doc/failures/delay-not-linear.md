# Strobe delay not linear in code

The first cut of rw_delay gave steps at tt_1v80_27C of 0.215, 0.288, 0.205, -0.018, 0.217, 0.261 and
0.203 ns (`signoff sim signoff/reuse_window.toml delay --corner tt_1v80_27C`, schematic). Its
transmission-gate selection loaded each node differently for each code, every inverter was starved on
both sides, so each group ended in a slow edge that its bypass did not have, and the restoring
inverters changed the edge direction from group to group.

Fix: each stage pair starves the nfet of its first inverter and the pfet of its second, so a rising
input meets one starved device of each kind, and each group is bypassed by a non-inverting NAND-NAND
selection whose inputs are fixed gates whatever the code. The steps are now 0.148 to 0.152 ns at tt
and 0.109 to 0.220 ns over the five corners.

The step was later lengthened to 0.19 ns at tt (0.138 to 0.281 ns over the five corners, CI run of
2026-12-23) with longer starving devices, for the reason given in `code0-passes.md`.
