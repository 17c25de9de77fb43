v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {park head and tail of the transparent group} 500 -20 0 0 0.4 0.4 {}
T {32 and 10 um, so a third device in each stack costs little speed} 500 10 0 0 0.3 0.3 {}
T {transparent group, CK high} 1160 -20 0 0 0.4 0.4 {}
T {12/4 um inverters behind 24/6 um clock devices drive a line of} 1160 10 0 0 0.3 0.3 {}
T {24 taps and 60 fF of wire in 330 ps at ss_cold with VDDLO 20 mV low} 1160 34 0 0 0.3 0.3 {}
T {hold group, CK low, on the rails} 1900 -20 0 0 0.4 0.4 {}
T {Outside the park head and tail, which a parked latch does not need here because the keepers agree with the park force.} 1900 10 0 0 0.3 0.3 {}
T {park force, Q low and QB high} 2640 -20 0 0 0.4 0.4 {}
T {1 um, holds the parked state once head and tail are off} 2640 10 0 0 0.3 0.3 {}
T {tie-break, Q follows not TB and QB not T while holding, but only where that agrees with the keepers} 1900 580 0 0 0.4 0.4 {}
T {Each stack conducts only when its output should already be at the level it drives, so it never opposes} 1900 610 0 0 0.3 0.3 {}
T {a complementary state. With both outputs at one level it breaks the tie, which ngspice, having no noise, never would.} 1900 634 0 0 0.3 0.3 {}
N 660 120 710 120 {lab=VDD}
N 660 90 660 60 {lab=VDD}
N 660 150 660 180 {lab=hh}
N 660 480 710 480 {lab=VSS}
N 660 450 660 420 {lab=tt}
N 660 510 660 540 {lab=VSS}
N 1320 120 1370 120 {lab=VDD}
N 1320 90 1320 60 {lab=hh}
N 1320 240 1370 240 {lab=VDD}
N 1320 150 1320 210 {lab=h1}
N 1320 360 1370 360 {lab=VSS}
N 1320 270 1320 330 {lab=Q}
N 1320 480 1370 480 {lab=VSS}
N 1320 390 1320 450 {lab=t1}
N 1320 510 1320 540 {lab=tt}
N 1280 240 1260 240 {lab=DB}
N 1280 360 1260 360 {lab=DB}
N 1260 240 1260 360 {lab=DB}
N 1640 240 1690 240 {lab=VDD}
N 1640 210 1640 180 {lab=h1}
N 1640 360 1690 360 {lab=VSS}
N 1640 270 1640 330 {lab=QB}
N 1640 390 1640 420 {lab=t1}
N 1600 240 1580 240 {lab=D}
N 1600 360 1580 360 {lab=D}
N 1580 240 1580 360 {lab=D}
N 2060 120 2110 120 {lab=VDD}
N 2060 90 2060 60 {lab=hh}
N 2060 240 2110 240 {lab=VDD}
N 2060 150 2060 210 {lab=h2}
N 2060 360 2110 360 {lab=VSS}
N 2060 270 2060 330 {lab=Q}
N 2060 480 2110 480 {lab=VSS}
N 2060 390 2060 450 {lab=t2}
N 2060 510 2060 540 {lab=tt}
N 2020 240 2000 240 {lab=QB}
N 2020 360 2000 360 {lab=QB}
N 2000 240 2000 360 {lab=QB}
N 2380 240 2430 240 {lab=VDD}
N 2380 210 2380 180 {lab=h2}
N 2380 360 2430 360 {lab=VSS}
N 2380 270 2380 330 {lab=QB}
N 2380 390 2380 420 {lab=t2}
N 2340 240 2320 240 {lab=Q}
N 2340 360 2320 360 {lab=Q}
N 2320 240 2320 360 {lab=Q}
N 2800 120 2850 120 {lab=VDD}
N 2800 90 2800 60 {lab=VDD}
N 2800 150 2800 180 {lab=QB}
N 3120 480 3170 480 {lab=VSS}
N 3120 450 3120 420 {lab=Q}
N 3120 510 3120 540 {lab=VSS}
N 2060 660 2110 660 {lab=VDD}
N 2060 630 2060 600 {lab=h2}
N 2060 690 2060 720 {lab=n6p}
N 2060 900 2110 900 {lab=VDD}
N 2060 870 2060 840 {lab=n6p}
N 2060 930 2060 960 {lab=Q}
N 2060 1140 2110 1140 {lab=VSS}
N 2060 1110 2060 1080 {lab=n6n}
N 2060 1170 2060 1200 {lab=Q}
N 2060 1380 2110 1380 {lab=VSS}
N 2060 1350 2060 1320 {lab=t2}
N 2060 1410 2060 1440 {lab=n6n}
N 2380 660 2430 660 {lab=VDD}
N 2380 630 2380 600 {lab=h2}
N 2380 690 2380 720 {lab=n7p}
N 2380 900 2430 900 {lab=VDD}
N 2380 870 2380 840 {lab=n7p}
N 2380 930 2380 960 {lab=QB}
N 2380 1140 2430 1140 {lab=VSS}
N 2380 1110 2380 1080 {lab=n7n}
N 2380 1170 2380 1200 {lab=QB}
N 2380 1380 2430 1380 {lab=VSS}
N 2380 1350 2380 1320 {lab=t2}
N 2380 1410 2380 1440 {lab=n7n}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=CKB}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=PARK}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=PARKB}
C {devices/ipin.sym} 0 180 0 0 {name=p245 lab=T}
C {devices/ipin.sym} 0 210 0 0 {name=p246 lab=TB}
C {devices/opin.sym} 200 0 0 0 {name=p7 lab=Q}
C {devices/opin.sym} 200 30 0 0 {name=p8 lab=QB}
C {devices/iopin.sym} 200 60 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 200 90 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=MPP
L=0.15
W=32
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
C {devices/lab_pin.sym} 710 120 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 660 60 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 660 180 0 1 {name=l3 lab=hh}
C {devices/lab_pin.sym} 620 120 0 0 {name=l4 lab=PARK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=MNP
L=0.15
W=10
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
C {devices/lab_pin.sym} 710 480 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 660 420 0 1 {name=l6 lab=tt}
C {devices/lab_pin.sym} 660 540 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 480 0 0 {name=l8 lab=PARKB}
C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=MPC1
L=0.15
W=24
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
C {devices/lab_pin.sym} 1370 120 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l10 lab=hh}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=MP1
L=0.15
W=12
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
C {devices/lab_pin.sym} 1370 240 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l12 lab=h1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 360 0 0 {name=MN1
L=0.15
W=4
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
C {devices/lab_pin.sym} 1370 360 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l14 lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 480 0 0 {name=MNC1
L=0.15
W=6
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
C {devices/lab_pin.sym} 1370 480 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l16 lab=t1}
C {devices/lab_pin.sym} 1320 540 0 1 {name=l17 lab=tt}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l19 lab=DB}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l20 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1620 240 0 0 {name=MP2
L=0.15
W=12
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
C {devices/lab_pin.sym} 1690 240 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1640 180 0 1 {name=l22 lab=h1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 360 0 0 {name=MN2
L=0.15
W=4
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
C {devices/lab_pin.sym} 1690 360 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1640 300 0 1 {name=l24 lab=QB}
C {devices/lab_pin.sym} 1640 420 0 1 {name=l25 lab=t1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l26 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 2040 120 0 0 {name=MPC2
L=0.15
W=16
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
C {devices/lab_pin.sym} 2110 120 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2060 60 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2040 240 0 0 {name=MP3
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
C {devices/lab_pin.sym} 2110 240 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2060 180 0 1 {name=l30 lab=h2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 360 0 0 {name=MN3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2110 360 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l32 lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 480 0 0 {name=MNC2
L=0.15
W=8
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
C {devices/lab_pin.sym} 2110 480 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2060 420 0 1 {name=l34 lab=t2}
C {devices/lab_pin.sym} 2060 540 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l36 lab=CK}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l37 lab=QB}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l38 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 2360 240 0 0 {name=MP4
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
C {devices/lab_pin.sym} 2430 240 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2380 180 0 1 {name=l40 lab=h2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 360 0 0 {name=MN4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2430 360 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2380 300 0 1 {name=l42 lab=QB}
C {devices/lab_pin.sym} 2380 420 0 1 {name=l43 lab=t2}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l44 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 2780 120 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2850 120 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2800 60 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2800 180 0 1 {name=l47 lab=QB}
C {devices/lab_pin.sym} 2760 120 0 0 {name=l48 lab=PARKB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 480 0 0 {name=MN5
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3170 480 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 3120 420 0 1 {name=l50 lab=Q}
C {devices/lab_pin.sym} 3120 540 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3080 480 0 0 {name=l52 lab=PARK}
C {sky130_fd_pr/pfet_01v8.sym} 2040 660 0 0 {name=MP6a
L=0.15
W=6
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
C {devices/lab_pin.sym} 2110 660 0 1 {name=l10001 lab=VDD}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l10002 lab=h2}
C {devices/lab_pin.sym} 2060 720 0 1 {name=l10003 lab=n6p}
C {devices/lab_pin.sym} 2020 660 0 0 {name=l10004 lab=TB}
C {sky130_fd_pr/pfet_01v8.sym} 2040 900 0 0 {name=MP6b
L=0.15
W=6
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
C {devices/lab_pin.sym} 2110 900 0 1 {name=l10005 lab=VDD}
C {devices/lab_pin.sym} 2060 840 0 1 {name=l10006 lab=n6p}
C {devices/lab_pin.sym} 2060 960 0 1 {name=l10007 lab=Q}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l10008 lab=QB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 1140 0 0 {name=MN6a
L=0.15
W=3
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
C {devices/lab_pin.sym} 2110 1140 0 1 {name=l10009 lab=VSS}
C {devices/lab_pin.sym} 2060 1080 0 1 {name=l10010 lab=n6n}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l10011 lab=Q}
C {devices/lab_pin.sym} 2020 1140 0 0 {name=l10012 lab=QB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 1380 0 0 {name=MN6b
L=0.15
W=3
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
C {devices/lab_pin.sym} 2110 1380 0 1 {name=l10013 lab=VSS}
C {devices/lab_pin.sym} 2060 1320 0 1 {name=l10014 lab=t2}
C {devices/lab_pin.sym} 2060 1440 0 1 {name=l10015 lab=n6n}
C {devices/lab_pin.sym} 2020 1380 0 0 {name=l10016 lab=TB}
C {sky130_fd_pr/pfet_01v8.sym} 2360 660 0 0 {name=MP7a
L=0.15
W=6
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
C {devices/lab_pin.sym} 2430 660 0 1 {name=l10017 lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 1 {name=l10018 lab=h2}
C {devices/lab_pin.sym} 2380 720 0 1 {name=l10019 lab=n7p}
C {devices/lab_pin.sym} 2340 660 0 0 {name=l10020 lab=T}
C {sky130_fd_pr/pfet_01v8.sym} 2360 900 0 0 {name=MP7b
L=0.15
W=6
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
C {devices/lab_pin.sym} 2430 900 0 1 {name=l10021 lab=VDD}
C {devices/lab_pin.sym} 2380 840 0 1 {name=l10022 lab=n7p}
C {devices/lab_pin.sym} 2380 960 0 1 {name=l10023 lab=QB}
C {devices/lab_pin.sym} 2340 900 0 0 {name=l10024 lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 1140 0 0 {name=MN7a
L=0.15
W=3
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
C {devices/lab_pin.sym} 2430 1140 0 1 {name=l10025 lab=VSS}
C {devices/lab_pin.sym} 2380 1080 0 1 {name=l10026 lab=n7n}
C {devices/lab_pin.sym} 2380 1200 0 1 {name=l10027 lab=QB}
C {devices/lab_pin.sym} 2340 1140 0 0 {name=l10028 lab=Q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 1380 0 0 {name=MN7b
L=0.15
W=3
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
C {devices/lab_pin.sym} 2430 1380 0 1 {name=l10029 lab=VSS}
C {devices/lab_pin.sym} 2380 1320 0 1 {name=l10030 lab=t2}
C {devices/lab_pin.sym} 2380 1440 0 1 {name=l10031 lab=n7n}
C {devices/lab_pin.sym} 2340 1380 0 0 {name=l10032 lab=T}
