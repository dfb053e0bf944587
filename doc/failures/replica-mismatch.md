# Trim range against the replica's own mismatch

The landed replica was one cell on a line with 66 idle read gates and 22 fF. Its rising edge at
ss_1v71_m20C is a small difference between the cell's pull-up and the keeper nfet, so its own mismatch
was never trimmed out. The read-path bench (`signoff sim` of `readpath`, ten fixed-seed mismatch
samples at ss_1v71_m20C, schematic column) gave first passing codes of 3 to 7, one sample outside the
1 to 6 that the search needs, and trimmed capture margins of 2.07 to 2.83 ns: the heavy line arrived
2.2 to 2.7 ns after a data column in the rising direction.

Attempts, each run with the read-path bench:

1. Four heavy cells, each with 1.5 times a data column's load and one keeper, one receiver. At ss the
   codes narrowed to 3 to 5, but at ff_1v89_85C two of ten samples passed at code 0 (schematic
   column, before the layout landed).
2. A delay step that tracks the bitline: each starved stage pair fought a keeper-sized nfet (0.42/2.0)
   while the line propagated. With the stage heads at l = 0.55 and 0.3 um no output rose at all, and at
   0.2 um the steps ran from 0.28 to 0.55 ns. A delay line that can stall is no strobe, so it was
   dropped and rw_delay is as landed.
3. On the extracted column, six heavy cells against six receivers and keepers, 1.2 times a drawn data
   column's load each, two early cells, and four starved inverters of the delay line's devices
   between RDR and the replica latch. With six keepers on one receiver RDR had been the slow edge of
   the replica (0.9 ns behind a data column at ss even at 1.1 times the load); with a receiver a cell
   the heavy line tracks a data column within 0.1 ns. Nominal first passing codes are 2 (ff, tt, sf),
   3 (fs) and 4 (ss), with trimmed margins of 0.57 to 0.98 ns. Over ten samples a corner the codes
   were 1 to 2 at ff and 3 to 4 at ss, and every read-path row was met.

Two variants of attempt 3 were run and not kept. Five starved inverters gave codes of 2 to 5, but one
sample at sf had a margin of 0.147 ns. Two more keeper gates on RDR, with four inverters, moved the
code at ss to 6 in one sample and still left one sample at sf at 0.296 ns. Both failures at sf come
from the data column's own receiver and are finding V7 of the design review.

4. The five-corner macro run of attempt 3 then missed the capture margin at sf_1v71_m20C (0.14 ns)
   and fs_1v71_m20C (0.29 ns), where the read-path bench had shown 0.67 ns. In the macro half the
   columns read a rising bitline in the same cycle as the replica reads its fast, falling line, and
   ARR came 0.2 ns earlier in those cycles because a falling early line tripped its detector at 0.7
   VDD. The read-path bench had one column in step with the replica and never paired the two. Both
   directions of the early line now trip the same 0.3 VDD detector, the hold is five starved
   inverters, and the read-path bench reads two columns in opposite phase, so each direction of a
   data column meets each direction of the replica. The macro at sf and fs then gave 0.49 and 0.44
   ns (four inverters, 0.3 VDD detector). The figures of this design over ten samples a corner are
   in the design review and the README.
