* rw_rx: read-bitline receiver and keeper
.subckt rw_rx RBL RD VDD VSS

* receiver, trip near VDD/2
XMP1 RD RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ against the wide nfet, trips a rising RBL early
* The nfet's threshold spread set the rising read under mismatch; at twice the width its sigma is
* less than half, and RD still trips near VDD/2 with the 1 um pfet.
XMN1 RD RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ halves the rising read's spread at sf, cold

* keeper, weak enough for every cell to overdrive
XMP2 RBL RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a high RBL, loses to a cell's pull-down path
* A rising RBL is passed by the cell's pfet path, which at ss and cold lost to an l=1 keeper nfet.
XMN2 RBL RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a low RBL, loses to a cell's pull-up path at ss cold
.ends rw_rx
