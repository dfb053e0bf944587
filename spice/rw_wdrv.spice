* rw_wdrv: write-data latch and bitline drivers
.subckt rw_wdrv EN D WBL WBLB VDD VSS

* data latch, open in the low clock phase
XLAT D EN DQ DQB VDD VSS rw_dlat

* bitline drivers
XMP1 WBL DQB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 access drains and 50 um of wire in 1 ns at ss
XMN1 WBL DQB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls against the cell's pull-up on a write of 0
XMP2 WBLB DQ VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as WBL
XMN2 WBLB DQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as WBL
.ends rw_wdrv
