column: read path of rw_column against its keeper in both directions

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* column under test
xcol wbl wblb wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5
+ rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 stb rd q vdd 0 rw_column

* write port idle
Rwwl wwl 0 200
Rwbl wbl vdd 200
Rwblb wblb 0 200

* row driver as in the decoder, with the load of a whole row
.subckt row_driver NB RWL RWLB VDD VSS
XMPW RWL NB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the decoder's RWL driver
XMNW RWL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XMPX XB NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, feeds the RWLB driver
XMNX XB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMPB RWLB XB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the decoder's RWLB driver
XMNB RWLB XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
* wire of the other 15 columns, from the extracted column; this column brings its own
CRWL RWL VSS 25f
CRWLB RWLB VSS 24f
XMLN VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ read-gate nfets of the other 15 columns
XMLP VDD RWLB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ read-gate pfets of the other 15 columns
.ends row_driver

* one read a cycle, row N at cycle N
Vrow0 nb0_src 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 6.5n 0 6.6n {vdd})
Rrow0 nb0_src nb0 200
xrow0 nb0 rwl0 rwlb0 vdd 0 row_driver
Vrow1 nb1_src 0 PWL(0 {vdd} 12n {vdd} 12.1n 0 16.5n 0 16.6n {vdd})
Rrow1 nb1_src nb1 200
xrow1 nb1 rwl1 rwlb1 vdd 0 row_driver
Vrow2 nb2_src 0 PWL(0 {vdd} 22n {vdd} 22.1n 0 26.5n 0 26.6n {vdd})
Rrow2 nb2_src nb2 200
xrow2 nb2 rwl2 rwlb2 vdd 0 row_driver
Vrow3 nb3_src 0 PWL(0 {vdd} 32n {vdd} 32.1n 0 36.5n 0 36.6n {vdd})
Rrow3 nb3_src nb3 200
xrow3 nb3 rwl3 rwlb3 vdd 0 row_driver
Vrow4 nb4_src 0 PWL(0 {vdd} 42n {vdd} 42.1n 0 46.5n 0 46.6n {vdd})
Rrow4 nb4_src nb4 200
xrow4 nb4 rwl4 rwlb4 vdd 0 row_driver
Vrow5 nb5_src 0 PWL(0 {vdd} 52n {vdd} 52.1n 0 56.5n 0 56.6n {vdd})
Rrow5 nb5_src nb5 200
xrow5 nb5 rwl5 rwlb5 vdd 0 row_driver
Vrow6 nb6_src 0 PWL(0 {vdd} 62n {vdd} 62.1n 0 66.5n 0 66.6n {vdd})
Rrow6 nb6_src nb6 200
xrow6 nb6 rwl6 rwlb6 vdd 0 row_driver
Vrow7 nb7_src 0 PWL(0 {vdd} 72n {vdd} 72.1n 0 76.5n 0 76.6n {vdd})
Rrow7 nb7_src nb7 200
xrow7 nb7 rwl7 rwlb7 vdd 0 row_driver
Vrow8 nb8_src 0 PWL(0 {vdd} 82n {vdd} 82.1n 0 86.5n 0 86.6n {vdd})
Rrow8 nb8_src nb8 200
xrow8 nb8 rwl8 rwlb8 vdd 0 row_driver
Vrow9 nb9_src 0 PWL(0 {vdd} 92n {vdd} 92.1n 0 96.5n 0 96.6n {vdd})
Rrow9 nb9_src nb9 200
xrow9 nb9 rwl9 rwlb9 vdd 0 row_driver
Vrow10 nb10_src 0 PWL(0 {vdd} 102n {vdd} 102.1n 0 106.5n 0 106.6n {vdd})
Rrow10 nb10_src nb10 200
xrow10 nb10 rwl10 rwlb10 vdd 0 row_driver
Vrow11 nb11_src 0 PWL(0 {vdd} 112n {vdd} 112.1n 0 116.5n 0 116.6n {vdd})
Rrow11 nb11_src nb11 200
xrow11 nb11 rwl11 rwlb11 vdd 0 row_driver
Vrow12 nb12_src 0 PWL(0 {vdd} 122n {vdd} 122.1n 0 126.5n 0 126.6n {vdd})
Rrow12 nb12_src nb12 200
xrow12 nb12 rwl12 rwlb12 vdd 0 row_driver
Vrow13 nb13_src 0 PWL(0 {vdd} 132n {vdd} 132.1n 0 136.5n 0 136.6n {vdd})
Rrow13 nb13_src nb13 200
xrow13 nb13 rwl13 rwlb13 vdd 0 row_driver
Vrow14 nb14_src 0 PWL(0 {vdd} 142n {vdd} 142.1n 0 146.5n 0 146.6n {vdd})
Rrow14 nb14_src nb14 200
xrow14 nb14 rwl14 rwlb14 vdd 0 row_driver
Vrow15 nb15_src 0 PWL(0 {vdd} 152n {vdd} 152.1n 0 156.5n 0 156.6n {vdd})
Rrow15 nb15_src nb15 200
xrow15 nb15 rwl15 rwlb15 vdd 0 row_driver

