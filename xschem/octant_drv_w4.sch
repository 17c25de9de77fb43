v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2 with en_cell} 500 -20 0 0 0.4 0.4 {}
T {0.42 um: the multiplexer node sees one NAND input} 500 10 0 0 0.3 0.3 {}
T {first inverter, drives both gate paths} 1240 -20 0 0 0.4 0.4 {}
T {0.64/1.5 um drives the NMOS gate driver and 4 PMOS buffer inputs} 1240 10 0 0 0.3 0.3 {}
T {sleep clamp} 1860 -20 0 0 0.4 0.4 {}
T {holds gpi low in sleep, so gn is high and every PMOS buffer output at VPA} 1860 10 0 0 0.3 0.3 {}
T {nmos gate driver, pmos on vdd_d conducts in sleep} 2280 -20 0 0 0.4 0.4 {}
T {0.75/2 um for 4 switch gates, scaled with the weight} 2280 10 0 0 0.3 0.3 {}
N 660 120 710 120 {lab=VDDV}
N 660 90 660 60 {lab=VDDV}
N 660 240 710 240 {lab=VSS}
N 660 150 660 210 {lab=na}
N 660 360 710 360 {lab=VSS}
N 660 270 660 330 {lab=x}
N 660 390 660 420 {lab=VSS}
N 620 120 600 120 {lab=MUX}
N 620 240 600 240 {lab=MUX}
N 600 120 600 240 {lab=MUX}
N 980 120 1030 120 {lab=VDDV}
N 980 90 980 60 {lab=VDDV}
N 980 150 980 180 {lab=na}
N 1400 120 1450 120 {lab=VDDV}
N 1400 90 1400 60 {lab=VDDV}
N 1400 240 1450 240 {lab=VSS}
N 1400 150 1400 210 {lab=GPI}
N 1400 270 1400 300 {lab=VSS}
N 1360 120 1340 120 {lab=na}
N 1360 240 1340 240 {lab=na}
N 1340 120 1340 240 {lab=na}
N 2020 240 2070 240 {lab=VSS}
N 2020 210 2020 180 {lab=GPI}
N 2020 270 2020 300 {lab=VSS}
N 2440 120 2490 120 {lab=VDD_D}
N 2440 90 2440 60 {lab=VDD_D}
N 2440 240 2490 240 {lab=VSS}
N 2440 150 2440 210 {lab=GN}
N 2440 270 2440 300 {lab=VSS}
N 2400 120 2380 120 {lab=GPI}
N 2400 240 2380 240 {lab=GPI}
N 2380 120 2380 240 {lab=GPI}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=MUX}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=EN_CELL}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=SLEEP}
C {devices/opin.sym} 200 0 0 0 {name=p4 lab=GN}
C {devices/opin.sym} 200 30 0 0 {name=p5 lab=GPI}
C {devices/iopin.sym} 200 60 0 0 {name=p6 lab=VDDV}
C {devices/iopin.sym} 200 90 0 0 {name=p7 lab=VDD_D}
C {devices/iopin.sym} 200 120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=MPA
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 710 120 0 1 {name=l1 lab=VDDV}
C {devices/lab_pin.sym} 660 60 0 1 {name=l2 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 240 0 0 {name=MNA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 710 240 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 660 180 0 1 {name=l4 lab=na}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 360 0 0 {name=MNB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 710 360 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 660 300 0 1 {name=l6 lab=x}
C {devices/lab_pin.sym} 660 420 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 600 180 0 0 {name=l8 lab=MUX}
C {devices/lab_pin.sym} 620 360 0 0 {name=l9 lab=EN_CELL}
C {sky130_fd_pr/pfet_01v8.sym} 960 120 0 0 {name=MPB
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 1030 120 0 1 {name=l10 lab=VDDV}
C {devices/lab_pin.sym} 980 60 0 1 {name=l11 lab=VDDV}
C {devices/lab_pin.sym} 980 180 0 1 {name=l12 lab=na}
C {devices/lab_pin.sym} 940 120 0 0 {name=l13 lab=EN_CELL}
C {sky130_fd_pr/pfet_01v8.sym} 1380 120 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1450 120 0 1 {name=l14 lab=VDDV}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l15 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 240 0 0 {name=MN1
L=0.15
W=0.64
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
C {devices/lab_pin.sym} 1450 240 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l17 lab=GPI}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1340 180 0 0 {name=l19 lab=na}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=MNC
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
C {devices/lab_pin.sym} 2070 240 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l21 lab=GPI}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l23 lab=SLEEP}
C {sky130_fd_pr/pfet_01v8.sym} 2420 120 0 0 {name=MP2
L=0.15
W=2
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
C {devices/lab_pin.sym} 2490 120 0 1 {name=l24 lab=VDD_D}
C {devices/lab_pin.sym} 2440 60 0 1 {name=l25 lab=VDD_D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 240 0 0 {name=MN2
L=0.15
W=0.75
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
C {devices/lab_pin.sym} 2490 240 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 2440 180 0 1 {name=l27 lab=GN}
C {devices/lab_pin.sym} 2440 300 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l29 lab=GPI}
