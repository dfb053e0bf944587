energy: read energy of rw_column, same word against alternating words

* metered supplies
Vcol vcol 0 {vdd}
Vrwl vrwl 0 {vdd}
Vrwlb vrwlb 0 {vdd}
Vstrobe vstrobe 0 {vdd}
Vload vload 0 {vdd}

* column under test
xcol wbl wblb wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5
+ rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 stb rd q vcol 0 rw_column

* write port idle
Rwwl wwl 0 200
Rwbl wbl vload 200
Rwblb wblb 0 200

* the column's share of each row driver; the column's share of the wire comes with its extraction
.subckt row_share NB B RWL RWLB VRWL VRWLB VSS
XMPW RWL NB VRWL VRWL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMNW RWL NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPB RWLB B VRWLB VRWLB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMNB RWLB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends row_share

* one read a cycle, row N at cycle N
* The RWLB driver's input lags RWL's by 50 ps, one inverter.
Vrow0 nb0_src 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 6.5n 0 6.6n {vdd})
Rrow0 nb0_src nb0 200
Vrowb0 b0_src 0 PWL(0 0 2.05n 0 2.15n {vdd} 6.55n {vdd} 6.65n 0)
Rrowb0 b0_src b0 200
xrow0 nb0 b0 rwl0 rwlb0 vrwl vrwlb 0 row_share
Vrow1 nb1_src 0 PWL(0 {vdd} 12n {vdd} 12.1n 0 16.5n 0 16.6n {vdd})
Rrow1 nb1_src nb1 200
Vrowb1 b1_src 0 PWL(0 0 12.05n 0 12.15n {vdd} 16.55n {vdd} 16.65n 0)
Rrowb1 b1_src b1 200
xrow1 nb1 b1 rwl1 rwlb1 vrwl vrwlb 0 row_share
Vrow2 nb2_src 0 PWL(0 {vdd} 22n {vdd} 22.1n 0 26.5n 0 26.6n {vdd})
Rrow2 nb2_src nb2 200
Vrowb2 b2_src 0 PWL(0 0 22.05n 0 22.15n {vdd} 26.55n {vdd} 26.65n 0)
Rrowb2 b2_src b2 200
xrow2 nb2 b2 rwl2 rwlb2 vrwl vrwlb 0 row_share
Vrow3 nb3_src 0 PWL(0 {vdd} 32n {vdd} 32.1n 0 36.5n 0 36.6n {vdd})
Rrow3 nb3_src nb3 200
Vrowb3 b3_src 0 PWL(0 0 32.05n 0 32.15n {vdd} 36.55n {vdd} 36.65n 0)
Rrowb3 b3_src b3 200
xrow3 nb3 b3 rwl3 rwlb3 vrwl vrwlb 0 row_share
Vrow4 nb4_src 0 PWL(0 {vdd} 42n {vdd} 42.1n 0 46.5n 0 46.6n {vdd})
Rrow4 nb4_src nb4 200
Vrowb4 b4_src 0 PWL(0 0 42.05n 0 42.15n {vdd} 46.55n {vdd} 46.65n 0)
Rrowb4 b4_src b4 200
xrow4 nb4 b4 rwl4 rwlb4 vrwl vrwlb 0 row_share
Vrow5 nb5_src 0 PWL(0 {vdd} 52n {vdd} 52.1n 0 56.5n 0 56.6n {vdd})
Rrow5 nb5_src nb5 200
Vrowb5 b5_src 0 PWL(0 0 52.05n 0 52.15n {vdd} 56.55n {vdd} 56.65n 0)
Rrowb5 b5_src b5 200
xrow5 nb5 b5 rwl5 rwlb5 vrwl vrwlb 0 row_share
Vrow6 nb6_src 0 PWL(0 {vdd} 62n {vdd} 62.1n 0 66.5n 0 66.6n {vdd})
Rrow6 nb6_src nb6 200
Vrowb6 b6_src 0 PWL(0 0 62.05n 0 62.15n {vdd} 66.55n {vdd} 66.65n 0)
Rrowb6 b6_src b6 200
xrow6 nb6 b6 rwl6 rwlb6 vrwl vrwlb 0 row_share
Vrow7 nb7_src 0 PWL(0 {vdd} 72n {vdd} 72.1n 0 76.5n 0 76.6n {vdd})
Rrow7 nb7_src nb7 200
Vrowb7 b7_src 0 PWL(0 0 72.05n 0 72.15n {vdd} 76.55n {vdd} 76.65n 0)
Rrowb7 b7_src b7 200
xrow7 nb7 b7 rwl7 rwlb7 vrwl vrwlb 0 row_share
Vrow8 nb8_src 0 PWL(0 {vdd} 82n {vdd} 82.1n 0 86.5n 0 86.6n {vdd})
Rrow8 nb8_src nb8 200
Vrowb8 b8_src 0 PWL(0 0 82.05n 0 82.15n {vdd} 86.55n {vdd} 86.65n 0)
Rrowb8 b8_src b8 200
xrow8 nb8 b8 rwl8 rwlb8 vrwl vrwlb 0 row_share
Vrow9 nb9_src 0 PWL(0 {vdd} 92n {vdd} 92.1n 0 96.5n 0 96.6n {vdd})
Rrow9 nb9_src nb9 200
Vrowb9 b9_src 0 PWL(0 0 92.05n 0 92.15n {vdd} 96.55n {vdd} 96.65n 0)
Rrowb9 b9_src b9 200
xrow9 nb9 b9 rwl9 rwlb9 vrwl vrwlb 0 row_share
Vrow10 nb10_src 0 PWL(0 {vdd} 102n {vdd} 102.1n 0 106.5n 0 106.6n {vdd})
Rrow10 nb10_src nb10 200
Vrowb10 b10_src 0 PWL(0 0 102.05n 0 102.15n {vdd} 106.55n {vdd} 106.65n 0)
Rrowb10 b10_src b10 200
xrow10 nb10 b10 rwl10 rwlb10 vrwl vrwlb 0 row_share
Vrow11 nb11_src 0 PWL(0 {vdd} 112n {vdd} 112.1n 0 116.5n 0 116.6n {vdd})
Rrow11 nb11_src nb11 200
Vrowb11 b11_src 0 PWL(0 0 112.05n 0 112.15n {vdd} 116.55n {vdd} 116.65n 0)
Rrowb11 b11_src b11 200
xrow11 nb11 b11 rwl11 rwlb11 vrwl vrwlb 0 row_share
Vrow12 nb12_src 0 PWL(0 {vdd} 122n {vdd} 122.1n 0 126.5n 0 126.6n {vdd})
Rrow12 nb12_src nb12 200
Vrowb12 b12_src 0 PWL(0 0 122.05n 0 122.15n {vdd} 126.55n {vdd} 126.65n 0)
Rrowb12 b12_src b12 200
xrow12 nb12 b12 rwl12 rwlb12 vrwl vrwlb 0 row_share
Vrow13 nb13_src 0 PWL(0 {vdd} 132n {vdd} 132.1n 0 136.5n 0 136.6n {vdd})
Rrow13 nb13_src nb13 200
Vrowb13 b13_src 0 PWL(0 0 132.05n 0 132.15n {vdd} 136.55n {vdd} 136.65n 0)
Rrowb13 b13_src b13 200
xrow13 nb13 b13 rwl13 rwlb13 vrwl vrwlb 0 row_share
Vrow14 nb14_src 0 PWL(0 {vdd} 142n {vdd} 142.1n 0 146.5n 0 146.6n {vdd})
Rrow14 nb14_src nb14 200
Vrowb14 b14_src 0 PWL(0 0 142.05n 0 142.15n {vdd} 146.55n {vdd} 146.65n 0)
Rrowb14 b14_src b14 200
xrow14 nb14 b14 rwl14 rwlb14 vrwl vrwlb 0 row_share
Vrow15 nb15_src 0 PWL(0 {vdd} 152n {vdd} 152.1n 0 156.5n 0 156.6n {vdd})
Rrow15 nb15_src nb15 200
Vrowb15 b15_src 0 PWL(0 0 152.05n 0 152.15n {vdd} 156.55n {vdd} 156.65n 0)
Rrowb15 b15_src b15 200
xrow15 nb15 b15 rwl15 rwlb15 vrwl vrwlb 0 row_share

