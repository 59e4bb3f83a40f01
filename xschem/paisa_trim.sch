v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating-capacitor trim, both sides, switched on the B side} -200 -1200 0 0 0.6 0.6 {}
T {Every bit is a count of equal 4.23 um units (38.4 fF), so the layout can place
both sides as one common-centroid array. Per side, C runs from 19 to 50 units, plus
half a unit with HALF. The fixed count of 19 is chosen so that the RC crossings (res
and cap high at 85 C, both low at -40 C) calibrate inside codes 0 to 31.} 400 -1110 0 0 0.25 0.25 {}
T {P side} -200 -1000 0 0 0.4 0.4 {}
T {N side} -200 -440 0 0 0.4 0.4 {}
T {complements} -200 180 0 0 0.4 0.4 {}
T {fixed part
19 units} 20 -790 0 0 0.25 0.25 {}
T {half LSB, one 2.95 um cap
(19.2 fF), not a unit} 3100 -870 0 0 0.25 0.25 {}
T {LVT switches, because a standard-Vt gate is nearly off at 0.9 V.
Widths scale with the bit, which keeps Ron*C about equal.} 320 -600 0 0 0.25 0.25 {}
T {The switches sit on the B side, which the level above ties to the
OTA output, so their junction capacitance stays off the summing node.} 320 -540 0 0 0.25 0.25 {}
T {minimum size, drives switch gates only} 420 400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -900 0 1 {name=p1 lab=AP}
C {devices/iopin.sym} -200 -620 0 1 {name=p2 lab=BP}
C {devices/iopin.sym} -200 -340 0 1 {name=p3 lab=AN}
C {devices/iopin.sym} -200 -60 0 1 {name=p4 lab=BN}
C {devices/ipin.sym} 360 210 0 0 {name=p5 lab=T4}
C {devices/ipin.sym} 860 210 0 0 {name=p6 lab=T3}
C {devices/ipin.sym} 1360 210 0 0 {name=p7 lab=T2}
C {devices/ipin.sym} 1860 210 0 0 {name=p8 lab=T1}
C {devices/ipin.sym} 2360 210 0 0 {name=p9 lab=T0}
C {devices/ipin.sym} 2860 210 0 0 {name=p10 lab=HALF}
C {devices/iopin.sym} 200 60 0 1 {name=p11 lab=VDD}
C {devices/iopin.sym} 200 360 0 1 {name=p12 lab=VSS}
N -200 -900 0 -900 {}
N 0 -900 500 -900 {}
N 500 -900 1000 -900 {}
N 1000 -900 1500 -900 {}
N 1500 -900 2000 -900 {}
N 2000 -900 2500 -900 {}
N 2500 -900 3000 -900 {}
N -200 -620 0 -620 {}
N 0 -620 500 -620 {}
N 500 -620 1000 -620 {}
N 1000 -620 1500 -620 {}
N 1500 -620 2000 -620 {}
N 2000 -620 2500 -620 {}
N 2500 -620 3000 -620 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -840 0 0 {name=CFP model=cap_mim_m3_1 W=4.23 L=4.23 MF=19 spiceprefix=X}
N 0 -900 0 -870 {}
N 0 -810 0 -620 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -840 0 0 {name=CPT4 model=cap_mim_m3_1 W=4.23 L=4.23 MF=16 spiceprefix=X}
N 500 -900 500 -870 {}
N 500 -810 500 -780 {}
N 400 -780 500 -780 {}
N 500 -780 600 -780 {}
N 400 -780 400 -750 {}
N 600 -780 600 -750 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -720 0 0 {name=MSPT4N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -720 0 1 {name=MSPT4P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 400 -690 400 -660 {}
N 600 -690 600 -660 {}
N 400 -660 500 -660 {}
N 500 -660 600 -660 {}
N 500 -660 500 -620 {}
N 320 -720 360 -720 {}
C {devices/lab_pin.sym} 320 -720 0 0 {name=l1 lab=T4}
N 640 -720 680 -720 {}
C {devices/lab_pin.sym} 680 -720 0 1 {name=l2 lab=T4B}
N 400 -720 440 -720 {}
C {devices/lab_pin.sym} 440 -720 0 1 {name=l3 lab=VSS}
N 560 -720 600 -720 {}
C {devices/lab_pin.sym} 560 -720 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -840 0 0 {name=CPT3 model=cap_mim_m3_1 W=4.23 L=4.23 MF=8 spiceprefix=X}
N 1000 -900 1000 -870 {}
N 1000 -810 1000 -780 {}
N 900 -780 1000 -780 {}
N 1000 -780 1100 -780 {}
N 900 -780 900 -750 {}
N 1100 -780 1100 -750 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -720 0 0 {name=MSPT3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -720 0 1 {name=MSPT3P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 900 -690 900 -660 {}
N 1100 -690 1100 -660 {}
N 900 -660 1000 -660 {}
N 1000 -660 1100 -660 {}
N 1000 -660 1000 -620 {}
N 820 -720 860 -720 {}
C {devices/lab_pin.sym} 820 -720 0 0 {name=l5 lab=T3}
N 1140 -720 1180 -720 {}
C {devices/lab_pin.sym} 1180 -720 0 1 {name=l6 lab=T3B}
N 900 -720 940 -720 {}
C {devices/lab_pin.sym} 940 -720 0 1 {name=l7 lab=VSS}
N 1060 -720 1100 -720 {}
C {devices/lab_pin.sym} 1060 -720 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -840 0 0 {name=CPT2 model=cap_mim_m3_1 W=4.23 L=4.23 MF=4 spiceprefix=X}
N 1500 -900 1500 -870 {}
N 1500 -810 1500 -780 {}
N 1400 -780 1500 -780 {}
N 1500 -780 1600 -780 {}
N 1400 -780 1400 -750 {}
N 1600 -780 1600 -750 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -720 0 0 {name=MSPT2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -720 0 1 {name=MSPT2P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 -690 1400 -660 {}
N 1600 -690 1600 -660 {}
N 1400 -660 1500 -660 {}
N 1500 -660 1600 -660 {}
N 1500 -660 1500 -620 {}
N 1320 -720 1360 -720 {}
C {devices/lab_pin.sym} 1320 -720 0 0 {name=l9 lab=T2}
N 1640 -720 1680 -720 {}
C {devices/lab_pin.sym} 1680 -720 0 1 {name=l10 lab=T2B}
N 1400 -720 1440 -720 {}
C {devices/lab_pin.sym} 1440 -720 0 1 {name=l11 lab=VSS}
N 1560 -720 1600 -720 {}
C {devices/lab_pin.sym} 1560 -720 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -840 0 0 {name=CPT1 model=cap_mim_m3_1 W=4.23 L=4.23 MF=2 spiceprefix=X}
N 2000 -900 2000 -870 {}
N 2000 -810 2000 -780 {}
N 1900 -780 2000 -780 {}
N 2000 -780 2100 -780 {}
N 1900 -780 1900 -750 {}
N 2100 -780 2100 -750 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -720 0 0 {name=MSPT1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -720 0 1 {name=MSPT1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1900 -690 1900 -660 {}
N 2100 -690 2100 -660 {}
N 1900 -660 2000 -660 {}
N 2000 -660 2100 -660 {}
N 2000 -660 2000 -620 {}
N 1820 -720 1860 -720 {}
C {devices/lab_pin.sym} 1820 -720 0 0 {name=l13 lab=T1}
N 2140 -720 2180 -720 {}
C {devices/lab_pin.sym} 2180 -720 0 1 {name=l14 lab=T1B}
N 1900 -720 1940 -720 {}
C {devices/lab_pin.sym} 1940 -720 0 1 {name=l15 lab=VSS}
N 2060 -720 2100 -720 {}
C {devices/lab_pin.sym} 2060 -720 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -840 0 0 {name=CPT0 model=cap_mim_m3_1 W=4.23 L=4.23 MF=1 spiceprefix=X}
N 2500 -900 2500 -870 {}
N 2500 -810 2500 -780 {}
N 2400 -780 2500 -780 {}
N 2500 -780 2600 -780 {}
N 2400 -780 2400 -750 {}
N 2600 -780 2600 -750 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 -720 0 0 {name=MSPT0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -720 0 1 {name=MSPT0P L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2400 -690 2400 -660 {}
N 2600 -690 2600 -660 {}
N 2400 -660 2500 -660 {}
N 2500 -660 2600 -660 {}
N 2500 -660 2500 -620 {}
N 2320 -720 2360 -720 {}
C {devices/lab_pin.sym} 2320 -720 0 0 {name=l17 lab=T0}
N 2640 -720 2680 -720 {}
C {devices/lab_pin.sym} 2680 -720 0 1 {name=l18 lab=T0B}
N 2400 -720 2440 -720 {}
C {devices/lab_pin.sym} 2440 -720 0 1 {name=l19 lab=VSS}
N 2560 -720 2600 -720 {}
C {devices/lab_pin.sym} 2560 -720 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -840 0 0 {name=CPHALF model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
N 3000 -900 3000 -870 {}
N 3000 -810 3000 -780 {}
N 2900 -780 3000 -780 {}
N 3000 -780 3100 -780 {}
N 2900 -780 2900 -750 {}
N 3100 -780 3100 -750 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -720 0 0 {name=MSPHALFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -720 0 1 {name=MSPHALFP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2900 -690 2900 -660 {}
N 3100 -690 3100 -660 {}
N 2900 -660 3000 -660 {}
N 3000 -660 3100 -660 {}
N 3000 -660 3000 -620 {}
N 2820 -720 2860 -720 {}
C {devices/lab_pin.sym} 2820 -720 0 0 {name=l21 lab=HALF}
N 3140 -720 3180 -720 {}
C {devices/lab_pin.sym} 3180 -720 0 1 {name=l22 lab=HALFB}
N 2900 -720 2940 -720 {}
C {devices/lab_pin.sym} 2940 -720 0 1 {name=l23 lab=VSS}
N 3060 -720 3100 -720 {}
C {devices/lab_pin.sym} 3060 -720 0 0 {name=l24 lab=VDD}
N -200 -340 0 -340 {}
N 0 -340 500 -340 {}
N 500 -340 1000 -340 {}
N 1000 -340 1500 -340 {}
N 1500 -340 2000 -340 {}
N 2000 -340 2500 -340 {}
N 2500 -340 3000 -340 {}
N -200 -60 0 -60 {}
N 0 -60 500 -60 {}
N 500 -60 1000 -60 {}
N 1000 -60 1500 -60 {}
N 1500 -60 2000 -60 {}
N 2000 -60 2500 -60 {}
N 2500 -60 3000 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 0 0 {name=CFN model=cap_mim_m3_1 W=4.23 L=4.23 MF=19 spiceprefix=X}
N 0 -340 0 -310 {}
N 0 -250 0 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -280 0 0 {name=CNT4 model=cap_mim_m3_1 W=4.23 L=4.23 MF=16 spiceprefix=X}
N 500 -340 500 -310 {}
N 500 -250 500 -220 {}
N 400 -220 500 -220 {}
N 500 -220 600 -220 {}
N 400 -220 400 -190 {}
N 600 -220 600 -190 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -160 0 0 {name=MSNT4N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -160 0 1 {name=MSNT4P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 400 -130 400 -100 {}
N 600 -130 600 -100 {}
N 400 -100 500 -100 {}
N 500 -100 600 -100 {}
N 500 -100 500 -60 {}
N 320 -160 360 -160 {}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l25 lab=T4}
N 640 -160 680 -160 {}
C {devices/lab_pin.sym} 680 -160 0 1 {name=l26 lab=T4B}
N 400 -160 440 -160 {}
C {devices/lab_pin.sym} 440 -160 0 1 {name=l27 lab=VSS}
N 560 -160 600 -160 {}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -280 0 0 {name=CNT3 model=cap_mim_m3_1 W=4.23 L=4.23 MF=8 spiceprefix=X}
N 1000 -340 1000 -310 {}
N 1000 -250 1000 -220 {}
N 900 -220 1000 -220 {}
N 1000 -220 1100 -220 {}
N 900 -220 900 -190 {}
N 1100 -220 1100 -190 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -160 0 0 {name=MSNT3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -160 0 1 {name=MSNT3P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 900 -130 900 -100 {}
N 1100 -130 1100 -100 {}
N 900 -100 1000 -100 {}
N 1000 -100 1100 -100 {}
N 1000 -100 1000 -60 {}
N 820 -160 860 -160 {}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l29 lab=T3}
N 1140 -160 1180 -160 {}
C {devices/lab_pin.sym} 1180 -160 0 1 {name=l30 lab=T3B}
N 900 -160 940 -160 {}
C {devices/lab_pin.sym} 940 -160 0 1 {name=l31 lab=VSS}
N 1060 -160 1100 -160 {}
C {devices/lab_pin.sym} 1060 -160 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -280 0 0 {name=CNT2 model=cap_mim_m3_1 W=4.23 L=4.23 MF=4 spiceprefix=X}
N 1500 -340 1500 -310 {}
N 1500 -250 1500 -220 {}
N 1400 -220 1500 -220 {}
N 1500 -220 1600 -220 {}
N 1400 -220 1400 -190 {}
N 1600 -220 1600 -190 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -160 0 0 {name=MSNT2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -160 0 1 {name=MSNT2P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 -130 1400 -100 {}
N 1600 -130 1600 -100 {}
N 1400 -100 1500 -100 {}
N 1500 -100 1600 -100 {}
N 1500 -100 1500 -60 {}
N 1320 -160 1360 -160 {}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l33 lab=T2}
N 1640 -160 1680 -160 {}
C {devices/lab_pin.sym} 1680 -160 0 1 {name=l34 lab=T2B}
N 1400 -160 1440 -160 {}
C {devices/lab_pin.sym} 1440 -160 0 1 {name=l35 lab=VSS}
N 1560 -160 1600 -160 {}
C {devices/lab_pin.sym} 1560 -160 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -280 0 0 {name=CNT1 model=cap_mim_m3_1 W=4.23 L=4.23 MF=2 spiceprefix=X}
N 2000 -340 2000 -310 {}
N 2000 -250 2000 -220 {}
N 1900 -220 2000 -220 {}
N 2000 -220 2100 -220 {}
N 1900 -220 1900 -190 {}
N 2100 -220 2100 -190 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -160 0 0 {name=MSNT1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -160 0 1 {name=MSNT1P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1900 -130 1900 -100 {}
N 2100 -130 2100 -100 {}
N 1900 -100 2000 -100 {}
N 2000 -100 2100 -100 {}
N 2000 -100 2000 -60 {}
N 1820 -160 1860 -160 {}
C {devices/lab_pin.sym} 1820 -160 0 0 {name=l37 lab=T1}
N 2140 -160 2180 -160 {}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l38 lab=T1B}
N 1900 -160 1940 -160 {}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l39 lab=VSS}
N 2060 -160 2100 -160 {}
C {devices/lab_pin.sym} 2060 -160 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -280 0 0 {name=CNT0 model=cap_mim_m3_1 W=4.23 L=4.23 MF=1 spiceprefix=X}
N 2500 -340 2500 -310 {}
N 2500 -250 2500 -220 {}
N 2400 -220 2500 -220 {}
N 2500 -220 2600 -220 {}
N 2400 -220 2400 -190 {}
N 2600 -220 2600 -190 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 -160 0 0 {name=MSNT0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -160 0 1 {name=MSNT0P L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2400 -130 2400 -100 {}
N 2600 -130 2600 -100 {}
N 2400 -100 2500 -100 {}
N 2500 -100 2600 -100 {}
N 2500 -100 2500 -60 {}
N 2320 -160 2360 -160 {}
C {devices/lab_pin.sym} 2320 -160 0 0 {name=l41 lab=T0}
N 2640 -160 2680 -160 {}
C {devices/lab_pin.sym} 2680 -160 0 1 {name=l42 lab=T0B}
N 2400 -160 2440 -160 {}
C {devices/lab_pin.sym} 2440 -160 0 1 {name=l43 lab=VSS}
N 2560 -160 2600 -160 {}
C {devices/lab_pin.sym} 2560 -160 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -280 0 0 {name=CNHALF model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
N 3000 -340 3000 -310 {}
N 3000 -250 3000 -220 {}
N 2900 -220 3000 -220 {}
N 3000 -220 3100 -220 {}
N 2900 -220 2900 -190 {}
N 3100 -220 3100 -190 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -160 0 0 {name=MSNHALFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -160 0 1 {name=MSNHALFP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2900 -130 2900 -100 {}
N 3100 -130 3100 -100 {}
N 2900 -100 3000 -100 {}
N 3000 -100 3100 -100 {}
N 3000 -100 3000 -60 {}
N 2820 -160 2860 -160 {}
C {devices/lab_pin.sym} 2820 -160 0 0 {name=l45 lab=HALF}
N 3140 -160 3180 -160 {}
C {devices/lab_pin.sym} 3180 -160 0 1 {name=l46 lab=HALFB}
N 2900 -160 2940 -160 {}
C {devices/lab_pin.sym} 2940 -160 0 1 {name=l47 lab=VSS}
N 3060 -160 3100 -160 {}
C {devices/lab_pin.sym} 3060 -160 0 0 {name=l48 lab=VDD}
N 200 60 500 60 {}
N 500 60 1000 60 {}
N 1000 60 1500 60 {}
N 1500 60 2000 60 {}
N 2000 60 2500 60 {}
N 2500 60 3000 60 {}
N 200 360 500 360 {}
N 500 360 1000 360 {}
N 1000 360 1500 360 {}
N 1500 360 2000 360 {}
N 2000 360 2500 360 {}
N 2500 360 3000 360 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 140 0 0 {name=MIT4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 280 0 0 {name=MIT4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 110 500 60 {}
N 500 310 500 360 {}
N 500 170 500 210 {}
N 500 210 500 250 {}
N 500 210 560 210 {}
C {devices/lab_pin.sym} 560 210 0 1 {name=l49 lab=T4B}
N 460 140 440 140 {}
N 440 140 440 210 {}
N 440 210 440 280 {}
N 440 280 460 280 {}
N 360 210 440 210 {}
N 500 140 540 140 {}
C {devices/lab_pin.sym} 540 140 0 1 {name=l50 lab=VDD}
N 500 280 540 280 {}
C {devices/lab_pin.sym} 540 280 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 140 0 0 {name=MIT3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 280 0 0 {name=MIT3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1000 110 1000 60 {}
N 1000 310 1000 360 {}
N 1000 170 1000 210 {}
N 1000 210 1000 250 {}
N 1000 210 1060 210 {}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l52 lab=T3B}
N 960 140 940 140 {}
N 940 140 940 210 {}
N 940 210 940 280 {}
N 940 280 960 280 {}
N 860 210 940 210 {}
N 1000 140 1040 140 {}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l53 lab=VDD}
N 1000 280 1040 280 {}
C {devices/lab_pin.sym} 1040 280 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 140 0 0 {name=MIT2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 280 0 0 {name=MIT2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 110 1500 60 {}
N 1500 310 1500 360 {}
N 1500 170 1500 210 {}
N 1500 210 1500 250 {}
N 1500 210 1560 210 {}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l55 lab=T2B}
N 1460 140 1440 140 {}
N 1440 140 1440 210 {}
N 1440 210 1440 280 {}
N 1440 280 1460 280 {}
N 1360 210 1440 210 {}
N 1500 140 1540 140 {}
C {devices/lab_pin.sym} 1540 140 0 1 {name=l56 lab=VDD}
N 1500 280 1540 280 {}
C {devices/lab_pin.sym} 1540 280 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1980 140 0 0 {name=MIT1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 280 0 0 {name=MIT1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2000 110 2000 60 {}
N 2000 310 2000 360 {}
N 2000 170 2000 210 {}
N 2000 210 2000 250 {}
N 2000 210 2060 210 {}
C {devices/lab_pin.sym} 2060 210 0 1 {name=l58 lab=T1B}
N 1960 140 1940 140 {}
N 1940 140 1940 210 {}
N 1940 210 1940 280 {}
N 1940 280 1960 280 {}
N 1860 210 1940 210 {}
N 2000 140 2040 140 {}
C {devices/lab_pin.sym} 2040 140 0 1 {name=l59 lab=VDD}
N 2000 280 2040 280 {}
C {devices/lab_pin.sym} 2040 280 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2480 140 0 0 {name=MIT0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 280 0 0 {name=MIT0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2500 110 2500 60 {}
N 2500 310 2500 360 {}
N 2500 170 2500 210 {}
N 2500 210 2500 250 {}
N 2500 210 2560 210 {}
C {devices/lab_pin.sym} 2560 210 0 1 {name=l61 lab=T0B}
N 2460 140 2440 140 {}
N 2440 140 2440 210 {}
N 2440 210 2440 280 {}
N 2440 280 2460 280 {}
N 2360 210 2440 210 {}
N 2500 140 2540 140 {}
C {devices/lab_pin.sym} 2540 140 0 1 {name=l62 lab=VDD}
N 2500 280 2540 280 {}
C {devices/lab_pin.sym} 2540 280 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 140 0 0 {name=MIHALFP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 280 0 0 {name=MIHALFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3000 110 3000 60 {}
N 3000 310 3000 360 {}
N 3000 170 3000 210 {}
N 3000 210 3000 250 {}
N 3000 210 3060 210 {}
C {devices/lab_pin.sym} 3060 210 0 1 {name=l64 lab=HALFB}
N 2960 140 2940 140 {}
N 2940 140 2940 210 {}
N 2940 210 2940 280 {}
N 2940 280 2960 280 {}
N 2860 210 2940 210 {}
N 3000 140 3040 140 {}
C {devices/lab_pin.sym} 3040 140 0 1 {name=l65 lab=VDD}
N 3000 280 3040 280 {}
C {devices/lab_pin.sym} 3040 280 0 1 {name=l66 lab=VSS}
