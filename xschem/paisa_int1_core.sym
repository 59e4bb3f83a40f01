v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -240 140 -240 {}
L 4 140 -240 140 240 {}
L 4 140 240 -140 240 {}
L 4 -140 240 -140 -240 {}
L 4 -160 -200 -140 -200 {}
L 4 -160 -160 -140 -160 {}
L 4 -160 -120 -140 -120 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 -160 80 -140 80 {}
L 4 -160 120 -140 120 {}
L 4 -160 180 -140 180 {}
L 4 -160 220 -140 220 {}
L 4 140 -200 160 -200 {}
L 4 140 -160 160 -160 {}
L 4 140 -80 160 -80 {}
L 4 140 -40 160 -40 {}
L 4 -100 240 -100 260 {}
L 4 -60 240 -60 260 {}
L 4 -20 240 -20 260 {}
L 4 20 240 20 260 {}
L 4 60 240 60 260 {}
L 4 100 240 100 260 {}
L 4 -40 -260 -40 -240 {}
L 4 40 -260 40 -240 {}
B 5 -162.5 -202.5 -157.5 -197.5 {name=XP dir=in}
B 5 -162.5 -162.5 -157.5 -157.5 {name=XN dir=in}
B 5 -162.5 -122.5 -157.5 -117.5 {name=RXP dir=inout}
B 5 -162.5 -82.5 -157.5 -77.5 {name=RXN dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=DP dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=DN dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=SP dir=inout}
B 5 -162.5 117.5 -157.5 122.5 {name=SN dir=inout}
B 5 157.5 -202.5 162.5 -197.5 {name=OP dir=out}
B 5 157.5 -162.5 162.5 -157.5 {name=ON dir=out}
B 5 157.5 -82.5 162.5 -77.5 {name=OUTP dir=inout}
B 5 157.5 -42.5 162.5 -37.5 {name=OUTN dir=inout}
B 5 -162.5 177.5 -157.5 182.5 {name=VCM dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=IBIAS dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=T4 dir=in}
B 5 -62.5 257.5 -57.5 262.5 {name=T3 dir=in}
B 5 -22.5 257.5 -17.5 262.5 {name=T2 dir=in}
B 5 17.5 257.5 22.5 262.5 {name=T1 dir=in}
B 5 57.5 257.5 62.5 262.5 {name=T0 dir=in}
B 5 97.5 257.5 102.5 262.5 {name=HALF dir=in}
B 5 -42.5 -262.5 -37.5 -257.5 {name=VDD dir=inout}
B 5 37.5 -262.5 42.5 -257.5 {name=VSS dir=inout}
T {@symname} -135 -275 0 1 0.25 0.25 {}
T {@name} 145 -275 0 0 0.25 0.25 {}
T {XP} -135 -208 0 0 0.2 0.2 {}
T {XN} -135 -168 0 0 0.2 0.2 {}
T {RXP} -135 -128 0 0 0.2 0.2 {}
T {RXN} -135 -88 0 0 0.2 0.2 {}
T {DP} -135 -28 0 0 0.2 0.2 {}
T {DN} -135 12 0 0 0.2 0.2 {}
T {SP} -135 72 0 0 0.2 0.2 {}
T {SN} -135 112 0 0 0.2 0.2 {}
T {VCM} -135 172 0 0 0.2 0.2 {}
T {IBIAS} -135 212 0 0 0.2 0.2 {}
T {OP} 135 -208 0 1 0.2 0.2 {}
T {ON} 135 -168 0 1 0.2 0.2 {}
T {OUTP} 135 -88 0 1 0.2 0.2 {}
T {OUTN} 135 -48 0 1 0.2 0.2 {}
T {VDD} -45 -235 0 0 0.2 0.2 {}
T {VSS} 35 -235 0 0 0.2 0.2 {}
T {T4} -107 220 0 0 0.2 0.2 {}
T {T3} -67 220 0 0 0.2 0.2 {}
T {T2} -27 220 0 0 0.2 0.2 {}
T {T1} 13 220 0 0 0.2 0.2 {}
T {T0} 53 220 0 0 0.2 0.2 {}
T {HALF} 85 220 0 0 0.2 0.2 {}
