v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter on the multiplexer node} 500 -80 0 0 0.4 0.4 {}
T {3 x 2.4/1.5 um, one unit for each share of the GPI load} 500 -50 0 0 0.3 0.3 {}
T {sleep clamp} 900 -80 0 0 0.4 0.4 {}
T {holds GPI low in sleep, so every GN is high and every PMOS gate at VPA} 900 -50 0 0 0.3 0.3 {}
T {dummy gate load} 1300 -80 0 0 0.4 0.4 {}
T {pads GPI to the delay of the other weights,} 1300 -50 0 0 0.3 0.3 {}
T {in the input inverter's device flavours} 1300 -26 0 0 0.3 0.3 {}
N 600 120 580 120 {lab=MUX}
N 640 90 640 60 {lab=VDDV}
N 640 150 640 180 {lab=GPI}
N 640 120 690 120 {lab=VDDV}
N 600 300 580 300 {lab=MUX}
N 640 270 640 240 {lab=GPI}
N 640 330 640 360 {lab=VSS}
N 640 300 690 300 {lab=VSS}
N 1000 120 980 120 {lab=SLEEP}
N 1040 90 1040 60 {lab=GPI}
N 1040 150 1040 180 {lab=VSS}
N 1040 120 1090 120 {lab=VSS}
N 1400 120 1380 120 {lab=GPI}
N 1440 90 1440 60 {lab=VDDV}
N 1440 150 1440 180 {lab=VDDV}
N 1440 120 1490 120 {lab=VDDV}
N 1400 300 1380 300 {lab=GPI}
N 1440 270 1440 240 {lab=VSS}
N 1440 330 1440 360 {lab=VSS}
N 1440 300 1490 300 {lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=MUX}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=SLEEP}
C {devices/opin.sym} 200 0 0 0 {name=p3 lab=GPI}
C {devices/iopin.sym} 200 30 0 0 {name=p4 lab=VDDV}
C {devices/iopin.sym} 200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 120 0 0 {name=MP1
L=0.15
W=2.4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 120 0 0 {name=l1 lab=MUX}
C {devices/lab_pin.sym} 640 60 0 1 {name=l2 lab=VDDV}
C {devices/lab_pin.sym} 640 180 0 1 {name=l3 lab=GPI}
C {devices/lab_pin.sym} 690 120 0 1 {name=l4 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 300 0 0 {name=MN1
L=0.15
W=1.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 300 0 0 {name=l5 lab=MUX}
C {devices/lab_pin.sym} 640 240 0 1 {name=l6 lab=GPI}
C {devices/lab_pin.sym} 640 360 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 690 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 120 0 0 {name=MNC
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 120 0 0 {name=l9 lab=SLEEP}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l10 lab=GPI}
C {devices/lab_pin.sym} 1040 180 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1090 120 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1420 120 0 0 {name=MPM
L=0.15
W=4.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l13 lab=GPI}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l14 lab=VDDV}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l15 lab=VDDV}
C {devices/lab_pin.sym} 1490 120 0 1 {name=l16 lab=VDDV}
C {sky130_fd_pr/nfet_01v8.sym} 1420 300 0 0 {name=MNM
L=0.15
W=2.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l17 lab=GPI}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1490 300 0 1 {name=l20 lab=VSS}
