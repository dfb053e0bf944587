cell: rw_cell10t write margin and hold static noise margin, DC sweeps

.param start_q=1
.param wwl_on=1
.param force_q=1e15
.param force_qb=1e15

Vdd vdd 0 {vdd}

* bitlines and wordlines, each through 200 ohm of driver
Vwbl wbl_src 0 {vdd}
Rwbl wbl_src wbl 200
Vwblb wblb_src 0 {vdd}
Rwblb wblb_src wblb 200
Vwwl wwl_src 0 {wwl_on*vdd}
Rwwl wwl_src wwl 200
Vrwl rwl_src 0 0
Rrwl rwl_src rwl 200
Vrwlb rwlb_src 0 {vdd}
Rrwlb rwlb_src rwlb 200

xcell wbl wblb wwl rwl rwlb rbl vdd 0 rw_cell10t

* RBL parked low and loaded by a receiver inverter
Rkeep rbl 0 100k
XMPR rx rbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR rx rbl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Forcing sources for the butterfly. Each reaches its node through force_q or force_qb: 1 ohm to
* force it, 1e15 ohm (a femtoamp at most) to leave it free. The curves record the node voltages
* themselves, so the 1 ohm drop does not enter.
Vfq fq 0 0
Rfq fq xcell.q {force_q}
Vfqb fqb 0 0
Rfqb fqb xcell.qb {force_qb}

* Each sweep starts from its own state: the nodeset holds q at start_q for the first point only,
* and every later point starts from the one before, so the cell keeps its state until it flips.
.nodeset v(xcell.q)={start_q*vdd} v(xcell.qb)={(1-start_q)*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(wbl) v(wblb) v(xcell.q) v(xcell.qb)

op
let top = v(vdd)
set top = "$&top"

* write 0 into q: q holds 1, WBLB at VDD, WBL swept down
dc Vwbl $top 0 -1m
let held_q = v(xcell.q)[0] gt v(xcell.qb)[0]
let flipped_q = v(xcell.q) lt v(xcell.qb)
let write_margin_q_mv = held_q * vecmax(v(wbl) * flipped_q) * 1000
set write_margin_q_mv = "$&write_margin_q_mv"

* write 0 into qb: q holds 0, WBL at VDD, WBLB swept down
* reset drops every alter but keeps the mismatch draw, so the sweeps change only parameters.
alterparam start_q=0
reset
dc Vwblb $top 0 -1m
let held_qb = v(xcell.qb)[0] gt v(xcell.q)[0]
let flipped_qb = v(xcell.qb) lt v(xcell.q)
let write_margin_qb_mv = held_qb * vecmax(v(wblb) * flipped_qb) * 1000

* A cell that starts in the wrong state or never flips reads 0 mV.
let write_margin_q_mv = $write_margin_q_mv
let sides = vector(2)
let sides[0] = write_margin_q_mv
let sides[1] = write_margin_qb_mv
let write_margin_mv = vecmin(sides)
print write_margin_q_mv write_margin_qb_mv write_margin_mv

* hold: WWL low, both bitlines at VDD, one storage node forced at a time
alterparam wwl_on=0
alterparam start_q=1
alterparam force_q=1
reset
dc Vfq 0 $top 2m
wrdata butterfly_force_q.txt v(xcell.q) v(xcell.qb)

alterparam force_q=1e15
alterparam force_qb=1
reset
dc Vfqb 0 $top 2m
wrdata butterfly_force_qb.txt v(xcell.q) v(xcell.qb)
.endc
.end