* strobe pulse as in rw_ctrl, on a DLY edge from the delay line
* signoff/rw_column.toml supplies only the column's own cells, so the pulse part of rw_ctrl is copied
* here rather than instantiated. Keep it in step with rw_ctrl.
.subckt strobe_pulse DLY STB VDD VSS
XMP15 SF1 STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on STB
XMN15 SF1 STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP16 SF2 SF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN16 SF2 SF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP31 SF3 SF2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN31 SF3 SF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP32 SF4 SF3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN32 SF4 SF3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP17 DLN DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN17 DLN DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP27 FD1 DLN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP28 FIRED ARMED FD1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMN27 FIRED DLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN28 FIRED ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP29 AR1 SF4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP30 ARMED FIRED AR1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMN29 ARMED SF4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the pulse, the fast edge
XMN30 ARMED FIRED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP18 STBN DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the strobe driver
XMP19 STBN ARMED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XMN18 STBN DLY SB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMN19 SB1 ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP20 STB STBN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 17 latch tails and 70 um of wire at full swing
XMN20 STB STBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half the pfet
.ends strobe_pulse

* one strobe a cycle
* DLY rises 5.3 ns into the cycle, so STB reaches half supply 3.26 to 3.30 ns after RWL at every corner.
* That is no earlier than the macro's own strobe at ss_1v71_m20C (3.22 ns), where RD comes latest,
* and the pulse still ends well inside the wordline. DLY falls after the wordline to re-arm the pulse.
Vdly dly_src 0 PWL(0 0 5.3n 0 5.4n {vdd} 8n {vdd} 8.1n 0 15.3n 0 15.4n {vdd} 18n {vdd} 18.1n 0 25.3n 0
+ 25.4n {vdd} 28n {vdd} 28.1n 0 35.3n 0 35.4n {vdd} 38n {vdd} 38.1n 0 45.3n 0 45.4n {vdd} 48n {vdd} 48.1n 0
+ 55.3n 0 55.4n {vdd} 58n {vdd} 58.1n 0 65.3n 0 65.4n {vdd} 68n {vdd} 68.1n 0 75.3n 0 75.4n {vdd} 78n {vdd}
+ 78.1n 0 85.3n 0 85.4n {vdd} 88n {vdd} 88.1n 0 95.3n 0 95.4n {vdd} 98n {vdd} 98.1n 0 105.3n 0 105.4n {vdd}
+ 108n {vdd} 108.1n 0 115.3n 0 115.4n {vdd} 118n {vdd} 118.1n 0 125.3n 0 125.4n {vdd} 128n {vdd} 128.1n 0
+ 135.3n 0 135.4n {vdd} 138n {vdd} 138.1n 0 145.3n 0 145.4n {vdd} 148n {vdd} 148.1n 0 155.3n 0 155.4n {vdd}
+ 158n {vdd} 158.1n 0)
Rdly dly_src dly 200
xstrobe dly stb vdd 0 strobe_pulse

* the other 15 column latches, the replica latch and the wire: the other columns' extracted STB
* (1.39 fF each) and the undrawn 2 fF of rw_ctrl
XMLS 0 stb 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ strobe devices of 16 other latches
Cstb stb 0 23f

* next stage on Q
XMPQ q_next q vload vload sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNQ q_next q 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Cq_next q_next 0 2f

