v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First-integrator core with OTA1, R1, R1d and the trim array} 60 -920 0 0 0.6 0.6 {}
T {The summing-node input gates, the reset gates and Rcal stay at the level above.} 60 -850 0 0 0.3 0.3 {}
T {R1, 100 kOhm per side in four 25 kOhm units (res_high_po_1p41, L = 107.2 um),
so that the layout can interleave both sides. The input gates at the level
above join RXP to SN and RXN to SP.} 60 -780 0 0 0.25 0.25 {}
T {R1d, 100 kOhm per side in the same units.
Each DAC output feeds the opposite summing node.} 60 300 0 0 0.25 0.25 {}
T {C1 of both sides
SP to OUTN, SN to OUTP} 1160 300 0 0 0.25 0.25 {}
T {OP and ON are the OTA's own outputs, OUTP and OUTN
carry C1 and the CM sense. The integrator level joins
them, and the stability testbench places its probes
between them.} 1200 -440 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -580 0 0 {name=p1 lab=XP}
C {devices/ipin.sym} 60 -420 0 0 {name=p2 lab=XN}
C {devices/iopin.sym} 660 -580 0 0 {name=p3 lab=RXP}
C {devices/iopin.sym} 660 -420 0 0 {name=p4 lab=RXN}
C {devices/ipin.sym} 60 220 0 0 {name=p5 lab=DP}
C {devices/ipin.sym} 60 -100 0 0 {name=p6 lab=DN}
C {devices/iopin.sym} 500 -240 0 1 {name=p7 lab=SP}
C {devices/iopin.sym} 560 360 0 1 {name=p8 lab=SN}
C {devices/opin.sym} 1400 -280 0 0 {name=p9 lab=OP}
C {devices/opin.sym} 1400 -240 0 0 {name=p10 lab=ON}
C {devices/iopin.sym} 1400 -160 0 0 {name=p11 lab=OUTP}
C {devices/iopin.sym} 1400 0 0 0 {name=p12 lab=OUTN}
C {devices/ipin.sym} 820 -160 0 0 {name=p13 lab=VCM}
C {devices/ipin.sym} 820 -120 0 0 {name=p14 lab=IBIAS}
C {devices/ipin.sym} 900 400 3 0 {name=p15 lab=T4}
C {devices/ipin.sym} 940 400 3 0 {name=p16 lab=T3}
C {devices/ipin.sym} 980 400 3 0 {name=p17 lab=T2}
C {devices/ipin.sym} 1020 400 3 0 {name=p18 lab=T1}
C {devices/ipin.sym} 1060 400 3 0 {name=p19 lab=T0}
C {devices/ipin.sym} 1100 400 3 0 {name=p20 lab=HALF}
C {devices/iopin.sym} 1000 -380 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 1000 -20 0 0 {name=p22 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 180 -580 3 0 {name=R1P1 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -580 3 0 {name=R1P2 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -580 3 0 {name=R1P3 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 -580 3 0 {name=R1P4 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
N 60 -580 150 -580 {}
N 210 -580 270 -580 {}
N 330 -580 390 -580 {}
N 450 -580 510 -580 {}
N 570 -580 660 -580 {}
N 180 -560 180 -540 {}
N 300 -560 300 -540 {}
N 420 -560 420 -540 {}
N 540 -560 540 -540 {}
N 140 -540 180 -540 {}
N 180 -540 300 -540 {}
N 300 -540 420 -540 {}
N 420 -540 540 -540 {}
C {devices/lab_pin.sym} 140 -540 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 180 -420 3 0 {name=R1N1 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -420 3 0 {name=R1N2 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -420 3 0 {name=R1N3 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 -420 3 0 {name=R1N4 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
N 60 -420 150 -420 {}
N 210 -420 270 -420 {}
N 330 -420 390 -420 {}
N 450 -420 510 -420 {}
N 570 -420 660 -420 {}
N 180 -400 180 -380 {}
N 300 -400 300 -380 {}
N 420 -400 420 -380 {}
N 540 -400 540 -380 {}
N 140 -380 180 -380 {}
N 180 -380 300 -380 {}
N 300 -380 420 -380 {}
N 420 -380 540 -380 {}
C {devices/lab_pin.sym} 140 -380 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 180 -100 3 0 {name=RDN1 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -100 3 0 {name=RDN2 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -100 3 0 {name=RDN3 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 -100 3 0 {name=RDN4 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
N 60 -100 150 -100 {}
N 210 -100 270 -100 {}
N 330 -100 390 -100 {}
N 450 -100 510 -100 {}
N 570 -100 600 -100 {}
N 180 -80 180 -60 {}
N 300 -80 300 -60 {}
N 420 -80 420 -60 {}
N 540 -80 540 -60 {}
N 140 -60 180 -60 {}
N 180 -60 300 -60 {}
N 300 -60 420 -60 {}
N 420 -60 540 -60 {}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 180 220 3 0 {name=RDP1 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 220 3 0 {name=RDP2 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 220 3 0 {name=RDP3 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 220 3 0 {name=RDP4 L=107.2 model=res_high_po_1p41 spiceprefix=X mult=1}
N 60 220 150 220 {}
N 210 220 270 220 {}
N 330 220 390 220 {}
N 450 220 510 220 {}
N 570 220 660 220 {}
N 180 240 180 260 {}
N 300 240 300 260 {}
N 420 240 420 260 {}
N 540 240 540 260 {}
N 140 260 180 260 {}
N 180 260 300 260 {}
N 300 260 420 260 {}
N 420 260 540 260 {}
C {devices/lab_pin.sym} 140 260 0 0 {name=l4 lab=VSS}
C {paisa_ota.sym} 1000 -200 0 0 {name=Xota}
N 880 -280 600 -280 {}
N 600 -280 600 -240 {}
N 600 -240 500 -240 {}
N 600 -240 600 -100 {}
N 600 -100 600 140 {}
N 600 140 860 140 {}
N 880 -240 660 -240 {}
N 660 -240 660 220 {}
N 660 220 660 260 {}
N 660 260 860 260 {}
N 660 260 660 360 {}
N 660 360 560 360 {}
N 820 -160 880 -160 {}
N 820 -120 880 -120 {}
N 1000 -340 1000 -380 {}
N 1000 -60 1000 -20 {}
N 1120 -280 1400 -280 {}
N 1120 -240 1400 -240 {}
N 1120 -160 1260 -160 {}
N 1260 -160 1400 -160 {}
N 1260 -160 1260 260 {}
N 1260 260 1140 260 {}
N 1120 -120 1220 -120 {}
N 1220 -120 1220 0 {}
N 1220 0 1400 0 {}
N 1220 0 1220 140 {}
N 1220 140 1140 140 {}
C {paisa_trim.sym} 1000 200 0 0 {name=Xtrim}
N 960 80 960 40 {}
C {devices/lab_pin.sym} 960 40 0 0 {name=l5 lab=VDD}
N 1040 80 1040 40 {}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l6 lab=VSS}
N 900 320 900 400 {}
N 940 320 940 400 {}
N 980 320 980 400 {}
N 1020 320 1020 400 {}
N 1060 320 1060 400 {}
N 1100 320 1100 400 {}
