# Strobe pulse too short at ff

With the pulse chain at 0.25 um, the five-corner macro run (`signoff sim signoff/reuse_window.toml
macro --corner ss_1v71_m20C,ff_1v89_85C,sf_1v71_m20C,fs_1v71_m20C -j 4`, schematic) failed at
ff_1v89_85C. The pulse was 0.12 ns wide there, and in cycle 14 every column whose Q had to rise kept
its old value although RD had arrived 0.8 ns before the strobe. The capture stack could not flip
the storage pair within the pulse.

The same run showed a fault of the bench: the next read of those columns found no Q edge to time
and the bench stopped, where it should have counted the errors of cycle 14. The macro bench now times
only the bits whose Q held the previous datum before the edge, and counts every wrong bit.

Fix: a longer pulse chain, and later a stronger capture stack with a chain of 0.3 um (see
`code0-passes.md`, attempt 3, for why the pulse could not simply stay long).
