v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -60 -100 -60 0 {}
L 4 -60 -100 20 -50 {}
L 4 -60 0 20 -50 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=OP dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=ON dir=out}
B 5 117.5 37.5 122.5 42.5 {name=OUTP dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=OUTN dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=VCM dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=IBIAS dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -95 125 0 0 0.25 0.25 {}
T {@name} 105 -145 0 0 0.25 0.25 {}
T {+} -55 -90 0 0 0.2 0.2 {}
T {-} -55 -30 0 0 0.2 0.2 {}
T {INP} -95 -88 0 0 0.2 0.2 {}
T {INN} -95 -48 0 0 0.2 0.2 {}
T {VCM} -95 32 0 0 0.2 0.2 {}
T {IBIAS} -95 72 0 0 0.2 0.2 {}
T {OP} 95 -88 0 1 0.2 0.2 {}
T {ON} 95 -48 0 1 0.2 0.2 {}
T {OUTP} 95 32 0 1 0.2 0.2 {}
T {OUTN} 95 72 0 1 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
