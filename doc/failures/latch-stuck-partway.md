# Output latch left partway by a late datum

Found by `make low-power` on commit 0e8894e, the first run of the model bench on the fight-free latch
(failure note *Fixed read energy of the macro*, attempt 3). The bench's capture deck strobes 31 pairs
of latches with the datum arriving from 0.1 ns before STB to 0.8 ns after it, in 30 ps steps, and
reads each Q at the end. At ff_1v575_85C the latch whose rising datum arrived 0.29 ns after STB rose,
as the strobe was closing, ended with Q at 0.495 V, 2.7 ns after its datum, and the bench stopped
there ("undefined level"). The 1.8 V corners of the same bench had not been run on that latch.

Cause: with D high, SB's pull-up is cut off by D, so SB has only its pull-down, XMN5, gated by S. The
closing strobe had pulled SB partway down. Above the trip of the S inverter, S stays low and XMN5
off, so SB floats wherever the strobe left it, and Q with it. The latch of 5ce27ec could not do this:
both its nodes always had a pull-up and a pull-down, and any partial state regenerated.

Fix: MP10 and MP11, pfets of 0.42/0.5 um with their gates on VSS, feed PU and RU, the nodes between
each gated pull-up's two devices. With D cutting off its strong path, SB (or S) keeps a weak pull-up
through its storage pfet, so the pair is bistable again and a partial state resolves. The weak path's
length (0.5 um against the capture stack's 0.15) is what lets a stack overpower it; the ratio of their
currents was not measured. In a copy of that capture deck with the
two devices in its netlist (scratch, outside the repository) no latch ended between 15 and 85% of
the supply, at 0.5 and at 1.0 um; the latest datum taken moved by one 30 ps step. They cost 4.4 fJ
of the alternating read in the energy deck (A 179.32 fJ against 174.88), and keep the ratio at
19.30% (`signoff sim signoff/reuse_window.toml energy --corner tt_1v80_27C` on commit e296805).
They are drawn in a row of their own under the latch's VDD rail, tied to VSS from the strap in the
fourth metal, and the latch row grew from 4.945 to 6.355 um.

Covered by: the model bench's capture deck at every corner in CI and at the 1.5 V mode's three
corners in `make low-power`, which fails on any latch that ends between 15 and 85% of the supply.
