v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS gate buffer on VPA} 500 -20 0 0 0.4 0.4 {}
T {0.8 um hvt, 0.42 um: hvt because the input swings only to VDD_D; the NMOS gate driver uses these widths} 500 10 0 0 0.3 0.3 {}
T {switch inverter, separate gates} 920 -20 0 0 0.4 0.4 {}
T {2.4/5 um a unit, 648/1350 um over 270 units, about 2.7 ohm at ss_hot;} 920 10 0 0 0.3 0.3 {}
T {hvt PMOS for 0.1 nA/um in sleep; MIM 4 x 4 um, 34 fF at tt, 40 fF at high cap} 920 34 0 0 0.3 0.3 {}
T {units (default 1, in the symbol template) sets mult and m of every device.} -40 360 0 0 0.3 0.3 {}
T {C1 passes mult instead of the kit format's MF, which the cap model does not declare.} -40 390 0 0 0.3 0.3 {}
N 660 120 710 120 {lab=VPA}
N 660 90 660 60 {lab=VPA}
N 660 240 710 240 {lab=VSS}
N 660 150 660 210 {lab=gp}
N 660 270 660 300 {lab=VSS}
N 620 120 600 120 {lab=GPI}
N 620 240 600 240 {lab=GPI}
N 600 120 600 240 {lab=GPI}
N 1080 120 1130 120 {lab=VPA}
N 1080 90 1080 60 {lab=VPA}
N 1080 240 1130 240 {lab=VSS}
N 1080 150 1080 210 {lab=bot}
N 1080 270 1080 300 {lab=VSS}
N 1400 90 1400 60 {lab=TOP}
N 1400 150 1400 180 {lab=bot}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=GN}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=GPI}
C {devices/iopin.sym} 200 0 0 0 {name=p3 lab=TOP}
C {devices/iopin.sym} 200 30 0 0 {name=p4 lab=VPA}
C {devices/iopin.sym} 200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 120 0 0 {name=MPB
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
C {devices/lab_pin.sym} 710 120 0 1 {name=l1 lab=VPA}
C {devices/lab_pin.sym} 660 60 0 1 {name=l2 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=MNB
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
C {devices/lab_pin.sym} 710 240 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 660 180 0 1 {name=l4 lab=gp}
C {devices/lab_pin.sym} 660 300 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 180 0 0 {name=l6 lab=GPI}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 120 0 0 {name=MPS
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
C {devices/lab_pin.sym} 1130 120 0 1 {name=l7 lab=VPA}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l8 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 1060 240 0 0 {name=MNS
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
C {devices/lab_pin.sym} 1130 240 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1080 180 0 1 {name=l10 lab=bot}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l12 lab=gp}
C {devices/lab_pin.sym} 1040 240 0 0 {name=l13 lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 120 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=\{units\} spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l14 lab=TOP}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l15 lab=bot}
