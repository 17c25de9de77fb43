v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -100 -80 -120 -80 {}
T {EN} -95 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -120 -60 {}
T {LO_I} -95 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -120 -40 {}
T {LO_IB} -95 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -120 -20 {}
T {LO_QB} -95 -26 0 0 0.2 0.2 {}
L 4 -100 0 -120 0 {}
T {QMTAP} -95 -6 0 0 0.2 0.2 {}
L 4 100 -80 120 -80 {}
T {PARK_I} 95 -86 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {PARKB_I} 95 -66 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {PARK_Q} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {PARKB_Q} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {SLEEP} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {VDDV} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {VDD_D} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {VSS} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=EN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=LO_I dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=LO_IB dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=LO_QB dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=QMTAP dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=PARK_I dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=PARKB_I dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=PARK_Q dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=PARKB_Q dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=SLEEP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VDDV dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VDD_D dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
T {@symname} -100 -130 0 0 0.3 0.3 {}
T {@name} -100 -150 0 0 0.2 0.2 {}
