v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS gate driver on VPA} 500 -80 0 0 0.4 0.4 {}
T {1 x 0.8 um hvt, 1 x 0.42 um: the buffer's device widths, so both gates track;} 500 -50 0 0 0.3 0.3 {}
T {weak up and strong down for break-before-make; on VPA so that VDD_D does not charge the switch gate} 500 -26 0 0 0.3 0.3 {}
T {PMOS gate buffer on VPA} 1000 -80 0 0 0.4 0.4 {}
T {3 x 0.8 um hvt, 1 x 0.42 um: hvt because GPI swings only to VDD_D;} 1000 -50 0 0 0.3 0.3 {}
T {strong up and weak down for break-before-make} 1000 -26 0 0 0.3 0.3 {}
T {switch inverter, separate gates} 1360 -80 0 0 0.4 0.4 {}
T {2.4/5 um a unit, 648/1350 um over 270 units, about 2.7 ohm at ss_hot;} 1360 -50 0 0 0.3 0.3 {}
T {hvt PMOS for 0.1 nA/um in sleep; MIM 4 x 4 um, 34 fF at tt, 40 fF at high cap} 1360 -26 0 0 0.3 0.3 {}
T {units (default 1, in the symbol template) sets mult and m of every device.} -40 460 0 0 0.3 0.3 {}
T {C1 passes mult instead of the kit format's MF, which the cap model does not declare.} -40 490 0 0 0.3 0.3 {}
T {VDD_D connects to nothing here. The pin stays so that the cells above keep one port list.} -40 520 0 0 0.3 0.3 {}
N 620 120 600 120 {lab=GPI}
N 660 90 660 60 {lab=VPA}
N 660 150 660 180 {lab=gn}
N 660 120 710 120 {lab=VPA}
N 620 300 600 300 {lab=GPI}
N 660 270 660 240 {lab=gn}
N 660 330 660 360 {lab=VSS}
N 660 300 710 300 {lab=VSS}
N 980 120 960 120 {lab=GPI}
N 1020 90 1020 60 {lab=VPA}
N 1020 150 1020 180 {lab=gp}
N 1020 120 1070 120 {lab=VPA}
N 980 300 960 300 {lab=GPI}
N 1020 270 1020 240 {lab=gp}
N 1020 330 1020 360 {lab=VSS}
N 1020 300 1070 300 {lab=VSS}
N 1480 120 1460 120 {lab=gp}
N 1520 90 1520 60 {lab=VPA}
N 1520 150 1520 180 {lab=bot}
N 1520 120 1570 120 {lab=VPA}
N 1480 300 1460 300 {lab=gn}
N 1520 270 1520 240 {lab=bot}
N 1520 330 1520 360 {lab=VSS}
N 1520 300 1570 300 {lab=VSS}
N 1860 90 1860 60 {lab=TOP}
N 1860 150 1860 180 {lab=bot}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=GPI}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=TOP}
C {devices/iopin.sym} 200 30 0 0 {name=p3 lab=VDD_D}
C {devices/iopin.sym} 200 60 0 0 {name=p4 lab=VPA}
C {devices/iopin.sym} 200 90 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 120 0 0 {name=MPN
L=0.15
W=0.8
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 120 0 0 {name=l1 lab=GPI}
C {devices/lab_pin.sym} 660 60 0 1 {name=l2 lab=VPA}
C {devices/lab_pin.sym} 660 180 0 1 {name=l3 lab=gn}
C {devices/lab_pin.sym} 710 120 0 1 {name=l4 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MNN
L=0.15
W=0.42
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 300 0 0 {name=l5 lab=GPI}
C {devices/lab_pin.sym} 660 240 0 1 {name=l6 lab=gn}
C {devices/lab_pin.sym} 660 360 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 710 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 120 0 0 {name=MPB
L=0.15
W=0.8
nf=1
mult=\{units*3\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 120 0 0 {name=l9 lab=GPI}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l10 lab=VPA}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l11 lab=gp}
C {devices/lab_pin.sym} 1070 120 0 1 {name=l12 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNB
L=0.15
W=0.42
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 300 0 0 {name=l13 lab=GPI}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l14 lab=gp}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 120 0 0 {name=MPS
L=0.15
W=5
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l17 lab=gp}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l18 lab=VPA}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l19 lab=bot}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l20 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNS
L=0.15
W=2.4
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l22 lab=bot}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1570 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 120 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=\{units\} spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1860 60 0 1 {name=l25 lab=TOP}
C {devices/lab_pin.sym} 1860 180 0 1 {name=l26 lab=bot}
