v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 40 100 40 {}
L 4 -100 -60 -100 40 {}
L 4 100 -60 100 40 {}
L 4 -100 -40 -120 -40 {}
T {MUX} -95 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -120 -20 {}
T {SLEEP} -95 -26 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {GPI} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {VDDV} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {VSS} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=MUX dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SLEEP dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=GPI dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VDDV dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VSS dir=inout}
T {@symname} -100 -90 0 0 0.3 0.3 {}
T {@name} -100 -110 0 0 0.2 0.2 {}
