v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter on the multiplexer node} 500 -80 0 0 0.4 0.4 {}
T {1 x 2.4/1.5 um, one unit for each share of the GPI load} 500 -50 0 0 0.3 0.3 {}
T {dummy input load} 900 -80 0 0 0.4 0.4 {}
T {2 more unit(s) so that every weight loads the multiplexer node like 3 units} 900 -50 0 0 0.3 0.3 {}
T {bare gates} 1300 -80 0 0 0.4 0.4 {}
T {the other half of the dummy input load} 1300 -50 0 0 0.3 0.3 {}
T {sleep clamp} 1700 -80 0 0 0.4 0.4 {}
T {holds GPI low in sleep, so every GN is high and every PMOS gate at VPA} 1700 -50 0 0 0.3 0.3 {}
T {dummy gate load} 2100 -80 0 0 0.4 0.4 {}
T {pads GPI to the delay of the other weights,} 2100 -50 0 0 0.3 0.3 {}
T {in the input inverter's device flavours} 2100 -26 0 0 0.3 0.3 {}
N 600 120 580 120 {lab=MUX}
N 640 90 640 60 {lab=VDDV}
N 640 150 640 180 {lab=GPI}
N 640 120 690 120 {lab=VDDV}
N 600 300 580 300 {lab=MUX}
N 640 270 640 240 {lab=GPI}
N 640 330 640 360 {lab=VSS}
N 640 300 690 300 {lab=VSS}
N 1000 120 980 120 {lab=MUX}
N 1040 90 1040 60 {lab=VDDV}
N 1040 150 1040 180 {lab=dummy}
N 1040 120 1090 120 {lab=VDDV}
N 1000 300 980 300 {lab=MUX}
N 1040 270 1040 240 {lab=dummy}
N 1040 330 1040 360 {lab=VSS}
N 1040 300 1090 300 {lab=VSS}
N 1400 120 1380 120 {lab=MUX}
N 1440 90 1440 60 {lab=VDDV}
N 1440 150 1440 180 {lab=VDDV}
N 1440 120 1490 120 {lab=VDDV}
N 1400 300 1380 300 {lab=MUX}
N 1440 270 1440 240 {lab=VSS}
N 1440 330 1440 360 {lab=VSS}
N 1440 300 1490 300 {lab=VSS}
N 1800 120 1780 120 {lab=SLEEP}
N 1840 90 1840 60 {lab=GPI}
N 1840 150 1840 180 {lab=VSS}
N 1840 120 1890 120 {lab=VSS}
N 2200 120 2180 120 {lab=GPI}
N 2240 90 2240 60 {lab=VDDV}
N 2240 150 2240 180 {lab=VDDV}
N 2240 120 2290 120 {lab=VDDV}
N 2200 300 2180 300 {lab=GPI}
N 2240 270 2240 240 {lab=VSS}
N 2240 330 2240 360 {lab=VSS}
N 2240 300 2290 300 {lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=MUX}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=SLEEP}
C {devices/opin.sym} 200 0 0 0 {name=p3 lab=GPI}
C {devices/iopin.sym} 200 30 0 0 {name=p4 lab=VDDV}
C {devices/iopin.sym} 200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 120 0 0 {name=MP1
L=0.15
W=2.4
nf=1
mult=1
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
mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 120 0 0 {name=MPI
L=0.15
W=2.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 120 0 0 {name=l9 lab=MUX}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l10 lab=VDDV}
C {devices/lab_pin.sym} 1040 180 0 1 {name=l11 lab=dummy}
C {devices/lab_pin.sym} 1090 120 0 1 {name=l12 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 300 0 0 {name=MNI
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 300 0 0 {name=l13 lab=MUX}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l14 lab=dummy}
C {devices/lab_pin.sym} 1040 360 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1090 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 120 0 0 {name=MPD
L=0.15
W=2.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l17 lab=MUX}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l18 lab=VDDV}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l19 lab=VDDV}
C {devices/lab_pin.sym} 1490 120 0 1 {name=l20 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 300 0 0 {name=MND
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l21 lab=MUX}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1440 360 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1490 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 120 0 0 {name=MNC
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1780 120 0 0 {name=l25 lab=SLEEP}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l26 lab=GPI}
C {devices/lab_pin.sym} 1840 180 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1890 120 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 120 0 0 {name=MPM
L=0.15
W=8.1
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
C {devices/lab_pin.sym} 2180 120 0 0 {name=l29 lab=GPI}
C {devices/lab_pin.sym} 2240 60 0 1 {name=l30 lab=VDDV}
C {devices/lab_pin.sym} 2240 180 0 1 {name=l31 lab=VDDV}
C {devices/lab_pin.sym} 2290 120 0 1 {name=l32 lab=VDDV}
C {sky130_fd_pr/nfet_01v8.sym} 2220 300 0 0 {name=MNM
L=0.15
W=4.25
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
C {devices/lab_pin.sym} 2180 300 0 0 {name=l33 lab=GPI}
C {devices/lab_pin.sym} 2240 240 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2240 360 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2290 300 0 1 {name=l36 lab=VSS}
