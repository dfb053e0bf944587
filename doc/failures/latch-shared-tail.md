# Output latch flipped by its own tail

Found in the first attempt on the changed bit (failure note *Fixed read energy of the macro*,
attempt 1). The output latch was made fight-free by putting each storage pull-up in series with a
pfet on the datum that clears its node: with D high, SB's pull-up is off before STB comes, so the
capture stack discharges SB with nothing to overpower. The two capture stacks kept their one strobe
device at their foot, so their common tail node joined both stacks below the data devices.

While a changed datum waits for STB, the node whose pull-up the datum has cut off floats high, and
the datum's open capture device joins it to the tail, which the last strobe left low. The two
share their charge, the floating node falls through the other inverter's trip, and the latch flips
with no strobe. In a scratch copy of the energy deck at tt_1v80_27C (the extracted column of
5ce27ec with the latch edited in its netlist) Q moved 2.3 ns before STB in every read that changed
its datum, and the output driver took 35.8 fJ a read against 7.0.
No row of the project would have failed on it: a latch that takes its datum early gives the right
Q at the end of the cycle, and sooner.

Fix: each capture stack has its own strobe device, on top, at the storage node, with the data device
below it to VSS. The floating node then meets nothing while STB is low; once the strobe opens, the
open stack discharges it. STB still sees two gates of 0.42 um, the width of the one 0.84 um tail
before. A later fault of the same latch (failure note *Output latch left partway by a late datum*)
gave each storage node a weak always-on pull-up; with those, the shared tail of attempt 1 no longer
moved Q early at tt either, so the strobe devices on top are now a margin, kept because they cost no
strobe load.

Covered by: the column deck's `q_early`, Q as STB reaches a tenth of the supply against the datum of
the cycle before (row `column_q_early`, every corner, on the drawn column). Run by hand at
tt_1v80_27C on that deck with the extracted column of 5ce27ec edited in scratch, it counts 7 of 16
reads with attempt 1's latch and 0 with the latch of 5ce27ec, and 0 with attempt 1's latch given
the weak pull-ups; `q_errors` is 0 in all three. No planted fault guards it: a patch of the latch's
schematic alone fails the drawn column's LVS, and every extracted-column deck with it, before any
check of the latch's behaviour, so a planted case would have to redraw the latch as well. That was
not built.
