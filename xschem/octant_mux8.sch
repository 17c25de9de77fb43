v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taps} 500 -20 0 0 0.4 0.4 {}
T {0.6/1.2 um: one tap a line in every cell, so each line carries 24 equal loads whatever the code} 500 10 0 0 0.3 0.3 {}
T {gate k passes the tap of line k} 500 520 0 0 0.4 0.4 {}
T {0.84 um gates; the tap of line k restores the polarity after the driver's two inverters} 500 550 0 0 0.3 0.3 {}
T {off cell pull-up} 3160 520 0 0 0.4 0.4 {}
T {an off cell has no select, so no current flows through it} 3160 550 0 0 0.3 0.3 {}
N 660 120 710 120 {lab=VDDV}
N 660 90 660 60 {lab=VDDV}
N 660 240 710 240 {lab=VSS}
N 660 150 660 210 {lab=t0}
N 660 270 660 300 {lab=VSS}
N 620 120 600 120 {lab=PH0}
N 620 240 600 240 {lab=PH0}
N 600 120 600 240 {lab=PH0}
N 980 120 1030 120 {lab=VDDV}
N 980 90 980 60 {lab=VDDV}
N 980 240 1030 240 {lab=VSS}
N 980 150 980 210 {lab=t1}
N 980 270 980 300 {lab=VSS}
N 940 120 920 120 {lab=PH1}
N 940 240 920 240 {lab=PH1}
N 920 120 920 240 {lab=PH1}
N 1300 120 1350 120 {lab=VDDV}
N 1300 90 1300 60 {lab=VDDV}
N 1300 240 1350 240 {lab=VSS}
N 1300 150 1300 210 {lab=t2}
N 1300 270 1300 300 {lab=VSS}
N 1260 120 1240 120 {lab=PH2}
N 1260 240 1240 240 {lab=PH2}
N 1240 120 1240 240 {lab=PH2}
N 1620 120 1670 120 {lab=VDDV}
N 1620 90 1620 60 {lab=VDDV}
N 1620 240 1670 240 {lab=VSS}
N 1620 150 1620 210 {lab=t3}
N 1620 270 1620 300 {lab=VSS}
N 1580 120 1560 120 {lab=PH3}
N 1580 240 1560 240 {lab=PH3}
N 1560 120 1560 240 {lab=PH3}
N 1940 120 1990 120 {lab=VDDV}
N 1940 90 1940 60 {lab=VDDV}
N 1940 240 1990 240 {lab=VSS}
N 1940 150 1940 210 {lab=t4}
N 1940 270 1940 300 {lab=VSS}
N 1900 120 1880 120 {lab=PH4}
N 1900 240 1880 240 {lab=PH4}
N 1880 120 1880 240 {lab=PH4}
N 2260 120 2310 120 {lab=VDDV}
N 2260 90 2260 60 {lab=VDDV}
N 2260 240 2310 240 {lab=VSS}
N 2260 150 2260 210 {lab=t5}
N 2260 270 2260 300 {lab=VSS}
N 2220 120 2200 120 {lab=PH5}
N 2220 240 2200 240 {lab=PH5}
N 2200 120 2200 240 {lab=PH5}
N 2580 120 2630 120 {lab=VDDV}
N 2580 90 2580 60 {lab=VDDV}
N 2580 240 2630 240 {lab=VSS}
N 2580 150 2580 210 {lab=t6}
N 2580 270 2580 300 {lab=VSS}
N 2540 120 2520 120 {lab=PH6}
N 2540 240 2520 240 {lab=PH6}
N 2520 120 2520 240 {lab=PH6}
N 2900 120 2950 120 {lab=VDDV}
N 2900 90 2900 60 {lab=VDDV}
N 2900 240 2950 240 {lab=VSS}
N 2900 150 2900 210 {lab=t7}
N 2900 270 2900 300 {lab=VSS}
N 2860 120 2840 120 {lab=PH7}
N 2860 240 2840 240 {lab=PH7}
N 2840 120 2840 240 {lab=PH7}
N 660 660 710 660 {lab=VDDV}
N 660 630 660 600 {lab=t0}
N 660 780 710 780 {lab=VSS}
N 660 690 660 750 {lab=MUX}
N 660 810 660 840 {lab=t0}
N 980 660 1030 660 {lab=VDDV}
N 980 630 980 600 {lab=t1}
N 980 780 1030 780 {lab=VSS}
N 980 690 980 750 {lab=MUX}
N 980 810 980 840 {lab=t1}
N 1300 660 1350 660 {lab=VDDV}
N 1300 630 1300 600 {lab=t2}
N 1300 780 1350 780 {lab=VSS}
N 1300 690 1300 750 {lab=MUX}
N 1300 810 1300 840 {lab=t2}
N 1620 660 1670 660 {lab=VDDV}
N 1620 630 1620 600 {lab=t3}
N 1620 780 1670 780 {lab=VSS}
N 1620 690 1620 750 {lab=MUX}
N 1620 810 1620 840 {lab=t3}
N 1940 660 1990 660 {lab=VDDV}
N 1940 630 1940 600 {lab=t4}
N 1940 780 1990 780 {lab=VSS}
N 1940 690 1940 750 {lab=MUX}
N 1940 810 1940 840 {lab=t4}
N 2260 660 2310 660 {lab=VDDV}
N 2260 630 2260 600 {lab=t5}
N 2260 780 2310 780 {lab=VSS}
N 2260 690 2260 750 {lab=MUX}
N 2260 810 2260 840 {lab=t5}
N 2580 660 2630 660 {lab=VDDV}
N 2580 630 2580 600 {lab=t6}
N 2580 780 2630 780 {lab=VSS}
N 2580 690 2580 750 {lab=MUX}
N 2580 810 2580 840 {lab=t6}
N 2900 660 2950 660 {lab=VDDV}
N 2900 630 2900 600 {lab=t7}
N 2900 780 2950 780 {lab=VSS}
N 2900 690 2900 750 {lab=MUX}
N 2900 810 2900 840 {lab=t7}
N 3280 660 3260 660 {lab=offn}
N 3320 630 3320 600 {lab=VDDV}
N 3320 690 3320 720 {lab=MUX}
N 3320 660 3370 660 {lab=VDDV}
N 3640 660 3620 660 {lab=OFF}
N 3680 630 3680 600 {lab=VDDV}
N 3680 690 3680 720 {lab=offn}
N 3680 660 3730 660 {lab=VDDV}
N 3640 840 3620 840 {lab=OFF}
N 3680 810 3680 780 {lab=offn}
N 3680 870 3680 900 {lab=VSS}
N 3680 840 3730 840 {lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=PH0}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=PH1}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=PH2}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=PH3}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=PH4}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=PH5}
C {devices/ipin.sym} 0 180 0 0 {name=p7 lab=PH6}
C {devices/ipin.sym} 0 210 0 0 {name=p8 lab=PH7}
C {devices/ipin.sym} 0 240 0 0 {name=p9 lab=S0}
C {devices/ipin.sym} 0 270 0 0 {name=p10 lab=S1}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=S2}
C {devices/ipin.sym} 0 330 0 0 {name=p12 lab=S3}
C {devices/ipin.sym} 0 360 0 0 {name=p13 lab=S4}
C {devices/ipin.sym} 0 390 0 0 {name=p14 lab=S5}
C {devices/ipin.sym} 0 420 0 0 {name=p15 lab=S6}
C {devices/ipin.sym} 0 450 0 0 {name=p16 lab=S7}
C {devices/ipin.sym} 0 480 0 0 {name=p17 lab=SN0}
C {devices/ipin.sym} 0 510 0 0 {name=p18 lab=SN1}
C {devices/ipin.sym} 0 540 0 0 {name=p19 lab=SN2}
C {devices/ipin.sym} 0 570 0 0 {name=p20 lab=SN3}
C {devices/ipin.sym} 0 600 0 0 {name=p21 lab=SN4}
C {devices/ipin.sym} 0 630 0 0 {name=p22 lab=SN5}
C {devices/ipin.sym} 0 660 0 0 {name=p23 lab=SN6}
C {devices/ipin.sym} 0 690 0 0 {name=p24 lab=SN7}
C {devices/ipin.sym} 0 720 0 0 {name=p25 lab=OFF}
C {devices/opin.sym} 200 0 0 0 {name=p26 lab=MUX}
C {devices/iopin.sym} 200 30 0 0 {name=p27 lab=VDDV}
C {devices/iopin.sym} 200 60 0 0 {name=p28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=MPT0
L=0.15
W=1.2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 240 0 0 {name=MNT0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 710 240 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 660 180 0 1 {name=l4 lab=t0}
C {devices/lab_pin.sym} 660 300 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 180 0 0 {name=l6 lab=PH0}
C {sky130_fd_pr/pfet_01v8.sym} 960 120 0 0 {name=MPT1
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1030 120 0 1 {name=l7 lab=VDDV}
C {devices/lab_pin.sym} 980 60 0 1 {name=l8 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 240 0 0 {name=MNT1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1030 240 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 980 180 0 1 {name=l10 lab=t1}
C {devices/lab_pin.sym} 980 300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 920 180 0 0 {name=l12 lab=PH1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 120 0 0 {name=MPT2
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1350 120 0 1 {name=l13 lab=VDDV}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l14 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 240 0 0 {name=MNT2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 240 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l16 lab=t2}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l18 lab=PH2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=MPT3
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1670 120 0 1 {name=l19 lab=VDDV}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l20 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 240 0 0 {name=MNT3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 240 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l22 lab=t3}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1560 180 0 0 {name=l24 lab=PH3}
C {sky130_fd_pr/pfet_01v8.sym} 1920 120 0 0 {name=MPT4
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1990 120 0 1 {name=l25 lab=VDDV}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l26 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 240 0 0 {name=MNT4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1990 240 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1940 180 0 1 {name=l28 lab=t4}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l30 lab=PH4}
C {sky130_fd_pr/pfet_01v8.sym} 2240 120 0 0 {name=MPT5
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 2310 120 0 1 {name=l31 lab=VDDV}
C {devices/lab_pin.sym} 2260 60 0 1 {name=l32 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 240 0 0 {name=MNT5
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 240 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2260 180 0 1 {name=l34 lab=t5}
C {devices/lab_pin.sym} 2260 300 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l36 lab=PH5}
C {sky130_fd_pr/pfet_01v8.sym} 2560 120 0 0 {name=MPT6
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 2630 120 0 1 {name=l37 lab=VDDV}
C {devices/lab_pin.sym} 2580 60 0 1 {name=l38 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 240 0 0 {name=MNT6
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2630 240 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2580 180 0 1 {name=l40 lab=t6}
C {devices/lab_pin.sym} 2580 300 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l42 lab=PH6}
C {sky130_fd_pr/pfet_01v8.sym} 2880 120 0 0 {name=MPT7
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 2950 120 0 1 {name=l43 lab=VDDV}
C {devices/lab_pin.sym} 2900 60 0 1 {name=l44 lab=VDDV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 240 0 0 {name=MNT7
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2950 240 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l46 lab=t7}
C {devices/lab_pin.sym} 2900 300 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2840 180 0 0 {name=l48 lab=PH7}
C {sky130_fd_pr/pfet_01v8.sym} 640 660 0 0 {name=MPG0
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 710 660 0 1 {name=l49 lab=VDDV}
C {devices/lab_pin.sym} 660 600 0 1 {name=l50 lab=t0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 780 0 0 {name=MNG0
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 710 780 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 660 720 0 1 {name=l52 lab=MUX}
C {devices/lab_pin.sym} 660 840 0 1 {name=l53 lab=t0}
C {devices/lab_pin.sym} 620 660 0 0 {name=l54 lab=SN0}
C {devices/lab_pin.sym} 620 780 0 0 {name=l55 lab=S0}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=MPG1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1030 660 0 1 {name=l56 lab=VDDV}
C {devices/lab_pin.sym} 980 600 0 1 {name=l57 lab=t1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 780 0 0 {name=MNG1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1030 780 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 980 720 0 1 {name=l59 lab=MUX}
C {devices/lab_pin.sym} 980 840 0 1 {name=l60 lab=t1}
C {devices/lab_pin.sym} 940 660 0 0 {name=l61 lab=SN1}
C {devices/lab_pin.sym} 940 780 0 0 {name=l62 lab=S1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 660 0 0 {name=MPG2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1350 660 0 1 {name=l63 lab=VDDV}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l64 lab=t2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 780 0 0 {name=MNG2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1350 780 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l66 lab=MUX}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l67 lab=t2}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l68 lab=SN2}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l69 lab=S2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 660 0 0 {name=MPG3
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1670 660 0 1 {name=l70 lab=VDDV}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l71 lab=t3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 780 0 0 {name=MNG3
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1670 780 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l73 lab=MUX}
C {devices/lab_pin.sym} 1620 840 0 1 {name=l74 lab=t3}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l75 lab=SN3}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l76 lab=S3}
C {sky130_fd_pr/pfet_01v8.sym} 1920 660 0 0 {name=MPG4
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1990 660 0 1 {name=l77 lab=VDDV}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l78 lab=t4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 780 0 0 {name=MNG4
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1990 780 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1940 720 0 1 {name=l80 lab=MUX}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l81 lab=t4}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l82 lab=SN4}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l83 lab=S4}
C {sky130_fd_pr/pfet_01v8.sym} 2240 660 0 0 {name=MPG5
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2310 660 0 1 {name=l84 lab=VDDV}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l85 lab=t5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 780 0 0 {name=MNG5
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2310 780 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2260 720 0 1 {name=l87 lab=MUX}
C {devices/lab_pin.sym} 2260 840 0 1 {name=l88 lab=t5}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l89 lab=SN5}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l90 lab=S5}
C {sky130_fd_pr/pfet_01v8.sym} 2560 660 0 0 {name=MPG6
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2630 660 0 1 {name=l91 lab=VDDV}
C {devices/lab_pin.sym} 2580 600 0 1 {name=l92 lab=t6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 780 0 0 {name=MNG6
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2630 780 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2580 720 0 1 {name=l94 lab=MUX}
C {devices/lab_pin.sym} 2580 840 0 1 {name=l95 lab=t6}
C {devices/lab_pin.sym} 2540 660 0 0 {name=l96 lab=SN6}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l97 lab=S6}
C {sky130_fd_pr/pfet_01v8.sym} 2880 660 0 0 {name=MPG7
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2950 660 0 1 {name=l98 lab=VDDV}
C {devices/lab_pin.sym} 2900 600 0 1 {name=l99 lab=t7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 780 0 0 {name=MNG7
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2950 780 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2900 720 0 1 {name=l101 lab=MUX}
C {devices/lab_pin.sym} 2900 840 0 1 {name=l102 lab=t7}
C {devices/lab_pin.sym} 2860 660 0 0 {name=l103 lab=SN7}
C {devices/lab_pin.sym} 2860 780 0 0 {name=l104 lab=S7}
C {sky130_fd_pr/pfet_01v8.sym} 3300 660 0 0 {name=MPO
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 660 0 0 {name=l201 lab=offn}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l202 lab=VDDV}
C {devices/lab_pin.sym} 3320 720 0 1 {name=l203 lab=MUX}
C {devices/lab_pin.sym} 3370 660 0 1 {name=l204 lab=VDDV}
C {sky130_fd_pr/pfet_01v8.sym} 3660 660 0 0 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 660 0 0 {name=l205 lab=OFF}
C {devices/lab_pin.sym} 3680 600 0 1 {name=l206 lab=VDDV}
C {devices/lab_pin.sym} 3680 720 0 1 {name=l207 lab=offn}
C {devices/lab_pin.sym} 3730 660 0 1 {name=l208 lab=VDDV}
C {sky130_fd_pr/nfet_01v8.sym} 3660 840 0 0 {name=MNI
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
C {devices/lab_pin.sym} 3620 840 0 0 {name=l209 lab=OFF}
C {devices/lab_pin.sym} 3680 780 0 1 {name=l210 lab=offn}
C {devices/lab_pin.sym} 3680 900 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 3730 840 0 1 {name=l212 lab=VSS}