* strobe, the column's share of the driver and of the undrawn wire (2 fF over 17 latches); the column's
* own STB track comes with its extraction
Vstb stbn_src 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 7.5n 0 7.6n {vdd} 15n {vdd} 15.1n 0 17.5n 0 17.6n {vdd} 25n {vdd}
+ 25.1n 0 27.5n 0 27.6n {vdd} 35n {vdd} 35.1n 0 37.5n 0 37.6n {vdd} 45n {vdd} 45.1n 0 47.5n 0 47.6n {vdd}
+ 55n {vdd} 55.1n 0 57.5n 0 57.6n {vdd} 65n {vdd} 65.1n 0 67.5n 0 67.6n {vdd} 75n {vdd} 75.1n 0 77.5n 0
+ 77.6n {vdd} 85n {vdd} 85.1n 0 87.5n 0 87.6n {vdd} 95n {vdd} 95.1n 0 97.5n 0 97.6n {vdd} 105n {vdd} 105.1n 0
+ 107.5n 0 107.6n {vdd} 115n {vdd} 115.1n 0 117.5n 0 117.6n {vdd} 125n {vdd} 125.1n 0 127.5n 0 127.6n {vdd}
+ 135n {vdd} 135.1n 0 137.5n 0 137.6n {vdd} 145n {vdd} 145.1n 0 147.5n 0 147.6n {vdd} 155n {vdd} 155.1n 0
+ 157.5n 0 157.6n {vdd})
Rstb stbn_src stbn 200
XMPS stb stbn vstrobe vstrobe sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMNS stb stbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cstb stb 0 0.12f

