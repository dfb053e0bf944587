* rw_latch: output latch that captures only a changed datum
.subckt rw_latch D STB Q VDD VSS

* data complement
XMP1 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches only when the datum changes
XMN1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* capture stacks on one strobe device
* With D equal to the stored value, the stack that STB opens pulls down a node that is already low,
* so a read that keeps its datum moves no node here and STB sees a single gate.
XMN2 SB D TAIL VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ with the tail, twice the pull-up it overpowers
XMN3 S DB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as the set side
XMN4 TAIL STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the only STB load, flips the pair within a 0.2 ns pulse

* storage pair
* The SB pull-up is the wider one because a cleared Q waits on SB rising through it.
XMP5 SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ speeds the clear, still loses to a capture stack
XMN5 SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP6 S SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loses to a capture stack
XMN6 S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output driver
XMP7 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the macro pin and its next stage
XMN7 Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet
.ends rw_latch
