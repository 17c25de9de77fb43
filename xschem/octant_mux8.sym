v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -260 60 -260 {}
L 4 -60 260 60 260 {}
L 4 -60 -260 -60 260 {}
L 4 60 -260 60 260 {}
L 4 -60 -240 -80 -240 {}
T {PH0} -55 -246 0 0 0.2 0.2 {}
L 4 -60 -220 -80 -220 {}
T {PH1} -55 -226 0 0 0.2 0.2 {}
L 4 -60 -200 -80 -200 {}
T {PH2} -55 -206 0 0 0.2 0.2 {}
L 4 -60 -180 -80 -180 {}
T {PH3} -55 -186 0 0 0.2 0.2 {}
L 4 -60 -160 -80 -160 {}
T {PH4} -55 -166 0 0 0.2 0.2 {}
L 4 -60 -140 -80 -140 {}
T {PH5} -55 -146 0 0 0.2 0.2 {}
L 4 -60 -120 -80 -120 {}
T {PH6} -55 -126 0 0 0.2 0.2 {}
L 4 -60 -100 -80 -100 {}
T {PH7} -55 -106 0 0 0.2 0.2 {}
L 4 -60 -80 -80 -80 {}
T {S0} -55 -86 0 0 0.2 0.2 {}
L 4 -60 -60 -80 -60 {}
T {S1} -55 -66 0 0 0.2 0.2 {}
L 4 -60 -40 -80 -40 {}
T {S2} -55 -46 0 0 0.2 0.2 {}
L 4 -60 -20 -80 -20 {}
T {S3} -55 -26 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
T {S4} -55 -6 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
T {S5} -55 14 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
T {S6} -55 34 0 0 0.2 0.2 {}
L 4 -60 60 -80 60 {}
T {S7} -55 54 0 0 0.2 0.2 {}
L 4 -60 80 -80 80 {}
T {SN0} -55 74 0 0 0.2 0.2 {}
L 4 -60 100 -80 100 {}
T {SN1} -55 94 0 0 0.2 0.2 {}
L 4 -60 120 -80 120 {}
T {SN2} -55 114 0 0 0.2 0.2 {}
L 4 -60 140 -80 140 {}
T {SN3} -55 134 0 0 0.2 0.2 {}
L 4 -60 160 -80 160 {}
T {SN4} -55 154 0 0 0.2 0.2 {}
L 4 -60 180 -80 180 {}
T {SN5} -55 174 0 0 0.2 0.2 {}
L 4 -60 200 -80 200 {}
T {SN6} -55 194 0 0 0.2 0.2 {}
L 4 -60 220 -80 220 {}
T {SN7} -55 214 0 0 0.2 0.2 {}
L 4 -60 240 -80 240 {}
T {OFF} -55 234 0 0 0.2 0.2 {}
L 4 60 -240 80 -240 {}
T {MUX} 55 -246 0 1 0.2 0.2 {}
L 4 60 -220 80 -220 {}
T {VDDV} 55 -226 0 1 0.2 0.2 {}
L 4 60 -200 80 -200 {}
T {VSS} 55 -206 0 1 0.2 0.2 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=PH0 dir=in}
B 5 -82.5 -222.5 -77.5 -217.5 {name=PH1 dir=in}
B 5 -82.5 -202.5 -77.5 -197.5 {name=PH2 dir=in}
B 5 -82.5 -182.5 -77.5 -177.5 {name=PH3 dir=in}
B 5 -82.5 -162.5 -77.5 -157.5 {name=PH4 dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=PH5 dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=PH6 dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=PH7 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=S0 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=S1 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=S2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=S4 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=S5 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=S6 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=S7 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=SN0 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=SN1 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=SN2 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=SN3 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=SN4 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=SN5 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=SN6 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=SN7 dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=OFF dir=in}
B 5 77.5 -242.5 82.5 -237.5 {name=MUX dir=out}
B 5 77.5 -222.5 82.5 -217.5 {name=VDDV dir=inout}
B 5 77.5 -202.5 82.5 -197.5 {name=VSS dir=inout}
T {@symname} -60 -290 0 0 0.3 0.3 {}
T {@name} -60 -310 0 0 0.2 0.2 {}
