* rw_delay: strobe delay, 1, 2 and 4 starved stage pairs switched in by the trim code
.subckt rw_delay IN T0 T1 T2 OUT VDD VSS

* code complements
XMPC0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNC0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPC1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNC1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPC2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNC2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* Each pair starves the fall of its first inverter and the rise of its second, so a rising IN
* meets one starved nfet and one starved pfet a pair and the skewed corners keep even steps.
* A falling IN takes the unstarved halves. A pair's first gate is 0.55 um against 0.42 um at
* the selection gate: the lighter load on a group's last pair offsets the slow edge that the
* selection gate sees, which keeps the steps even.

* group of 1
XMPA0_0 HALF0_0 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNA0_0 HALF0_0 IN FOOT0_0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNF0_0 FOOT0_0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the fall
XMPH0_0 HEAD0_0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the rise; shorter for the weaker pfet
XMPB0_0 PAIR0_0 HALF0_0 HEAD0_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB0_0 PAIR0_0 HALF0_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* select group 0 or its bypass
XMPBY0 BYPASS0 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the delayed side
XMPBE0 BYPASS0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNBY0 BYPASS0 IN BYPASS0S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the delayed side
XMNBE0 BYPASS0S TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, wide to speed the stack
XMPDL0 DELAYED0 PAIR0_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the bypass side
XMPDE0 DELAYED0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNDL0 DELAYED0 PAIR0_0 DELAYED0S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the bypass side
XMNDE0 DELAYED0S T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, wide to speed the stack
XMPS0A STAGE1 BYPASS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next group
XMPS0B STAGE1 DELAYED0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next group
XMNS0A STAGE1 BYPASS0 STAGE1S VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XMNS0B STAGE1S DELAYED0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series

* group of 2
XMPA1_0 HALF1_0 STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNA1_0 HALF1_0 STAGE1 FOOT1_0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNF1_0 FOOT1_0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the fall
XMPH1_0 HEAD1_0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the rise; shorter for the weaker pfet
XMPB1_0 PAIR1_0 HALF1_0 HEAD1_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB1_0 PAIR1_0 HALF1_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPA1_1 HALF1_1 PAIR1_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNA1_1 HALF1_1 PAIR1_0 FOOT1_1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNF1_1 FOOT1_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the fall
XMPH1_1 HEAD1_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the rise; shorter for the weaker pfet
XMPB1_1 PAIR1_1 HALF1_1 HEAD1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB1_1 PAIR1_1 HALF1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* select group 1 or its bypass
XMPBY1 BYPASS1 STAGE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the delayed side
XMPBE1 BYPASS1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNBY1 BYPASS1 STAGE1 BYPASS1S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the delayed side
XMNBE1 BYPASS1S TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, wide to speed the stack
XMPDL1 DELAYED1 PAIR1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the bypass side
XMPDE1 DELAYED1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNDL1 DELAYED1 PAIR1_1 DELAYED1S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the bypass side
XMNDE1 DELAYED1S T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, wide to speed the stack
XMPS1A STAGE2 BYPASS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next group
XMPS1B STAGE2 DELAYED1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next group
XMNS1A STAGE2 BYPASS1 STAGE2S VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
XMNS1B STAGE2S DELAYED1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series

* group of 4
XMPA2_0 HALF2_0 STAGE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNA2_0 HALF2_0 STAGE2 FOOT2_0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNF2_0 FOOT2_0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the fall
XMPH2_0 HEAD2_0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the rise; shorter for the weaker pfet
XMPB2_0 PAIR2_0 HALF2_0 HEAD2_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB2_0 PAIR2_0 HALF2_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPA2_1 HALF2_1 PAIR2_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNA2_1 HALF2_1 PAIR2_0 FOOT2_1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNF2_1 FOOT2_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the fall
XMPH2_1 HEAD2_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the rise; shorter for the weaker pfet
XMPB2_1 PAIR2_1 HALF2_1 HEAD2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB2_1 PAIR2_1 HALF2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPA2_2 HALF2_2 PAIR2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNA2_2 HALF2_2 PAIR2_1 FOOT2_2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNF2_2 FOOT2_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the fall
XMPH2_2 HEAD2_2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the rise; shorter for the weaker pfet
XMPB2_2 PAIR2_2 HALF2_2 HEAD2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB2_2 PAIR2_2 HALF2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPA2_3 HALF2_3 PAIR2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNA2_3 HALF2_3 PAIR2_2 FOOT2_3 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ sets the load on the stage before
XMNF2_3 FOOT2_3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the fall
XMPH2_3 HEAD2_3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, starves the rise; shorter for the weaker pfet
XMPB2_3 PAIR2_3 HALF2_3 HEAD2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB2_3 PAIR2_3 HALF2_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* select group 2 or its bypass
XMPBY2 BYPASS2 STAGE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the delayed side
XMPBE2 BYPASS2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNBY2 BYPASS2 STAGE2 BYPASS2S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the delayed side
XMNBE2 BYPASS2S TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, wide to speed the stack
XMPDL2 DELAYED2 PAIR2_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the bypass side
XMPDE2 DELAYED2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNDL2 DELAYED2 PAIR2_3 DELAYED2S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same gate as the bypass side
XMNDE2 DELAYED2S T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate, wide to speed the stack
XMPS2A OUT BYPASS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the strobe pulse gate
XMPS2B OUT DELAYED2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the strobe pulse gate
XMNS2A OUT BYPASS2 STAGE3S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMNS2B STAGE3S DELAYED2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
.ends rw_delay
