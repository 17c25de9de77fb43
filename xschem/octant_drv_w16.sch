v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter on the multiplexer node} 500 -80 0 0 0.4 0.4 {}
T {5 x 2.4/1.5 um, one unit for each share of the GPI load} 500 -50 0 0 0.3 0.3 {}
T {sleep clamp} 860 -80 0 0 0.4 0.4 {}
T {holds GPI low in sleep, so every GN is high and every PMOS gate at VPA} 860 -50 0 0 0.3 0.3 {}
N 620 120 600 120 {lab=MUX}
N 660 90 660 60 {lab=VDDV}
N 660 150 660 180 {lab=GPI}
N 660 120 710 120 {lab=VDDV}
N 620 300 600 300 {lab=MUX}
N 660 270 660 240 {lab=GPI}
N 660 330 660 360 {lab=VSS}
N 660 300 710 300 {lab=VSS}
N 980 300 960 300 {lab=SLEEP}
N 1020 270 1020 240 {lab=GPI}
N 1020 330 1020 360 {lab=VSS}
N 1020 300 1070 300 {lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=MUX}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=SLEEP}
C {devices/opin.sym} 200 0 0 0 {name=p3 lab=GPI}
C {devices/iopin.sym} 200 30 0 0 {name=p4 lab=VDDV}
C {devices/iopin.sym} 200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=MP1
L=0.15
W=2.4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 120 0 0 {name=l1 lab=MUX}
C {devices/lab_pin.sym} 660 60 0 1 {name=l2 lab=VDDV}
C {devices/lab_pin.sym} 660 180 0 1 {name=l3 lab=GPI}
C {devices/lab_pin.sym} 710 120 0 1 {name=l4 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 300 0 0 {name=MN1
L=0.15
W=1.5
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 300 0 0 {name=l5 lab=MUX}
C {devices/lab_pin.sym} 660 240 0 1 {name=l6 lab=GPI}
C {devices/lab_pin.sym} 660 360 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 710 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNC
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
C {devices/lab_pin.sym} 960 300 0 0 {name=l9 lab=SLEEP}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l10 lab=GPI}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l12 lab=VSS}
