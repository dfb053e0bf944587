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
3. The five-corner macro run (`signoff sim signoff/reuse_window.toml macro -j 5`) then found code 0
   passing at ff_1v89_85C, where ARR led RDR by 0.41 ns but the strobe pulse after a 0.5 ns chain
   was 0.28 ns wide, and the latch still captured data arriving inside it. The lead grows 3.6 times
   from ff to ss (the rising bitline fights the keeper at cold) while the delay line slows only
   twice, so the heavy bitline could not simply be loaded more. The pulse chain is now 0.3 um long
   with a stronger capture stack in rw_latch (1.26 um, strobe device 0.84 um), the replica bitline
   carries 66 idle read gates and 22 fF, and the delay step is 0.19 ns at tt (starving devices of
   0.7 um and 0.55 um). On the search fixture alone (scratch runs with signoff's corner headers) the
   first passing codes became 1 at ff, 2 at tt and 5 at ss, and the CI run of 2026-12-23 gave the
   same codes with every macro row met at all five corners.