* preset contents
* Every storage node is preset, so the operating point has a single solution.
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
* RD and Q low, as after a read of 0
.ic v(xcol.rbl)={vdd} v(rd)=0 v(xcol.xlat.sb)={vdd} v(xcol.xlat.s)=0

* Integration (README, Time steps): trtol 0.25 with steps up to 1 ns and bypass gave access times
* within 6 ps of steps bounded to 10 ps at ngspice's own tolerance, in 40% of the time.
.options trtol=0.25 bypass=1

.control
set num_threads=1
save v(vdd) v(stb) v(rd) v(q) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
tran 10p 163n 0 1n
* Quiet the measures, so that only the figures print.
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2

* access of every read that changes RD
* A missing RD edge is found at a later read or not at all, so a failed read never passes.
meas tran access0 trig v(rwl0) val=$&half rise=1 targ v(rd) val=$&half td=2n rise=1 > /dev/null
meas tran access1 trig v(rwl1) val=$&half rise=1 targ v(rd) val=$&half td=12n fall=1 > /dev/null
meas tran access2 trig v(rwl2) val=$&half rise=1 targ v(rd) val=$&half td=22n rise=1 > /dev/null
meas tran access4 trig v(rwl4) val=$&half rise=1 targ v(rd) val=$&half td=42n fall=1 > /dev/null
meas tran access5 trig v(rwl5) val=$&half rise=1 targ v(rd) val=$&half td=52n rise=1 > /dev/null
meas tran access6 trig v(rwl6) val=$&half rise=1 targ v(rd) val=$&half td=62n fall=1 > /dev/null
meas tran access8 trig v(rwl8) val=$&half rise=1 targ v(rd) val=$&half td=82n rise=1 > /dev/null
meas tran access9 trig v(rwl9) val=$&half rise=1 targ v(rd) val=$&half td=92n fall=1 > /dev/null
meas tran access10 trig v(rwl10) val=$&half rise=1 targ v(rd) val=$&half td=102n rise=1 > /dev/null
meas tran access11 trig v(rwl11) val=$&half rise=1 targ v(rd) val=$&half td=112n fall=1 > /dev/null
meas tran access12 trig v(rwl12) val=$&half rise=1 targ v(rd) val=$&half td=122n rise=1 > /dev/null
meas tran access14 trig v(rwl14) val=$&half rise=1 targ v(rd) val=$&half td=142n fall=1 > /dev/null
meas tran access15 trig v(rwl15) val=$&half rise=1 targ v(rd) val=$&half td=152n rise=1 > /dev/null

* the worse read of each direction of RBL, which moves against RD
let rise = access1
let rise = max(rise, access4)
let rise = max(rise, access6)
let rise = max(rise, access9)
let rise = max(rise, access11)
let rise = max(rise, access14)
let fall = access0
let fall = max(fall, access2)
let fall = max(fall, access5)
let fall = max(fall, access8)
let fall = max(fall, access10)
let fall = max(fall, access12)
let fall = max(fall, access15)
let rbl_access_rise_ns = rise*1e9
let rbl_access_fall_ns = fall*1e9
let rbl_access_ns = max(rise, fall)*1e9
print rbl_access_ns rbl_access_rise_ns rbl_access_fall_ns

