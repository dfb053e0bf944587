# Runt strobe pulse

The strobe pulse was opened by DLY and closed three inverters later, whatever STB had reached. In the
read-path bench (search fixture with a data column, STB loaded by 16 latches whose data flips on
every read) STB peaked at 0.89 to 0.96 of VDD at tt_1v80_27C on the schematic, and the landed macro
review measured 0.83 at ff_1v89_85C and sf_1v71_m20C.

Fix: the pulse now ends from STB's own level. Once STB has passed half supply, a chain of inverters
from STB sets a NOR latch (FIRED, ARMED) that closes the strobe NAND and holds it closed until DLY
falls at the end of the cycle, so the pulse cannot oscillate while DLY stays high. Any power-up state
of the latch is cleared while DLY is low.

With two inverters in the chain, the five-corner read-path run on the extracted column gave a peak
of 0.89 at ff_1v89_85C. Four inverters and a strobe driver of 4.2/2.1 um (was 3.0/1.5) gave 0.98 to
1.02 at all five corners, nominal. Both of these figures were read at the search's time steps, and the
next paragraph shows that those steps under-read the peak, so the 0.89 may have been partly sampling.

One sample at ff_1v89_85C then showed a peak of 0.944. Its deck, rerun with the step held to 50 ps,
gave peaks of 0.997 to 1.012 in the same reads: at the search's steps of up to 0.1 ns a 0.2 ns pulse
is sampled at four points and its peak is missed. The read-path bench now reads the data columns in
a second, short deck at the code that the search found, with steps of at most 25 ps.