* next stage on Q
XMPQ q_next q vload vload sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNQ q_next q 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Cq_next q_next 0 2f

* preset: the same bit in every row, or alternating bits with row 0 holding 1
* The word of zeros costs slightly more than the word of ones, so it stands for the same word.
* RD, RBL and the latch start as after a read of row 15, so that every read repeats or every read changes
* and the first read of each half costs as much as the others; no read is left out.
.param alternating=0
.param same=0
.param even={alternating ? 1 : same}
.param odd={alternating ? 0 : same}
.ic v(xcol.xc0.q)={vdd*even} v(xcol.xc0.qb)={vdd*(1-even)}
.ic v(xcol.xc1.q)={vdd*odd} v(xcol.xc1.qb)={vdd*(1-odd)}
.ic v(xcol.xc2.q)={vdd*even} v(xcol.xc2.qb)={vdd*(1-even)}
.ic v(xcol.xc3.q)={vdd*odd} v(xcol.xc3.qb)={vdd*(1-odd)}
.ic v(xcol.xc4.q)={vdd*even} v(xcol.xc4.qb)={vdd*(1-even)}
.ic v(xcol.xc5.q)={vdd*odd} v(xcol.xc5.qb)={vdd*(1-odd)}
.ic v(xcol.xc6.q)={vdd*even} v(xcol.xc6.qb)={vdd*(1-even)}
.ic v(xcol.xc7.q)={vdd*odd} v(xcol.xc7.qb)={vdd*(1-odd)}
.ic v(xcol.xc8.q)={vdd*even} v(xcol.xc8.qb)={vdd*(1-even)}
.ic v(xcol.xc9.q)={vdd*odd} v(xcol.xc9.qb)={vdd*(1-odd)}
.ic v(xcol.xc10.q)={vdd*even} v(xcol.xc10.qb)={vdd*(1-even)}
.ic v(xcol.xc11.q)={vdd*odd} v(xcol.xc11.qb)={vdd*(1-odd)}
.ic v(xcol.xc12.q)={vdd*even} v(xcol.xc12.qb)={vdd*(1-even)}
.ic v(xcol.xc13.q)={vdd*odd} v(xcol.xc13.qb)={vdd*(1-odd)}
.ic v(xcol.xc14.q)={vdd*even} v(xcol.xc14.qb)={vdd*(1-even)}
.ic v(xcol.xc15.q)={vdd*odd} v(xcol.xc15.qb)={vdd*(1-odd)}
.ic v(rd)={vdd*odd} v(xcol.rbl)={vdd*(1-odd)} v(xcol.xlat.s)={vdd*odd} v(xcol.xlat.sb)={vdd*(1-odd)}

.control
set num_threads=1
save v(vcol) i(vcol) i(vrwl) i(vrwlb) i(vstrobe)
tran 10p 160n
meas tran supply find v(vcol) at=1n > /dev/null
meas tran charge_column integ i(vcol) from=0n to=160n > /dev/null
let energy_same_column_fj = -supply*charge_column/16*1e15
meas tran charge_rwl integ i(vrwl) from=0n to=160n > /dev/null
let energy_same_rwl_fj = -supply*charge_rwl/16*1e15
meas tran charge_rwlb integ i(vrwlb) from=0n to=160n > /dev/null
let energy_same_rwlb_fj = -supply*charge_rwlb/16*1e15
meas tran charge_stb integ i(vstrobe) from=0n to=160n > /dev/null
let energy_same_stb_fj = -supply*charge_stb/16*1e15
let energy_same_fj = energy_same_column_fj + energy_same_rwl_fj + energy_same_rwlb_fj + energy_same_stb_fj
print energy_same_fj energy_same_column_fj energy_same_rwl_fj energy_same_rwlb_fj energy_same_stb_fj
set same_fj = $&energy_same_fj

* second half on the alternating preset
alterparam alternating=1
reset
tran 10p 160n
meas tran supply find v(vcol) at=1n > /dev/null
meas tran charge_column integ i(vcol) from=0n to=160n > /dev/null
let energy_alternating_column_fj = -supply*charge_column/16*1e15
meas tran charge_rwl integ i(vrwl) from=0n to=160n > /dev/null
let energy_alternating_rwl_fj = -supply*charge_rwl/16*1e15
meas tran charge_rwlb integ i(vrwlb) from=0n to=160n > /dev/null
let energy_alternating_rwlb_fj = -supply*charge_rwlb/16*1e15
meas tran charge_stb integ i(vstrobe) from=0n to=160n > /dev/null
let energy_alternating_stb_fj = -supply*charge_stb/16*1e15
let energy_alternating_fj = energy_alternating_column_fj + energy_alternating_rwl_fj + energy_alternating_rwlb_fj + energy_alternating_stb_fj
print energy_alternating_fj energy_alternating_column_fj energy_alternating_rwl_fj energy_alternating_rwlb_fj energy_alternating_stb_fj
let same_over_alternating_pct = 100*$same_fj/energy_alternating_fj
print same_over_alternating_pct
.endc

.end
