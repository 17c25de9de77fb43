* octant_divider: I pair on LO_I and Q pair on LO_Q, master-slave, eight phase lines

.subckt octant_divider LO_I LO_IB LO_Q LO_QB PARK_I PARKB_I PARK_Q PARKB_Q
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 QMTAP VDDLO VDDV VSS

* I PAIR
* the latches run from their own LO supply VDDLO, the taps from the main virtual rail
* master passes on LO_I high, slave on LO_I low; slave gives lines 0 and 4, master 6 and 2
* Only the masters are parked. A slave copies its parked master, so a release needs only the
* master's PARK and PARKB inside its opaque half period.
* Each latch takes its tie-break from the lines of the other pair that equal its own outputs while
* it holds (line 6 with 7, 0 with 1, 7 with 0, 1 with 2). A latch left with both outputs at one
* level then settles into the order of the other pair, and every line carries one tie-break load.
Xim PH4 PH0 LO_I LO_IB PARK_I PARKB_I PH7 PH3 PH6 PH2 VDDLO VSS octant_latch
Xis PH6 PH2 LO_IB LO_I VSS VDDLO PH1 PH5 PH0 PH4 VDDLO VSS octant_latch

* Q PAIR
Xqm PH5 PH1 LO_Q LO_QB PARK_Q PARKB_Q PH0 PH4 PH7 PH3 VDDLO VSS octant_latch
Xqs PH7 PH3 LO_QB LO_Q VSS VDDLO PH2 PH6 PH1 PH5 VDDLO VSS octant_latch

* LINE TAPS
* one tap a line, as in every cell; the tap of line 6 (I master) feeds the Q release
XMP0 tap0 PH0 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN0 tap0 PH0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP1 tap1 PH1 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN1 tap1 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP2 tap2 PH2 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN2 tap2 PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP3 tap3 PH3 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN3 tap3 PH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP4 tap4 PH4 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN4 tap4 PH4 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP5 tap5 PH5 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN5 tap5 PH5 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP6 QMTAP PH6 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN6 QMTAP PH6 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP7 tap7 PH7 VDDV VDDV sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN7 tap7 PH7 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends
