# Data column read under mismatch at sf, cold

The macro pattern with fixed-seed mismatch (`make pattern-mismatch`, three samples besides the
nominal draw, extracted column) failed at sf_1v71_m20C. The capture margins were 0.238, 0.142 and
0.074 ns against the specification's 0.3 ns, and sample 2 read one bit wrong. At ff_1v89_85C the
same run met every row (0.326 ns lowest). The read-path bench meets its margin row at sf over ten
samples, but it reads two data columns, and the macro has sixteen. The same run on commit f1fb0b9,
after the replica's dummy row was given a data row's wordline wire (`wordline-wire-twice.md`), read
every bit right, but its margins at sf were 0.183, 0.059 and 0.194 ns.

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

The attempts were reverted. To find what sets the spread, we shifted the threshold of one device at a
time by one standard deviation of the kit's mismatch (a copy of the kit's FET models outside the
repository with an added instance parameter on the threshold, the column deck at sf_1v71_m20C,
extracted column, the read of row 1, whose RBL rises; nominal 1.101 ns):

| device, read of row 1 | +1 sigma | -1 sigma |
|---|---|---|
| receiver nfet, 0.42/0.15 | +172 ps | -137 ps |
| cell's transmission-gate nfet, 0.42/0.15 | +107 ps | -94 ps |
| cell's transmission-gate pfet, cell's read inverter pfet | +18, +18 ps | -17, -16 ps |
| keeper nfet, keeper pfet, receiver pfet, cell's read inverter nfet | 7 ps at most | 7 ps at most |

The two minimum nfets carry nearly all of it, about 180 ps a sigma together, which matches the
spread of 0.18 to 0.20 ns over the draws. The waveforms show why. RBL crawls from 0.6 to 1.0 V at
about 0.5 V/ns, as the cell's read inverter pfet and its transmission gate pull against the keeper
nfet, and the receiver nfet then switches RD with little overdrive, so its threshold and the gate's
nfet threshold move the crossing. Widths changed one at a time on the nominal draw moved that read
from 1.101 ns to 0.895 ns (cell's read inverter pfet 1.26 um), 0.783 ns (that and a 1.0 um
transmission-gate pfet), 0.993 ns (receiver nfet 0.84 um), 0.943 ns (transmission-gate nfet
0.84 um) and 1.035 ns (keeper nfet 4 um long); a weaker receiver pfet changed nothing (1.106 ns).

So the mend is a stronger read port in the cell, which sets how fast RBL passes the receiver's
trip. The cell's pfets already fill its height (the read inverter pfet is 0.84 um between the gate
contacts and the n-tap), so a stronger port means a taller cell, a longer RBL and a redrawn column,
and then new write margin, hold SNM and access figures. That is not done, so V7 stays open as
`receiver_mismatch_sf` in `signoff/pending`.
