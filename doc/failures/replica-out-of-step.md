# Replica bitlines powered up out of step

The early replica bitline (RBLE) and the heavy one (RBLR) are separate keeper latches, and TGL follows
RDR alone. With RBLR high and RBLE low at power-up, ARR was high before the first read, had no edge in
it, and STB never fired, so no latch captured. The shortest run that shows it is the read-path bench
at tt_1v80_27C (`signoff sim` of the `readpath` bench on the schematic, the search fixture with one data
column, started with RBLR high and RBLE low): `unstrobed_reads = 1`, the first read of the search.

Fix: while LEN is high (both wordline enables and CLK low), a clocked inverter from the heavy line's
receiver drives RBLE to the level of RBLR. Both lines then start every read from the same level, ARR
is low before every read, and the search does not depend on the power-up state.

The first cut of the restore was a stack of minimum devices. At ss_1v71_m20C it only matched the early
line's keeper nfet (20 uA each), RBLE stopped at 0.56 V, and the first read was still unstrobed
(`readpath` at ss, nominal). The stack is now 2.52 um pfets and 1.26 um nfets, four times the current
of the two keepers on RBLE at ss and -20 C. The same bench then gave `unstrobed_reads = 0` at all five
corners, and the macro bench, whose search starts out of step the other way (RBLR low, RBLE high),
holds the count at zero at every corner through the row `replica_out_of_step`.
