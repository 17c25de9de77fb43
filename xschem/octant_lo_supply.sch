v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ripple filter} 400 -20 0 0 0.4 0.4 {}
T {20 ohm onto 1.2 nF, 24 ns, about 10.7 dB at 21.696 MHz (typical); n+ poly, 48 ohm/sq, 10 x 4.15 um} 400 10 0 0 0.3 0.3 {}
T {330 + 330 MIM squares of 30 um, cap_mim_m3_2 stacked over cap_mim_m3_1, 297,000 um2 of each} 400 34 0 0 0.3 0.3 {}
T {The capacitor sits ahead of the header, so it stays charged in sleep and a wake never waits for it.} 400 58 0 0 0.3 0.3 {}
T {latch header} 1000 -20 0 0 0.4 0.4 {}
T {hvt for sleep leakage; 400 x 5 um drop about 2 mV at the latches' 0.65 mA (ss_cold)} 1000 10 0 0 0.3 0.3 {}
T {C1 and C2 pass mult instead of the kit format's MF, which the cap models do not declare.} -40 390 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD_D}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=SLEEP}
C {devices/iopin.sym} 200 0 0 0 {name=p3 lab=VDDLO}
C {devices/iopin.sym} 200 30 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 500 160 0 0 {name=R1
W=10
L=4.15
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 130 0 1 {name=l1 lab=VDD_D}
C {devices/lab_pin.sym} 500 190 0 1 {name=l2 lab=vf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=330 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 650 130 0 1 {name=l3 lab=vf}
C {devices/lab_pin.sym} 650 190 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 160 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=330 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 800 130 0 1 {name=l5 lab=vf}
C {devices/lab_pin.sym} 800 190 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 160 0 0 {name=MHDR
L=0.15
W=5
nf=1
mult=400
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l7 lab=vf}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l8 lab=vf}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l9 lab=VDDLO}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l10 lab=SLEEP}
