# Code 0 passed the trim search

The first trim search on the replica fixture (tt_1v80_27C, schematic) passed at every code from 0 to 7,
so it decided nothing. ARR was taken from the replica bitline itself, and in the falling direction it
arrived 0.04 ns after RDR. In the rising direction it led RDR by only 0.41 ns, less than d(0), the
strobe pulse generator and the 0.27 ns pulse, during which the output latch still captures.

Attempts, each on the replica fixture at tt with `python3 -m benches.macro` run by `signoff sim`:

1. Strobe pulse narrowed to about 0.18 ns and the replica bitline loaded with 41 idle read gates and
   14 fF instead of 31 and 12 fF. Code 0 failed (first pass at code 1), but after the keeper nfet was
   made weaker for the slow corner (see `keeper-stall-ss.md`) the rising replica read sped up and
   code 0 passed again, with a lead of 0.30 ns.
2. ARR is now taken from an early bitline inside rw_replica, driven by a second replica cell with
   the same wordlines and data and loaded as a data column (15 idle read gates, 9 fF, a receiver as
   keeper). RDR still comes from the heavy bitline, now 56 idle read gates and 18 fF. The lead of ARR
   over RDR is then set by the extra load and no longer by the detector's trip points alone. Codes 0
   and 1 fail and code 2 passes at tt.

The architecture changes inside rw_replica only; its ports are unchanged. The design review table
carries this as finding S1.
