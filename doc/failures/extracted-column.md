# The drawn column is slower than its schematic

The drawn rw_column (`layout/rw_column.py`) carries 36 fF on RBL (19.8 fF of wire, the rest device
junctions), against the 9 fF of wire that the schematic had estimated. Most of the wire capacitance
is coupling to WBLB (4.6 fF), RWL and RWLB (2.7 fF each) and the rails. The column bench on the
extracted netlist gave 0.88 ns of read-bitline access at tt_1v80_27C and 1.85 ns at ss_1v71_m20C,
about twice the schematic's figures, still under the 2.5 ns limit of the specification. The
energy ratio rose from 16.5% to 19.0%, because the word lines now carry their drawn wire too.

Fix: the replica was sized against the drawn column (20 fF of wire a cell), and every bench now
simulates the extracted column. The coupling of RBL to WBLB comes from a metal1 detour that takes
each cell's WBLB contact past the RBL contacts. Moving RBL to the far side of WBLB with a shield line
would remove it and was not tried.
