v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -80 -20 -100 -20 {}
T {VDD_D} -75 -26 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
T {SLEEP} -75 -6 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {VDDLO} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {VSS} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD_D dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=SLEEP dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VDDLO dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
T {@symname} -80 -70 0 0 0.3 0.3 {}
T {@name} -80 -90 0 0 0.2 0.2 {}