* Q at the end of every cycle
let q_errors = 0
meas tran q0 find v(q) at=11.5n > /dev/null
let q_errors = q_errors + (abs(q0 - supply) gt 0.1*supply)
meas tran q1 find v(q) at=21.5n > /dev/null
let q_errors = q_errors + (abs(q1 - 0) gt 0.1*supply)
meas tran q2 find v(q) at=31.5n > /dev/null
let q_errors = q_errors + (abs(q2 - supply) gt 0.1*supply)
meas tran q3 find v(q) at=41.5n > /dev/null
let q_errors = q_errors + (abs(q3 - supply) gt 0.1*supply)
meas tran q4 find v(q) at=51.5n > /dev/null
let q_errors = q_errors + (abs(q4 - 0) gt 0.1*supply)
meas tran q5 find v(q) at=61.5n > /dev/null
let q_errors = q_errors + (abs(q5 - supply) gt 0.1*supply)
meas tran q6 find v(q) at=71.5n > /dev/null
let q_errors = q_errors + (abs(q6 - 0) gt 0.1*supply)
meas tran q7 find v(q) at=81.5n > /dev/null
let q_errors = q_errors + (abs(q7 - 0) gt 0.1*supply)
meas tran q8 find v(q) at=91.5n > /dev/null
let q_errors = q_errors + (abs(q8 - supply) gt 0.1*supply)
meas tran q9 find v(q) at=101.5n > /dev/null
let q_errors = q_errors + (abs(q9 - 0) gt 0.1*supply)
meas tran q10 find v(q) at=111.5n > /dev/null
let q_errors = q_errors + (abs(q10 - supply) gt 0.1*supply)
meas tran q11 find v(q) at=121.5n > /dev/null
let q_errors = q_errors + (abs(q11 - 0) gt 0.1*supply)
meas tran q12 find v(q) at=131.5n > /dev/null
let q_errors = q_errors + (abs(q12 - supply) gt 0.1*supply)
meas tran q13 find v(q) at=141.5n > /dev/null
let q_errors = q_errors + (abs(q13 - supply) gt 0.1*supply)
meas tran q14 find v(q) at=151.5n > /dev/null
let q_errors = q_errors + (abs(q14 - 0) gt 0.1*supply)
meas tran q15 find v(q) at=161.5n > /dev/null
let q_errors = q_errors + (abs(q15 - supply) gt 0.1*supply)
print q_errors

* Q as STB starts to rise, still the datum of the cycle before: the latch takes nothing ahead of its
* strobe. At a tenth of the supply the strobe devices are still off. The count starts at all 16 reads and
* each read found right takes one off, so a strobe that never rises leaves its read counted.
let tenth = supply/10
let q_early = 16
meas tran qs0 find v(q) when v(stb)=$&tenth rise=1 > /dev/null
let q_early = q_early - (abs(qs0 - 0) le 0.1*supply)
meas tran qs1 find v(q) when v(stb)=$&tenth rise=2 > /dev/null
let q_early = q_early - (abs(qs1 - supply) le 0.1*supply)
meas tran qs2 find v(q) when v(stb)=$&tenth rise=3 > /dev/null
let q_early = q_early - (abs(qs2 - 0) le 0.1*supply)
meas tran qs3 find v(q) when v(stb)=$&tenth rise=4 > /dev/null
let q_early = q_early - (abs(qs3 - supply) le 0.1*supply)
meas tran qs4 find v(q) when v(stb)=$&tenth rise=5 > /dev/null
let q_early = q_early - (abs(qs4 - supply) le 0.1*supply)
meas tran qs5 find v(q) when v(stb)=$&tenth rise=6 > /dev/null
let q_early = q_early - (abs(qs5 - 0) le 0.1*supply)
meas tran qs6 find v(q) when v(stb)=$&tenth rise=7 > /dev/null
let q_early = q_early - (abs(qs6 - supply) le 0.1*supply)
meas tran qs7 find v(q) when v(stb)=$&tenth rise=8 > /dev/null
let q_early = q_early - (abs(qs7 - 0) le 0.1*supply)
meas tran qs8 find v(q) when v(stb)=$&tenth rise=9 > /dev/null
let q_early = q_early - (abs(qs8 - 0) le 0.1*supply)
meas tran qs9 find v(q) when v(stb)=$&tenth rise=10 > /dev/null
let q_early = q_early - (abs(qs9 - supply) le 0.1*supply)
meas tran qs10 find v(q) when v(stb)=$&tenth rise=11 > /dev/null
let q_early = q_early - (abs(qs10 - 0) le 0.1*supply)
meas tran qs11 find v(q) when v(stb)=$&tenth rise=12 > /dev/null
let q_early = q_early - (abs(qs11 - supply) le 0.1*supply)
meas tran qs12 find v(q) when v(stb)=$&tenth rise=13 > /dev/null
let q_early = q_early - (abs(qs12 - 0) le 0.1*supply)
meas tran qs13 find v(q) when v(stb)=$&tenth rise=14 > /dev/null
let q_early = q_early - (abs(qs13 - supply) le 0.1*supply)
meas tran qs14 find v(q) when v(stb)=$&tenth rise=15 > /dev/null
let q_early = q_early - (abs(qs14 - supply) le 0.1*supply)
meas tran qs15 find v(q) when v(stb)=$&tenth rise=16 > /dev/null
let q_early = q_early - (abs(qs15 - 0) le 0.1*supply)
print q_early
.endc

.end
