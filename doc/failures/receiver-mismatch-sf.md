# Data column read under mismatch at sf, cold

The macro pattern with fixed-seed mismatch (`make pattern-mismatch`, three samples besides the
nominal draw, extracted column) failed at sf_1v71_m20C. The capture margins were 0.238, 0.142 and
0.074 ns against the specification's 0.3 ns, and sample 2 read one bit wrong. At ff_1v89_85C the
same run met every row (0.326 ns lowest). The read-path bench meets its margin row at sf over ten
samples, but it reads two data columns, and the macro has sixteen.

The macro bench's segments show where the time goes. In sample 3 the slowest read took 1.78 ns from
RWL to RD against 1.18 ns for the nominal draw, while the strobe came at the nominal time. In
sample 2 the slowest read was close to nominal (1.28 ns), but the replica passed one code early. So
both the replica and the slowest of the sixteen data columns spread, and the data column is the
larger part.

The column bench with 20 fixed-seed samples at sf_1v71_m20C (`signoff sim signoff/reuse_window.toml
column --corner sf_1v71_m20C --samples 20`, extracted column) puts the spread in one direction:

| column | RBL rising (RD falling), least to most | sigma | RBL falling |
|---|---|---|---|
| as built | 0.91 to 1.75 ns, median 1.17 | 0.18 ns | 0.52 to 0.60 ns |

Attempts, each run with that column bench, the same 21 draws:

1. Receiver pfet from 1.0 to 0.55 um, so that the receiver trips lower on a rising RBL (schematic
   change and a copy of the layout script with the narrower diffusion). Rising: 0.90 to 1.77 ns,
   sigma 0.18 ns. The falling side slowed to 0.64 to 0.73 ns. No gain.
2. Receiver nfet from 0.42 to 0.84 um, the fix that the design review had proposed for V7, with the
   keeper nfet shortened from 2.0 to 1.8 um to make room and the read row of the foot drawn 0.42 um
   taller (DRC and LVS clean, 315.5 um2). Rising: 1.00 to 1.74 ns, sigma 0.20 ns. No gain.
3. Earlier, before this run (in `replica-mismatch.md`): more keeper gates on the replica's own RDR
   moved the first passing code at ss to 6 and still left a read-path sample at sf at 0.296 ns.

Neither receiver device sets the spread, so the rising RBL itself must: the cell's read inverter pfet
and transmission gate (0.84, 0.42 and 0.64 um at l = 0.15) pulling against the keeper nfet at sf and
-20 C. The attempts were reverted. Mending it means a stronger or better matched read port in the
cell, which changes the drawn cell, its write margin and its hold SNM, or a larger replica allowance
at the cost of clock to Q at every corner. Neither is done, so V7 stays open as
`receiver_mismatch_sf` in `signoff/pending`.
