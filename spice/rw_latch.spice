* rw_latch: output latch that captures only a changed datum, with no fight
.subckt rw_latch D STB Q VDD VSS

* data complement
XMP1 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches only when the datum changes
XMN1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* capture stacks, the strobe device on top of each
* Each storage pull-up is gated by the datum that would pull its node down, so the node that STB
* clears is no longer held up: the stack discharges it alone, with no pull-up to overpower. With D
* equal to the stored value the open stack pulls down a node that is already low, so a read that keeps
* its datum moves no node here. The strobe device sits at the storage node so that the node left
* floating while a changed datum waits for STB shares no charge with the stack below it.
XMN2 SB STB SM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of two STB loads
XMN3 SM D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nothing to overpower
XMN4 S STB RM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMN2
XMN8 RM DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMN3

* storage pair, each pull-up in series with a device on the datum
* The SB pull-up is the wider one because a cleared Q waits on SB rising through it.
XMP5 SB S PU VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, a cleared Q at the old speed
XMP8 PU D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMP5, off while D waits to clear SB
* A weak source beside each gated pull-up keeps the pair bistable. Without it a datum that arrives as
* STB closes can leave the node that it cut off floating partway down, with nothing to restore it.
XMP10 PU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, weak: l = 0.5 against the stacks' 0.15, so a capture stack overpowers it
XMN5 SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP6 S SB RU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, S drives only the pair
XMP9 RU DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while DB waits to clear S
XMP11 RU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMP10
XMN6 S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output driver
XMP7 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the macro pin and its next stage
XMN7 Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet
.ends rw_latch
