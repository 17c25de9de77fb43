v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter on the multiplexer node} 500 -80 0 0 0.4 0.4 {}
T {2 x 2.4/1.5 um, one unit for each share of the GPI load} 500 -50 0 0 0.3 0.3 {}
T {dummy input load} 860 -80 0 0 0.4 0.4 {}
T {3 more units, half driving a dummy node and half bare gates, so every weight loads} 860 -50 0 0 0.3 0.3 {}
T {the multiplexer node like 5 units; the Miller charge of a real unit lies between the two} 860 -26 0 0 0.3 0.3 {}
T {sleep clamp} 1580 -80 0 0 0.4 0.4 {}
T {holds GPI low in sleep, so every GN is high and every PMOS gate at VPA} 1580 -50 0 0 0.3 0.3 {}
T {dummy gate load} 1940 -80 0 0 0.4 0.4 {}
T {pads GPI to a whole number of driver units, in the gate devices of a slice} 1940 -50 0 0 0.3 0.3 {}
N 620 120 600 120 {lab=MUX}
N 660 90 660 60 {lab=VDDV}
N 660 150 660 180 {lab=GPI}
N 660 120 710 120 {lab=VDDV}
N 620 300 600 300 {lab=MUX}
N 660 270 660 240 {lab=GPI}
N 660 330 660 360 {lab=VSS}
N 660 300 710 300 {lab=VSS}
N 980 120 960 120 {lab=MUX}
N 1020 90 1020 60 {lab=VDDV}
N 1020 150 1020 180 {lab=dummy}
N 1020 120 1070 120 {lab=VDDV}
N 980 300 960 300 {lab=MUX}
N 1020 270 1020 240 {lab=dummy}
N 1020 330 1020 360 {lab=VSS}
N 1020 300 1070 300 {lab=VSS}
N 1340 120 1320 120 {lab=MUX}
N 1380 90 1380 60 {lab=VDDV}
N 1380 150 1380 180 {lab=VDDV}
N 1380 120 1430 120 {lab=VDDV}
N 1340 300 1320 300 {lab=MUX}
N 1380 270 1380 240 {lab=VSS}
N 1380 330 1380 360 {lab=VSS}
N 1380 300 1430 300 {lab=VSS}
N 1700 300 1680 300 {lab=SLEEP}
N 1740 270 1740 240 {lab=GPI}
N 1740 330 1740 360 {lab=VSS}
N 1740 300 1790 300 {lab=VSS}
N 2060 120 2040 120 {lab=GPI}
N 2100 90 2100 60 {lab=VDDV}
N 2100 150 2100 180 {lab=VDDV}
N 2100 120 2150 120 {lab=VDDV}
N 2060 300 2040 300 {lab=GPI}
N 2100 270 2100 240 {lab=VSS}
N 2100 330 2100 360 {lab=VSS}
N 2100 300 2150 300 {lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=MUX}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=SLEEP}
C {devices/opin.sym} 200 0 0 0 {name=p3 lab=GPI}
C {devices/iopin.sym} 200 30 0 0 {name=p4 lab=VDDV}
C {devices/iopin.sym} 200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=MP1
L=0.15
W=2.4
nf=1
mult=2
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
mult=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MPI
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
C {devices/lab_pin.sym} 960 120 0 0 {name=l9 lab=MUX}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l10 lab=VDDV}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l11 lab=dummy}
C {devices/lab_pin.sym} 1070 120 0 1 {name=l12 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNI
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
C {devices/lab_pin.sym} 960 300 0 0 {name=l13 lab=MUX}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l14 lab=dummy}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 120 0 0 {name=MPD
L=0.15
W=2.4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l17 lab=MUX}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l18 lab=VDDV}
C {devices/lab_pin.sym} 1380 180 0 1 {name=l19 lab=VDDV}
C {devices/lab_pin.sym} 1430 120 0 1 {name=l20 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 300 0 0 {name=MND
L=0.15
W=1.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l21 lab=MUX}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1430 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 300 0 0 {name=MNC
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
C {devices/lab_pin.sym} 1680 300 0 0 {name=l25 lab=SLEEP}
C {devices/lab_pin.sym} 1740 240 0 1 {name=l26 lab=GPI}
C {devices/lab_pin.sym} 1740 360 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1790 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 120 0 0 {name=MPM
L=0.15
W=7.77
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
C {devices/lab_pin.sym} 2040 120 0 0 {name=l29 lab=GPI}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l30 lab=VDDV}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l31 lab=VDDV}
C {devices/lab_pin.sym} 2150 120 0 1 {name=l32 lab=VDDV}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=MNM
L=0.15
W=4.08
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
C {devices/lab_pin.sym} 2040 300 0 0 {name=l33 lab=GPI}
C {devices/lab_pin.sym} 2100 240 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2100 360 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2150 300 0 1 {name=l36 lab=VSS}
