v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 110 80 110 {}
L 4 -80 -70 -80 110 {}
L 4 80 -70 80 110 {}
L 4 -80 -50 -100 -50 {}
T {D} -75 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -100 -30 {}
T {DB} -75 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -100 -10 {}
T {CK} -75 -16 0 0 0.2 0.2 {}
L 4 -80 10 -100 10 {}
T {CKB} -75 4 0 0 0.2 0.2 {}
L 4 -80 30 -100 30 {}
T {PARK} -75 24 0 0 0.2 0.2 {}
L 4 -80 50 -100 50 {}
T {PARKB} -75 44 0 0 0.2 0.2 {}
L 4 -80 70 -100 70 {}
T {T} -75 64 0 0 0.2 0.2 {}
L 4 -80 90 -100 90 {}
T {TB} -75 84 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {Q} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {QB} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {VDD} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {VSS} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DB dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CK dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CKB dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=PARK dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=PARKB dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=T dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=TB dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=Q dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=QB dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=VDD dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
