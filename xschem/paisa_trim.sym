v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 60 -120 60 {}
L 4 120 -60 140 -60 {}
L 4 120 60 140 60 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 -100 100 -100 120 {}
L 4 -60 100 -60 120 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
L 4 60 100 60 120 {}
L 4 100 100 100 120 {}
L 4 -30 -70 -30 -50 {}
L 4 -20 -70 -20 -50 {}
L 4 -60 -60 -30 -60 {}
L 4 -20 -60 60 -60 {}
L 4 -30 50 -30 70 {}
L 4 -20 50 -20 70 {}
L 4 -60 60 -30 60 {}
L 4 -20 60 60 60 {}
L 4 20 -65 30 -45 {}
L 4 20 55 30 75 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=AP dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=BP dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=AN dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=BN dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=T4 dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=T3 dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=T2 dir=in}
B 5 17.5 117.5 22.5 122.5 {name=T1 dir=in}
B 5 57.5 117.5 62.5 122.5 {name=T0 dir=in}
B 5 97.5 117.5 102.5 122.5 {name=HALF dir=in}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VSS dir=inout}
T {@symname} -115 -125 0 1 0.25 0.25 {}
T {@name} 125 -125 0 0 0.25 0.25 {}
T {AP} -115 -75 0 0 0.2 0.2 {}
T {AN} -115 45 0 0 0.2 0.2 {}
T {BP} 115 -75 0 1 0.2 0.2 {}
T {BN} 115 45 0 1 0.2 0.2 {}
T {VDD} -45 -95 0 0 0.2 0.2 {}
T {VSS} 35 -95 0 0 0.2 0.2 {}
T {T4} -107 80 0 0 0.2 0.2 {}
T {T3} -67 80 0 0 0.2 0.2 {}
T {T2} -27 80 0 0 0.2 0.2 {}
T {T1} 13 80 0 0 0.2 0.2 {}
T {T0} 53 80 0 0 0.2 0.2 {}
T {HALF} 85 80 0 0 0.2 0.2 {}
