v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paisa_comp: input resistors, steered hysteresis current, preamplifier, output stage} -40 -520 0 0 0.4 0.4 {}
T {Each side has its own copy of IHYST = (VREFP - VREFN)/RH. The output steers one copy into
the gate side of its input resistor and the other straight into its input pin, so the trip points
sit at +/- IHYST*Rin and the width is 2*IHYST*Rin = Vs/2 from resistor ratios alone. Each OTA2
output sinks one copy in either state. The preamplifier has no hysteresis of its own.} -40 -480 0 0 0.25 0.25 {}
C {devices/ipin.sym} -40 -260 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -40 260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1400 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 620 200 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} 360 -200 0 0 {name=p5 lab=IHYSTP}
C {devices/iopin.sym} 360 200 0 0 {name=p8 lab=IHYSTN}
C {devices/iopin.sym} -40 -380 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -40 -340 0 0 {name=p7 lab=VSS}
T {input resistors} 60 -300 0 0 0.3 0.3 {}
T {Rin, 2 x 2 units of the RH unit (8.5 kOhm),
the width is 2*IHYST*Rin exactly} 230 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -200 0 0 {name=RIP1 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -100 0 0 {name=RIP2 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -200 0 0 {name=RIP3 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -100 0 0 {name=RIP4 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
N -40 -260 100 -260 {lab=INP}
N 100 -260 200 -260 {lab=INP}
N 100 -260 100 -230 {lab=INP}
N 200 -260 200 -230 {lab=INP}
N 100 -170 100 -130 {}
N 200 -170 200 -130 {}
N 100 -70 100 -40 {lab=GP}
N 200 -70 200 -40 {lab=GP}
N 100 -40 200 -40 {lab=GP}
N 200 -40 360 -40 {lab=GP}
N 80 -200 60 -200 {lab=VSS}
N 80 -100 60 -100 {lab=VSS}
N 180 -200 160 -200 {lab=VSS}
N 180 -100 160 -100 {lab=VSS}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 200 0 0 {name=RIN1 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 100 0 0 {name=RIN2 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 200 0 0 {name=RIN3 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 100 0 0 {name=RIN4 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
N -40 260 100 260 {lab=INN}
N 100 260 200 260 {lab=INN}
N 100 260 100 230 {lab=INN}
N 200 260 200 230 {lab=INN}
N 100 170 100 130 {}
N 200 170 200 130 {}
N 100 70 100 40 {lab=GN}
N 200 70 200 40 {lab=GN}
N 100 40 200 40 {lab=GN}
N 200 40 360 40 {lab=GN}
N 80 200 60 200 {lab=VSS}
N 80 100 60 100 {lab=VSS}
N 180 200 160 200 {lab=VSS}
N 180 100 160 100 {lab=VSS}
C {devices/lab_pin.sym} 60 200 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 60 100 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 160 200 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 160 100 0 0 {name=l8 lab=VSS}
T {steering} 300 -250 0 0 0.3 0.3 {}
T {LVT, 4/0.35: the on switch drops
35 to 75 mV over the corners, which
the cascodes in the bias have room for} 390 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -130 0 0 {name=MSW1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 130 2 1 {name=MSW2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 360 -200 360 -160 {lab=IHYSTP}
N 360 -100 360 -40 {lab=GP}
N 360 200 360 160 {lab=IHYSTN}
N 360 100 360 40 {lab=GN}
N 300 -130 320 -130 {lab=OUTB}
N 300 130 320 130 {lab=OUTD}
N 360 -130 380 -130 {lab=VDD}
N 360 130 380 130 {lab=VDD}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l9 lab=OUTB}
C {devices/lab_pin.sym} 300 130 0 0 {name=l10 lab=OUTD}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 380 130 0 1 {name=l13 lab=VDD}
T {OUT high puts the current into GP} 230 -30 0 0 0.2 0.2 {}
T {dummies} 60 330 0 0 0.3 0.3 {}
T {half-size, source and drain shorted, gated
by the opposite phase: they take back the
channel and overlap charge that each switch
edge pushes into its gate node} 420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 430 0 0 {name=MDP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 430 0 0 {name=MDN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 430 100 430 {lab=OUTD}
N 280 430 300 430 {lab=OUTB}
N 140 400 160 400 {lab=GP}
N 160 400 160 460 {lab=GP}
N 140 460 160 460 {lab=GP}
N 340 400 360 400 {lab=GN}
N 360 400 360 460 {lab=GN}
N 340 460 360 460 {lab=GN}
C {devices/lab_pin.sym} 80 430 0 0 {name=l67 lab=OUTD}
C {devices/lab_pin.sym} 280 430 0 0 {name=l68 lab=OUTB}
C {devices/lab_pin.sym} 160 460 0 1 {name=l69 lab=GP}
C {devices/lab_pin.sym} 360 460 0 1 {name=l70 lab=GN}
C {devices/lab_pin.sym} 140 430 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 340 430 0 1 {name=l72 lab=VDD}
T {preamplifier} 540 -300 0 0 0.3 0.3 {}
T {load diodes at L=0.35 for speed, cross pair at 0.85
of them: gain without latching, so no width of its own} 620 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=M1 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 1 {name=M2 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT 6/0.15, small gate
load behind Rin; offset
does not matter} 480 180 0 0 0.2 0.2 {}
N 360 -40 500 -40 {lab=GP}
N 500 -40 500 0 {lab=GP}
N 500 0 540 0 {lab=GP}
N 360 40 460 40 {lab=GN}
N 460 40 460 160 {lab=GN}
N 460 160 960 160 {lab=GN}
N 960 160 960 0 {lab=GN}
N 960 0 920 0 {lab=GN}
N 580 0 600 0 {lab=VSS}
N 880 0 860 0 {lab=VSS}
C {devices/lab_pin.sym} 600 0 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l15 lab=VSS}
N 580 30 580 60 {lab=S}
N 880 30 880 60 {lab=S}
N 580 60 680 60 {lab=S}
N 680 60 880 60 {lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 660 90 0 0 {name=MT L=4 W=256 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, 8 x IBIAS, 104 uA at tt
for 2 ns at slow, L=4 as the diode} 480 90 0 0 0.2 0.2 {}
N 680 90 800 90 {lab=VSS}
N 680 120 680 140 {lab=VSS}
C {devices/lab_pin.sym} 800 90 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 680 140 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MB L=4 W=32 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {IBIAS diode} 500 270 0 0 0.2 0.2 {}
N 620 200 620 210 {lab=IBIAS}
N 620 210 620 220 {lab=IBIAS}
N 580 250 560 250 {lab=IBIAS}
N 560 250 560 210 {lab=IBIAS}
N 560 210 620 210 {lab=IBIAS}
N 620 210 640 210 {lab=IBIAS}
N 640 210 640 90 {lab=IBIAS}
N 620 250 640 250 {lab=VSS}
N 620 280 620 300 {lab=VSS}
C {devices/lab_pin.sym} 640 250 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -120 0 0 {name=M3 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -120 0 1 {name=M4 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -120 0 1 {name=M5 L=0.35 W=3.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -120 0 0 {name=M6 L=0.35 W=3.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 580 -90 580 -75 {lab=A}
N 580 -75 580 -60 {lab=A}
N 580 -60 580 -30 {lab=A}
N 540 -120 520 -120 {lab=A}
N 520 -120 520 -60 {lab=A}
N 520 -60 580 -60 {lab=A}
N 680 -90 680 -60 {lab=A}
N 680 -60 580 -60 {lab=A}
N 880 -90 880 -80 {lab=B}
N 880 -80 880 -60 {lab=B}
N 880 -60 880 -30 {lab=B}
N 920 -120 940 -120 {lab=B}
N 940 -120 940 -60 {lab=B}
N 940 -60 880 -60 {lab=B}
N 800 -90 800 -60 {lab=B}
N 800 -60 880 -60 {lab=B}
N 720 -120 720 -80 {lab=B}
N 720 -80 880 -80 {lab=B}
N 760 -120 760 -100 {lab=A}
N 760 -100 600 -100 {lab=A}
N 600 -100 600 -75 {lab=A}
N 600 -75 580 -75 {lab=A}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l20 lab=A}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l21 lab=B}
N 580 -150 580 -180 {lab=VDD}
N 680 -150 680 -180 {lab=VDD}
N 800 -150 800 -180 {lab=VDD}
N 880 -150 880 -180 {lab=VDD}
N 580 -180 680 -180 {lab=VDD}
N 680 -180 800 -180 {lab=VDD}
N 800 -180 880 -180 {lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l22 lab=VDD}
N 580 -120 600 -120 {lab=VDD}
N 680 -120 660 -120 {lab=VDD}
N 800 -120 820 -120 {lab=VDD}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l66 lab=VDD}
N 880 -120 860 -120 {lab=VDD}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l25 lab=VDD}
T {output stage} 1020 -300 0 0 0.3 0.3 {}
T {copies of the load currents at 1.5 x
the diodes for speed, L=1 mirror for gain} 1100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -120 0 0 {name=M8 L=0.35 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 40 0 0 {name=M10 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -120 0 0 {name=M9 L=0.35 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=M11 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 -120 1040 -120 {lab=A}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l26 lab=A}
N 1160 -120 1180 -120 {lab=B}
C {devices/lab_pin.sym} 1160 -120 0 0 {name=l27 lab=B}
N 1080 -90 1080 -20 {lab=C}
N 1080 -20 1080 10 {lab=C}
N 1040 40 1020 40 {lab=C}
N 1020 40 1020 -20 {lab=C}
N 1020 -20 1080 -20 {lab=C}
N 1080 -20 1140 -20 {lab=C}
N 1140 -20 1140 40 {lab=C}
N 1140 40 1180 40 {lab=C}
N 1220 -90 1220 -40 {lab=O1}
N 1220 -40 1220 10 {lab=O1}
N 1220 -40 1300 -40 {lab=O1}
N 1080 -150 1080 -180 {lab=VDD}
N 1220 -150 1220 -180 {lab=VDD}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l29 lab=VDD}
N 1080 -120 1100 -120 {lab=VDD}
N 1220 -120 1240 -120 {lab=VDD}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1240 -120 0 1 {name=l31 lab=VDD}
N 1080 70 1080 100 {lab=VSS}
N 1220 70 1220 100 {lab=VSS}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l33 lab=VSS}
N 1080 40 1100 40 {lab=VSS}
N 1220 40 1240 40 {lab=VSS}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1240 40 0 1 {name=l35 lab=VSS}
T {inverters} 1320 -300 0 0 0.3 0.3 {}
T {OUT drives the sampler and one gate.
Two more inverters drive the steering
switches, so the current moves at the
same output level for either trip} 1320 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -80 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -80 0 0 {name=MJP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MJN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -80 0 0 {name=MKP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MKN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1320 -80 1300 -80 {lab=O1}
N 1300 -80 1300 -40 {lab=O1}
N 1300 -40 1300 0 {lab=O1}
N 1300 0 1320 0 {lab=O1}
N 1360 -50 1360 -40 {lab=OUT}
N 1360 -40 1360 -30 {lab=OUT}
N 1360 -40 1400 -40 {lab=OUT}
N 1400 -40 1440 -40 {lab=OUT}
N 1400 -40 1400 80 {lab=OUT}
N 1460 -80 1440 -80 {lab=OUT}
N 1440 -80 1440 -40 {lab=OUT}
N 1440 -40 1440 0 {lab=OUT}
N 1440 0 1460 0 {lab=OUT}
N 1500 -50 1500 -40 {lab=OUTB}
N 1500 -40 1500 -30 {lab=OUTB}
N 1500 -40 1540 -40 {lab=OUTB}
N 1540 -40 1580 -40 {lab=OUTB}
N 1540 -40 1540 80 {lab=OUTB}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l36 lab=OUTB}
N 1600 -80 1580 -80 {lab=OUTB}
N 1580 -80 1580 -40 {lab=OUTB}
N 1580 -40 1580 0 {lab=OUTB}
N 1580 0 1600 0 {lab=OUTB}
N 1640 -50 1640 -40 {lab=OUTD}
N 1640 -40 1640 -30 {lab=OUTD}
N 1640 -40 1700 -40 {lab=OUTD}
C {devices/lab_pin.sym} 1700 -40 0 1 {name=l37 lab=OUTD}
N 1360 -110 1360 -140 {lab=VDD}
N 1500 -110 1500 -140 {lab=VDD}
N 1640 -110 1640 -140 {lab=VDD}
C {devices/lab_pin.sym} 1360 -140 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1500 -140 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1640 -140 0 0 {name=l40 lab=VDD}
N 1360 -80 1380 -80 {lab=VDD}
N 1500 -80 1520 -80 {lab=VDD}
N 1640 -80 1660 -80 {lab=VDD}
C {devices/lab_pin.sym} 1380 -80 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1660 -80 0 1 {name=l43 lab=VDD}
N 1360 30 1360 60 {lab=VSS}
N 1500 30 1500 60 {lab=VSS}
N 1640 30 1640 60 {lab=VSS}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1500 60 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1640 60 0 0 {name=l46 lab=VSS}
N 1360 0 1380 0 {lab=VSS}
N 1500 0 1520 0 {lab=VSS}
N 1640 0 1660 0 {lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l61 lab=GP}
C {devices/lab_pin.sym} 460 40 0 0 {name=l62 lab=GN}
C {devices/lab_pin.sym} 680 60 0 1 {name=l63 lab=S}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l64 lab=C}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l65 lab=O1}
T {bypass} 560 470 0 0 0.3 0.3 {}
T {as the steering switches: each side's copy goes
straight into its input pin while its resistor is idle} 640 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 580 0 0 {name=MBP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 580 0 0 {name=MBN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 580 580 600 580 {lab=OUTD}
C {devices/lab_pin.sym} 580 580 0 0 {name=l80 lab=OUTD}
N 640 550 640 530 {lab=IHYSTP}
C {devices/lab_pin.sym} 640 530 0 1 {name=l81 lab=IHYSTP}
N 640 610 640 630 {lab=INP}
C {devices/lab_pin.sym} 640 630 0 1 {name=l82 lab=INP}
N 640 580 660 580 {lab=VDD}
C {devices/lab_pin.sym} 660 580 0 1 {name=l83 lab=VDD}
N 780 580 800 580 {lab=OUTB}
C {devices/lab_pin.sym} 780 580 0 0 {name=l84 lab=OUTB}
N 840 550 840 530 {lab=IHYSTN}
C {devices/lab_pin.sym} 840 530 0 1 {name=l85 lab=IHYSTN}
N 840 610 840 630 {lab=INN}
C {devices/lab_pin.sym} 840 630 0 1 {name=l86 lab=INN}
N 840 580 860 580 {lab=VDD}
C {devices/lab_pin.sym} 860 580 0 1 {name=l87 lab=VDD}
