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

## On the finished macro

Two faults in the evidence were found first. The macro bench searched one die and read another
(X2 in the design review): ngspice draws each device's mismatch as it expands the netlist, and
rw_macro expanded the write decoder between the read decoder and the replica, so the replica and
the delay line of the pattern were other draws than those of the search fixture. Printed from the
decks of sample 1 at sf_1v71_m20C, the replica's receiver nfet had a threshold of 0.810 V in the
search and 0.718 V in the pattern, and the replica cell's gate nfet 0.630 V against 0.707 V. With
rw_macro expanding the control, the read decoder, the replica and the delay line first, in the
fixture's order, both decks draw 0.810 and 0.630 V. The read-path bench's search and read decks
already drew the same (0.810 V in both). The earlier `make pattern-mismatch` figures above are
therefore from dice whose code was searched on another draw.

The read-path bench also drew two data columns a sample while the macro has sixteen (W1). It now
reads sixteen, each its own draw, in two opposite phases. Run once on the design as it stood
(commit 5160b2d, `signoff sim signoff/reuse_window.toml readpath --corner sf_1v71_m20C --samples 10`,
schematic blocks with the extracted column), it failed as the macro had:

| draw | first pass | capture margin, slowest of 16 columns | Q errors |
|---|---|---|---|
| nominal | 3 | 0.856 ns | 0 |
| samples 1 to 10 | 2 or 3 | 0.371, 0.371, 0.151, 0.461, 0.431, 0.314, 0.117, 0.652, 0.061, 0.548 ns | 0 |

Three of ten samples missed 0.3 ns, and the margin spread with a sigma of 0.19 ns.

`make pattern-mismatch` on the one-die order (commit a5f4c8d, three samples besides the nominal
draw) still missed at sf, so X2 had not caused V7:

| corner | first pass | capture margin | slowest RWL to RD | bit errors |
|---|---|---|---|---|
| ff_1v89_85C, nominal and samples 1 to 3 | 2 | 0.529; 0.395, 0.442, 0.448 ns | 0.60 to 0.70 ns | 0 |
| sf_1v71_m20C, nominal and samples 1 to 3 | 3; 3, 2, 2 | 0.902; 0.229, 0.080, 0.188 ns | 1.16; 1.52, 1.88, 1.76 ns | 0 |

### The read port, sized by figures

Threshold spread under the kit's mismatch at sf_1v71_m20C (120 devices a size, an operating point
at Vds 0.05 V, signoff's start-up file, BSIM4 vth):

| nfet | 0.42/0.15 | 0.64/0.15 | 0.84/0.15 | 1.26/0.15 | 0.42/0.3 | 0.84/0.3 |
|---|---|---|---|---|---|---|
| mean, sigma | 0.704 V, 61 mV | 0.718 V, 33 mV | 0.732 V, 25 mV | 0.733 V, 16 mV | 0.603 V, 28 mV | 0.663 V, 11 mV |

The pfets spread less: 20 mV at 0.64 um, 14 to 15 mV at 1.0 and 1.26 um. The column bench at
sf_1v71_m20C was then rerun for each variant on the extracted column with the devices resized in
the extracted netlist (wire kept), on one set of 21 draws (nominal and seeds 1 to 20). These reruns
used ngspice's plain start-up, which draws other values than signoff's for the same seed, so the
table compares variants with each other and not with signoff's figures above.

| variant | rising access, least / median / most | sigma | nominal | energy ratio at tt |
|---|---|---|---|---|
| as built | 1.096 / 1.290 / 1.853 ns | 0.202 ns | 1.152 ns | 17.4% |
| a: receiver nfet 0.42/0.3 | 1.306 / 1.448 / 1.640 ns | 0.092 ns | 1.296 ns | 17.2% |
| c: receiver nfet 0.84/0.15, keeper kept at 0.42/2.0 | 1.050 / 1.188 / 1.342 ns | 0.082 ns | 1.046 ns | 17.4% |
| c with the keeper nfet at 1.8 um (10 samples) | 1.089 / 1.264 / 1.435 ns | 0.102 ns | 1.087 ns | |
| d: gate nfet 0.84/0.15 | 0.984 / 1.123 / 1.693 ns | 0.190 ns | 1.076 ns | 17.3% |
| e: cell read pfet 1.26 um, gate pfet 1.0 um | 0.834 / 0.906 / 1.138 ns | 0.086 ns | 0.859 ns | 18.0% |
| e and a | 0.962 / 1.013 / 1.106 ns | 0.039 ns | 0.958 ns | 17.8% |
| e and c | 0.784 / 0.833 / 0.910 ns | 0.035 ns | 0.778 ns | |
| e with the receiver nfet 0.84/0.3 | 0.913 / 0.969 / 1.014 ns | 0.024 ns | 0.903 ns | |

On the same draws the wider receiver (c) does cut the spread. Attempt 2 above seemed not to because
its foot was redrawn and re-extracted, so the devices were numbered afresh and each seed drew for
other devices: its 21 draws were not the as-built ones. Its shorter keeper added about 40 ps and 15%
of sigma. One-sigma threshold shifts show what c leaves: its lower trip puts the crossing at an RBL
of 0.93 V, where the cell's gate nfet still carries the line, so that nfet still moves the read by
104 ps a sigma. With the stronger pfet path (e) the line crosses the receiver's trip at about
0.95 V/ns instead of 0.5 V/ns, and every threshold counts for less.

## Attempts on the finished macro

1. Receiver nfet 0.84/0.15 with the keeper kept at 0.42/2.0, drawn in a read row 0.15 um taller
   (DRC and LVS clean), with the replica deciding on its six receivers together (X1) and its
   dummy row given a data row's load (X5). The sixteen-column bench at sf (ten samples) gave
   0.245 to 0.672 ns, sigma 0.122 ns, and two samples below 0.3 ns. Missed. An estimate from the
   column and cell parts of the spread had put c's worst read on a three-sigma die 0.58 ns past
   its nominal, against 0.60 ns of room.
2. Attempt 1 with the stronger cell read port of variant e: read pfet 1.26/0.15 and gate pfet
   1.0/0.15, drawn in a cell 0.42 um taller (3.815 um; column 347.5 um2, DRC and LVS clean). The
   replica's loads follow the cell through the generator, and its RBL wire estimate follows the new
   extraction (21.4 fF). The sixteen-column bench gave 0.654 to 0.754 ns at sf over ten samples
   (sigma 0.037 ns), 0.384 ns lowest at ff and 0.629 ns at fs over three, with no wrong Q (CI of
   commit 78cdfbb). Met; `receiver_mismatch_sf` left the pending list. The write margin and hold
   SNM did not move (504.5 and 596.1 mV), because the storage core is unchanged.

`make pattern-mismatch` on commit 78cdfbb met every row:

| corner | first pass | capture margin | slowest RWL to RD | bit errors |
|---|---|---|---|---|
| ff_1v89_85C, nominal and samples 1 to 3 | 1 | 0.462; 0.461, 0.422, 0.406 ns | 0.46; 0.47, 0.48, 0.47 ns | 0 |
| sf_1v71_m20C, nominal and samples 1 to 3 | 2 | 0.810; 0.702, 0.676, 0.667 ns | 0.80; 0.88, 0.85, 0.87 ns | 0 |
