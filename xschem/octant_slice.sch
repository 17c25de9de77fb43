v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} 500 -80 0 0 0.4 0.4 {}
T {0.8 um hvt up, 0.42 um down: 1.22 um on GPI;} 500 -50 0 0 0.3 0.3 {}
T {hvt because GPI reaches only VDD_D} 500 -26 0 0 0.3 0.3 {}
T {input split} 900 -80 0 0 0.4 0.4 {}
T {minimum pass pair: MPR turns off before MNR turns on,} 900 -50 0 0 0.3 0.3 {}
T {and MNR off before MPR on} 900 -26 0 0 0.3 0.3 {}
T {restoring inverter} 1300 -80 0 0 0.4 0.4 {}
T {3/1.5 um; hvt up, because gpip and gpin} 1300 -50 0 0 0.3 0.3 {}
T {rest low in sleep and VDD_PA has no header} 1300 -26 0 0 0.3 0.3 {}
T {restoring split} 1700 -80 0 0 0.4 0.4 {}
T {0.42/0.22 um pass pair: gpip rises first and falls last,} 1700 -50 0 0 0.3 0.3 {}
T {so neither gate stage conducts through} 1700 -26 0 0 0.3 0.3 {}
T {GN stage} 2100 -80 0 0 0.4 0.4 {}
T {4 um hvt make, 1.5 um lvt break:} 2100 -50 0 0 0.3 0.3 {}
T {the lvt pull-down turns the NMOS switch off first} 2100 -26 0 0 0.3 0.3 {}
T {gp buffer} 2500 -80 0 0 0.4 0.4 {}
T {4 um break, 3 um make, standard threshold:} 2500 -50 0 0 0.3 0.3 {}
T {the pull-up turns the PMOS switch off first} 2500 -26 0 0 0.3 0.3 {}
T {switch inverter, separate gates} 2900 -80 0 0 0.4 0.4 {}
T {2.4/5 um a unit, 648/1350 um over 270 units, about 2.7 ohm at ss_hot;} 2900 -50 0 0 0.3 0.3 {}
T {hvt PMOS for 0.1 nA/um in sleep; MIM 4 x 4 um, 34 fF at tt, 40 fF at high cap} 2900 -26 0 0 0.3 0.3 {}
T {units (default 1, in the symbol template) sets mult and m of every device.} -40 700 0 0 0.3 0.3 {}
T {C1 passes mult instead of the kit format's MF, which the cap model does not declare.} -40 730 0 0 0.3 0.3 {}
T {VDD_D connects to nothing here. The pin stays so that the cells above keep one port list.} -40 760 0 0 0.3 0.3 {}
T {GPI low (sleep, or an off cell) holds gpip and gpin low, GN high and gp at VPA, so the bottom plate sits at ground.} -40 790 0 0 0.3 0.3 {}
N 600 120 580 120 {lab=GPI}
N 640 90 640 60 {lab=VPA}
N 640 150 640 180 {lab=gpibp}
N 640 120 690 120 {lab=VPA}
N 600 300 580 300 {lab=GPI}
N 640 270 640 240 {lab=gpibn}
N 640 330 640 360 {lab=VSS}
N 640 300 690 300 {lab=VSS}
N 1000 120 980 120 {lab=VSS}
N 1040 90 1040 60 {lab=gpibn}
N 1040 150 1040 180 {lab=gpibp}
N 1040 120 1090 120 {lab=VPA}
N 1000 300 980 300 {lab=VPA}
N 1040 270 1040 240 {lab=gpibp}
N 1040 330 1040 360 {lab=gpibn}
N 1040 300 1090 300 {lab=VSS}
N 1400 120 1380 120 {lab=gpibp}
N 1440 90 1440 60 {lab=VPA}
N 1440 150 1440 180 {lab=gpip}
N 1440 120 1490 120 {lab=VPA}
N 1400 300 1380 300 {lab=gpibn}
N 1440 270 1440 240 {lab=gpin}
N 1440 330 1440 360 {lab=VSS}
N 1440 300 1490 300 {lab=VSS}
N 1800 120 1780 120 {lab=VSS}
N 1840 90 1840 60 {lab=gpin}
N 1840 150 1840 180 {lab=gpip}
N 1840 120 1890 120 {lab=VPA}
N 1800 300 1780 300 {lab=VPA}
N 1840 270 1840 240 {lab=gpip}
N 1840 330 1840 360 {lab=gpin}
N 1840 300 1890 300 {lab=VSS}
N 2200 120 2180 120 {lab=gpip}
N 2240 90 2240 60 {lab=VPA}
N 2240 150 2240 180 {lab=gn}
N 2240 120 2290 120 {lab=VPA}
N 2200 300 2180 300 {lab=gpin}
N 2240 270 2240 240 {lab=gn}
N 2240 330 2240 360 {lab=VSS}
N 2240 300 2290 300 {lab=VSS}
N 2600 120 2580 120 {lab=gpip}
N 2640 90 2640 60 {lab=VPA}
N 2640 150 2640 180 {lab=gp}
N 2640 120 2690 120 {lab=VPA}
N 2600 300 2580 300 {lab=gpin}
N 2640 270 2640 240 {lab=gp}
N 2640 330 2640 360 {lab=VSS}
N 2640 300 2690 300 {lab=VSS}
N 3000 120 2980 120 {lab=gp}
N 3040 90 3040 60 {lab=VPA}
N 3040 150 3040 180 {lab=bot}
N 3040 120 3090 120 {lab=VPA}
N 3000 300 2980 300 {lab=gn}
N 3040 270 3040 240 {lab=bot}
N 3040 330 3040 360 {lab=VSS}
N 3040 300 3090 300 {lab=VSS}
N 3360 90 3360 60 {lab=TOP}
N 3360 150 3360 180 {lab=bot}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=GPI}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=TOP}
C {devices/iopin.sym} 200 30 0 0 {name=p3 lab=VDD_D}
C {devices/iopin.sym} 200 60 0 0 {name=p4 lab=VPA}
C {devices/iopin.sym} 200 90 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 120 0 0 {name=MPI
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
C {devices/lab_pin.sym} 580 120 0 0 {name=l1 lab=GPI}
C {devices/lab_pin.sym} 640 60 0 1 {name=l2 lab=VPA}
C {devices/lab_pin.sym} 640 180 0 1 {name=l3 lab=gpibp}
C {devices/lab_pin.sym} 690 120 0 1 {name=l4 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MNI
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
C {devices/lab_pin.sym} 580 300 0 0 {name=l5 lab=GPI}
C {devices/lab_pin.sym} 640 240 0 1 {name=l6 lab=gpibn}
C {devices/lab_pin.sym} 640 360 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 690 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 120 0 0 {name=MPU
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 120 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l10 lab=gpibn}
C {devices/lab_pin.sym} 1040 180 0 1 {name=l11 lab=gpibp}
C {devices/lab_pin.sym} 1090 120 0 1 {name=l12 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MNU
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
C {devices/lab_pin.sym} 980 300 0 0 {name=l13 lab=VPA}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l14 lab=gpibp}
C {devices/lab_pin.sym} 1040 360 0 1 {name=l15 lab=gpibn}
C {devices/lab_pin.sym} 1090 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1420 120 0 0 {name=MPR
L=0.15
W=3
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
C {devices/lab_pin.sym} 1380 120 0 0 {name=l17 lab=gpibp}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l18 lab=VPA}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l19 lab=gpip}
C {devices/lab_pin.sym} 1490 120 0 1 {name=l20 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 1420 300 0 0 {name=MNR
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1380 300 0 0 {name=l21 lab=gpibn}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l22 lab=gpin}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1490 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 120 0 0 {name=MPT
L=0.22
W=0.42
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l26 lab=gpin}
C {devices/lab_pin.sym} 1840 180 0 1 {name=l27 lab=gpip}
C {devices/lab_pin.sym} 1890 120 0 1 {name=l28 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 1820 300 0 0 {name=MNT
L=0.22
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
C {devices/lab_pin.sym} 1780 300 0 0 {name=l29 lab=VPA}
C {devices/lab_pin.sym} 1840 240 0 1 {name=l30 lab=gpip}
C {devices/lab_pin.sym} 1840 360 0 1 {name=l31 lab=gpin}
C {devices/lab_pin.sym} 1890 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 120 0 0 {name=MPN
L=0.15
W=4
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
C {devices/lab_pin.sym} 2180 120 0 0 {name=l33 lab=gpip}
C {devices/lab_pin.sym} 2240 60 0 1 {name=l34 lab=VPA}
C {devices/lab_pin.sym} 2240 180 0 1 {name=l35 lab=gn}
C {devices/lab_pin.sym} 2290 120 0 1 {name=l36 lab=VPA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 300 0 0 {name=MNN
L=0.15
W=1.5
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l37 lab=gpin}
C {devices/lab_pin.sym} 2240 240 0 1 {name=l38 lab=gn}
C {devices/lab_pin.sym} 2240 360 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2290 300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2620 120 0 0 {name=MPB
L=0.15
W=4
nf=1
mult=\{units\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 120 0 0 {name=l41 lab=gpip}
C {devices/lab_pin.sym} 2640 60 0 1 {name=l42 lab=VPA}
C {devices/lab_pin.sym} 2640 180 0 1 {name=l43 lab=gp}
C {devices/lab_pin.sym} 2690 120 0 1 {name=l44 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 2620 300 0 0 {name=MNB
L=0.15
W=3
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
C {devices/lab_pin.sym} 2580 300 0 0 {name=l45 lab=gpin}
C {devices/lab_pin.sym} 2640 240 0 1 {name=l46 lab=gp}
C {devices/lab_pin.sym} 2640 360 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2690 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3020 120 0 0 {name=MPS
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
C {devices/lab_pin.sym} 2980 120 0 0 {name=l49 lab=gp}
C {devices/lab_pin.sym} 3040 60 0 1 {name=l50 lab=VPA}
C {devices/lab_pin.sym} 3040 180 0 1 {name=l51 lab=bot}
C {devices/lab_pin.sym} 3090 120 0 1 {name=l52 lab=VPA}
C {sky130_fd_pr/nfet_01v8.sym} 3020 300 0 0 {name=MNS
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
C {devices/lab_pin.sym} 2980 300 0 0 {name=l53 lab=gn}
C {devices/lab_pin.sym} 3040 240 0 1 {name=l54 lab=bot}
C {devices/lab_pin.sym} 3040 360 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3090 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 120 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=\{units\} spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 3360 60 0 1 {name=l57 lab=TOP}
C {devices/lab_pin.sym} 3360 180 0 1 {name=l58 lab=bot}
