* rw_ctrl: input latches, wordline enables, replica toggle, strobe pulse and pass flag
.subckt rw_ctrl CLK RE WE RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3 DLY RDR RQ RAP0 RAP1 RAP2 RAP3 WAP0 WAP1 WAP2
+ WAP3 RWLEN WWLEN LEN WLEN TGL STB RPASS VDD VSS

* clock buffer
XMP1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout of about 4 from the pin
XMN1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet
XMP2 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ NOR3 and two NAND2 inputs
XMN2 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half the pfet

* latch enable: high only once CLK and both wordline enables are low
* RWLEN and WWLEN are taken here after their wire, so no latch reopens while a wordline can still be high.
XMP3 LN1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMP4 LN2 RWLEN LN1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMP5 LENN WWLEN LN2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
XMN3 LENN CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN4 LENN RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN5 LENN WWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP6 LENB LENN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.02 ps=4.02 $ the LEN driver and a WLEN NOR input, 9.4 um
XMN6 LENB LENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XMP7 LEN LENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 7 latch enables and the replica's restore, about 28 fF
XMN7 LEN LENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet
CLEN LEN VSS 4f $ LEN wire to the latches here and to the replica

* write latch enable: LEN in a cycle set up for a write, low otherwise
* The write address and data latches hold while WE is low, so a read-only cycle does not toggle their
* enables (16 data latches and 4 address latches, 60 fF of gate and the write drivers' wire). The
* NOR takes LENB, as the LEN driver does, so WLEN closes with LEN at the clock edge.
XMP33 WEB WE VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout of 4 into the NOR
XMN33 WEB WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet
XMP34 WL1 LENB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, as a 3 um pfet
XMP35 WLEN WEB WL1 VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, as a 3 um pfet
XMN34 WLEN LENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 latch enables, about 70 fF
XMN35 WLEN WEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as MN34
CWLEN WLEN VSS 10f $ WLEN wire to 16 write drivers

* input latches
XLRE RE LEN REL RELB VDD VSS rw_dlat
XLWE WE LEN WEL WELB VDD VSS rw_dlat
XLRA0 RA0 LEN RAP0 RAN0 VDD VSS rw_dlat
XLRA1 RA1 LEN RAP1 RAN1 VDD VSS rw_dlat
XLRA2 RA2 LEN RAP2 RAN2 VDD VSS rw_dlat
XLRA3 RA3 LEN RAP3 RAN3 VDD VSS rw_dlat
XLWA0 WA0 WLEN WAP0 WAN0 VDD VSS rw_dlat
XLWA1 WA1 WLEN WAP1 WAN1 VDD VSS rw_dlat
XLWA2 WA2 WLEN WAP2 WAN2 VDD VSS rw_dlat
XLWA3 WA3 WLEN WAP3 WAN3 VDD VSS rw_dlat

* read wordline enable
XMP8 RWN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the enable driver
XMP9 RWN REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XMN8 RWN CK RW1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMN9 RW1 REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP10 RWLEN RWN VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 17 NAND3 inputs and the decoder's wire
XMN10 RWLEN RWN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet

* write wordline enable
XMP11 WWN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the enable driver
XMP12 WWN WEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XMN11 WWN CK WW1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMN12 WW1 WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XMP13 WWLEN WWN VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 NAND3 inputs and the decoder's wire
XMN13 WWLEN WWN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet

* replica toggle, the inverse of RDR held through the read
XLTG RDR LEN TGQ TGQB VDD VSS rw_dlat
XMP14 TGL TGQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ replica write drivers, detector and XNOR
XMN14 TGL TGQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ half the pfet

* strobe pulse, opened by DLY and closed once STB has reached the rail
* The pulse ends from STB's own level, so it is full swing at every corner. The NOR pair holds it
* closed until DLY falls, since DLY stays high to the end of the cycle.
XMP15 SF1 STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on STB
XMN15 SF1 STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP16 SF2 SF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN16 SF2 SF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
* Two more stages keep STB at the rail for the far end of its wire.
XMP31 SF3 SF2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN31 SF3 SF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP32 SF4 SF3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN32 SF4 SF3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
XMP17 DLN DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMN17 DLN DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pfet
* FIRED = NOR(DLN, ARMED), ARMED = NOR(SF4, FIRED)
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

* strobe driver
XMP20 STB STBN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 34 strobe gates and 24 fF of wire at full swing
XMN20 STB STBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half the pfet
* The drawn columns bring STB's wire across the array (1.39 fF a column, extracted); what stays
* undrawn is the wire from this driver to the first column and from the last to the replica latch,
* about 15 um of the third metal at the drawn track's 0.115 fF/um.
CSTB STB VSS 2f $ STB wire outside the drawn columns

* pass flag: RQ equal to TGL, sampled at the end of a read cycle only
XMP21 RQB RQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN21 RQB RQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP22 TGB TGL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN22 TGB TGL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP23 EQ1 RQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ XNOR pull-up, two in series
XMP24 EQ1 TGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ XNOR pull-up, two in series
XMP25 EQ RQB EQ1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ XNOR pull-up, two in series
XMP26 EQ TGL EQ1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ XNOR pull-up, two in series
XMN23 EQ RQ EQ2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN24 EQ2 TGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN25 EQ RQB EQ3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN26 EQ3 TGL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* The master opens with RWLEN, so a cycle with RE low leaves RPASS as it was.
XLPM EQ RWLEN PM PMB VDD VSS rw_dlat
XLPS PM CKB RPASS RPASSB VDD VSS rw_dlat
.ends rw_ctrl
