v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -80 -20 -100 -20 {}
T {GN} -75 -26 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
T {GPI} -75 -6 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {TOP} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {VPA} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=GPI dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=TOP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VPA dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {@symname} -80 -70 0 0 0.3 0.3 {}
T {@name} -80 -90 0 0 0.2 0.2 {}
