* rw_cell10t: 10T non-precharge cell, 6T core with a buffered transmission-gate read port
.subckt rw_cell10t WBL WBLB WWL RWL RWLB RBL VDD VSS

* storage core
* The read port never loads q or qb, but with WWL high and both bitlines high the access device
* pulls the low node up, so the pull-down must still outpull it.
XMN1 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, less threshold mismatch for hold SNM
XMP1 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lifts the trip point of the strong nfet toward mid-supply
XMN2 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMN1
XMP2 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMP1

* write access
* In this kit an nfet of l=0.3 has a lower threshold and less mismatch than one of l=0.15, for
* about 15% less current at full gate drive, so the long access device writes better and disturbs less.
XMN3 WBL WWL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, halves the spread of the write margin
XMN4 WBLB WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMN3

* read buffer, rd = not q
XMN5 rd q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ overdrives the keeper's pfet on a falling RBL
* The pfet path carries a rising RBL past the receiver's trip. At 0.84 and 0.64 um it crawled there
* against the keeper at sf and cold, and the receiver's threshold spread set the read.
XMP5 rd q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ rising RBL fast through the receiver's trip

* read transmission gate
XMN6 RBL RWL rd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of 16 drain loads on RBL
XMP6 RBL RWLB rd VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMP5, one of 16 drain loads on RBL
.ends rw_cell10t
