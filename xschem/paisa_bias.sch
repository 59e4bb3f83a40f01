v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paisa_bias: beta multiplier with start-up, bias mirrors, and the V/I that makes two copies of IHYST = (VREFP - VREFN)/RH} -100 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} 1320 50 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} 780 290 0 1 {name=p2 lab=VREFN}
C {devices/iopin.sym} 700 -140 0 0 {name=p3 lab=IOTA1}
C {devices/iopin.sym} 820 -140 0 0 {name=p4 lab=IOTA2}
C {devices/iopin.sym} 940 -140 0 0 {name=p5 lab=ICOMP}
C {devices/iopin.sym} 1680 140 0 0 {name=p6 lab=IHYSTP}
C {devices/iopin.sym} 2280 140 0 0 {name=p9 lab=IHYSTN}
C {devices/iopin.sym} -100 -340 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -100 -300 0 0 {name=p8 lab=VSS}
T {beta multiplier} 40 -330 0 0 0.3 0.3 {}
T {reference mirror, 13 uA at tt, L=2. MP1 and MP2 in two
2 um fingers each, for their common centroid} 140 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 1 {name=MP1 L=2 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -200 0 0 {name=MP2 L=2 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=MN2 L=1 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN1 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {K = 4, moderate inversion} 130 30 0 0 0.2 0.2 {}
N 120 -200 180 -200 {lab=VP}
N 180 -200 240 -200 {lab=VP}
N 80 -170 80 -140 {lab=VP}
N 80 -140 80 -30 {lab=VP}
N 80 -140 180 -140 {lab=VP}
N 180 -140 180 -200 {lab=VP}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l1 lab=VP}
N 280 -170 280 -60 {lab=VN}
N 280 -60 280 -30 {lab=VN}
N 240 0 220 0 {lab=VN}
N 220 0 220 -60 {lab=VN}
N 220 -60 280 -60 {lab=VN}
N 120 0 220 0 {lab=VN}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l2 lab=VN}
N 80 -230 80 -260 {lab=VDD}
N 280 -230 280 -260 {lab=VDD}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l4 lab=VDD}
N 80 -200 60 -200 {lab=VDD}
N 280 -200 300 -200 {lab=VDD}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l6 lab=VDD}
N 80 0 60 0 {lab=VSS}
N 280 0 300 0 {lab=VSS}
C {devices/lab_pin.sym} 60 0 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 300 0 0 1 {name=l8 lab=VSS}
N 280 30 280 60 {lab=VSS}
C {devices/lab_pin.sym} 280 60 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 90 0 0 {name=RB1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 190 0 0 {name=RB2 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
T {two 3 kOhm units
set the reference} 100 150 0 0 0.2 0.2 {}
N 80 30 80 60 {lab=NR}
C {devices/lab_pin.sym} 80 60 0 1 {name=l10 lab=NR}
N 80 120 80 160 {}
N 80 220 80 250 {lab=VSS}
C {devices/lab_pin.sym} 80 250 0 0 {name=l11 lab=VSS}
N 60 90 40 90 {lab=VSS}
N 60 190 40 190 {lab=VSS}
C {devices/lab_pin.sym} 40 90 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 40 190 0 0 {name=l13 lab=VSS}
T {start-up} 380 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 80 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 180 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 130 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak pull-up, L=20
keeps it under 1 uA} 620 30 0 0 0.2 0.2 {}
T {LVT, releases the
kick once VN is up} 240 150 0 0 0.2 0.2 {}
T {kick, L=4 so it cannot
hold VP and VN together} 520 220 0 0 0.2 0.2 {}
N 440 50 440 30 {lab=VDD}
C {devices/lab_pin.sym} 440 30 0 0 {name=l14 lab=VDD}
N 400 80 380 80 {lab=VSS}
C {devices/lab_pin.sym} 380 80 0 0 {name=l15 lab=VSS}
N 440 80 460 80 {lab=VDD}
C {devices/lab_pin.sym} 460 80 0 1 {name=l16 lab=VDD}
N 440 110 440 130 {lab=SU}
N 440 130 440 150 {lab=SU}
N 440 130 520 130 {lab=SU}
C {devices/lab_pin.sym} 440 130 0 0 {name=l17 lab=SU}
N 400 180 380 180 {lab=VN}
C {devices/lab_pin.sym} 380 180 0 0 {name=l18 lab=VN}
N 440 210 440 230 {lab=VSS}
C {devices/lab_pin.sym} 440 230 0 0 {name=l19 lab=VSS}
N 440 180 460 180 {lab=VSS}
C {devices/lab_pin.sym} 460 180 0 1 {name=l20 lab=VSS}
N 560 100 560 80 {lab=VP}
C {devices/lab_pin.sym} 560 80 0 1 {name=l21 lab=VP}
N 560 160 560 180 {lab=VN}
C {devices/lab_pin.sym} 560 180 0 1 {name=l22 lab=VN}
N 560 130 580 130 {lab=VSS}
C {devices/lab_pin.sym} 580 130 0 1 {name=l23 lab=VSS}
T {bias outputs} 640 -330 0 0 0.3 0.3 {}
T {1.5 x reference, 20 uA at tt} 640 -290 0 0 0.2 0.2 {}
T {1 x reference. 2 um fingers, as in MP1, so that
every output copies it exactly} 900 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -200 0 0 {name=MO1 L=2 W=6 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MO2 L=2 W=6 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -200 0 0 {name=MO3 L=2 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 640 -200 660 -200 {lab=VP}
N 760 -200 780 -200 {lab=VP}
N 880 -200 900 -200 {lab=VP}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l24 lab=VP}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l25 lab=VP}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 lab=VP}
N 700 -170 700 -140 {lab=IOTA1}
N 820 -170 820 -140 {lab=IOTA2}
N 940 -170 940 -140 {lab=ICOMP}
N 700 -230 700 -260 {lab=VDD}
N 820 -230 820 -260 {lab=VDD}
N 940 -230 940 -260 {lab=VDD}
C {devices/lab_pin.sym} 700 -260 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 940 -260 0 0 {name=l29 lab=VDD}
N 700 -200 720 -200 {lab=VDD}
N 820 -200 840 -200 {lab=VDD}
N 940 -200 960 -200 {lab=VDD}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l32 lab=VDD}
T {V/I amplifier} 1060 -330 0 0 0.3 0.3 {}
T {pair 16/4 and loads 4/4, sized for about 1 mV
of offset (0.17% of Vs), about 3 uA a side} 1060 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=MA1 L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 50 0 1 {name=MA2 L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 140 0 0 {name=MA5 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, about 10 uA, for the slew at power-up} 1200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -80 0 0 {name=MA3 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -80 0 1 {name=MA4 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1060 50 1080 50 {lab=X}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l33 lab=X}
N 1280 50 1320 50 {lab=VREFP}
N 1120 50 1140 50 {lab=VSS}
N 1240 50 1220 50 {lab=VSS}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l35 lab=VSS}
N 1120 80 1120 110 {lab=TA}
N 1240 80 1240 110 {lab=TA}
N 1120 110 1180 110 {lab=TA}
N 1180 110 1240 110 {lab=TA}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l36 lab=TA}
N 1140 140 1120 140 {lab=VN}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l37 lab=VN}
N 1180 170 1180 190 {lab=VSS}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l38 lab=VSS}
N 1180 140 1200 140 {lab=VSS}
C {devices/lab_pin.sym} 1200 140 0 1 {name=l39 lab=VSS}
N 1120 -50 1120 -20 {lab=YA}
N 1120 -20 1120 20 {lab=YA}
N 1080 -80 1060 -80 {lab=YA}
N 1060 -80 1060 -20 {lab=YA}
N 1060 -20 1120 -20 {lab=YA}
N 1280 -80 1300 -80 {lab=YA}
N 1300 -80 1300 -140 {lab=YA}
N 1300 -140 1060 -140 {lab=YA}
N 1060 -140 1060 -80 {lab=YA}
C {devices/lab_pin.sym} 1060 -20 0 0 {name=l40 lab=YA}
N 1240 -50 1240 -20 {lab=G}
N 1240 -20 1240 20 {lab=G}
N 1120 -110 1120 -120 {lab=VDD}
N 1240 -110 1240 -120 {lab=VDD}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1240 -120 0 0 {name=l42 lab=VDD}
N 1120 -80 1140 -80 {lab=VDD}
N 1240 -80 1220 -80 {lab=VDD}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l44 lab=VDD}
T {pass device and copy} 1380 -330 0 0 0.3 0.3 {}
T {24/6 LVT: Vdsat 0.44 V at 19.7 uA at the hot corners. A quarter of
the gate area that matching alone would pick, so that G slews to its
level within about 1.1 us of VDD at slow} 1380 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -80 0 0 {name=CC W=20 L=20 MF=4 model=cap_mim_m3_1 spiceprefix=X}
T {3.2 pF, with the gates of MV and both copies
the loop's dominant pole. Tied to VDD, so that
G follows the supply and IHYST rejects it.
Four 20 um squares in parallel, because the
kit's MIM generator draws at most 30 um a side} 1300 -200 0 0 0.2 0.2 {}
N 1400 -110 1400 -130 {lab=VDD}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l45 lab=VDD}
N 1400 -50 1400 -20 {lab=G}
N 1240 -20 1400 -20 {lab=G}
N 1400 -20 1460 -20 {lab=G}
N 1460 -20 1480 -20 {lab=G}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l46 lab=G}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -20 0 0 {name=MV L=6 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -20 0 0 {name=MVO L=6 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1460 -20 1460 -90 {lab=G}
N 1460 -90 1620 -90 {lab=G}
N 1620 -90 1620 -20 {lab=G}
N 1620 -20 1640 -20 {lab=G}
N 1520 -50 1520 -70 {lab=VDD}
N 1680 -50 1680 -70 {lab=VDD}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l48 lab=VDD}
N 1520 -20 1540 -20 {lab=VDD}
N 1680 -20 1700 -20 {lab=VDD}
C {devices/lab_pin.sym} 1540 -20 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l50 lab=VDD}
N 1520 10 1520 60 {lab=X}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l51 lab=X}
N 1680 10 1680 25 {lab=HC}
N 1680 25 1680 40 {lab=HC}
N 1680 25 1700 25 {lab=HC}
C {devices/lab_pin.sym} 1700 25 0 1 {name=l52 lab=HC}
T {cascode} 1880 -20 0 0 0.3 0.3 {}
T {MR copies VREFP less one Vgs onto the
cascode gates. MR runs at 3/4 of the current
density of MVC, so HC sits 13 to 56 mV above X.
The copies lose up to 0.36% to their lower Vds,
and the cascodes keep about 50 mV of room at the
trips at the hot corners. MVC is wide and short
for a low Vdsat} 1880 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 70 0 1 {name=MVC L=0.5 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 70 0 0 {name=MR L=0.5 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=MRS L=1 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1680 100 1680 140 {lab=IHYSTP}
N 1680 70 1660 70 {lab=VDD}
C {devices/lab_pin.sym} 1660 70 0 0 {name=l53 lab=VDD}
N 1720 70 1760 70 {lab=VC}
N 1760 70 1780 70 {lab=VC}
N 1760 70 1760 120 {lab=VC}
N 1760 120 1820 120 {lab=VC}
N 1820 100 1820 120 {lab=VC}
N 1820 120 1820 150 {lab=VC}
C {devices/lab_pin.sym} 1760 120 0 0 {name=l54 lab=VC}
N 1820 40 1820 20 {lab=VREFP}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l55 lab=VREFP}
N 1820 70 1840 70 {lab=VDD}
C {devices/lab_pin.sym} 1840 70 0 1 {name=l56 lab=VDD}
N 1780 180 1760 180 {lab=VN}
C {devices/lab_pin.sym} 1760 180 0 0 {name=l57 lab=VN}
N 1820 210 1820 230 {lab=VSS}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l58 lab=VSS}
N 1820 180 1840 180 {lab=VSS}
C {devices/lab_pin.sym} 1840 180 0 1 {name=l59 lab=VSS}
T {RH} 1640 280 0 0 0.3 0.3 {}
T {two strings of 8 units, 34 kOhm: RH = 4 x Rin of the
comparator, from the same unit, so Delta = Vs/2 at every
corner. 16 units keep its mismatch near 0.07%} 1640 320 0 0 0.2 0.2 {}
N 1520 60 1520 290 {lab=X}
N 1520 60 1580 60 {lab=X}
N 1580 60 1580 430 {lab=X}
N 1580 430 1520 430 {lab=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 320 0 0 {name=RH1 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 320 0 0 {name=RH2 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 320 0 0 {name=RH3 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 320 0 0 {name=RH4 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 320 0 0 {name=RH5 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 320 0 0 {name=RH6 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 320 0 0 {name=RH7 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 320 0 0 {name=RH8 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1520 350 1420 350 {}
N 1420 290 1320 290 {}
N 1320 350 1220 350 {}
N 1220 290 1120 290 {}
N 1120 350 1020 350 {}
N 1020 290 920 290 {}
N 920 350 820 350 {}
N 820 290 780 290 {lab=VREFN}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 900 320 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 800 320 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 460 0 0 {name=RH9 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 460 0 0 {name=RH10 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 460 0 0 {name=RH11 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 460 0 0 {name=RH12 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 460 0 0 {name=RH13 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 460 0 0 {name=RH14 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 460 0 0 {name=RH15 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 460 0 0 {name=RH16 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1520 490 1420 490 {}
N 1420 430 1320 430 {}
N 1320 490 1220 490 {}
N 1220 430 1120 430 {}
N 1120 490 1020 490 {}
N 1020 430 920 430 {}
N 920 490 820 490 {}
N 820 430 780 430 {lab=VREFN}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 900 460 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 800 460 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 780 430 0 0 {name=l76 lab=VREFN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -20 0 0 {name=MVO2 L=6 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 70 0 1 {name=MVC2 L=0.5 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2220 -20 2240 -20 {lab=G}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l101 lab=G}
N 2280 -50 2280 -70 {lab=VDD}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l102 lab=VDD}
N 2280 -20 2300 -20 {lab=VDD}
C {devices/lab_pin.sym} 2300 -20 0 1 {name=l103 lab=VDD}
N 2280 10 2280 40 {lab=HC2}
N 2280 25 2300 25 {lab=HC2}
C {devices/lab_pin.sym} 2300 25 0 1 {name=l104 lab=HC2}
N 2280 70 2260 70 {lab=VDD}
C {devices/lab_pin.sym} 2260 70 0 0 {name=l105 lab=VDD}
N 2320 70 2340 70 {lab=VC}
C {devices/lab_pin.sym} 2340 70 0 1 {name=l106 lab=VC}
N 2280 100 2280 140 {lab=IHYSTN}
T {second copy} 2200 -130 0 0 0.3 0.3 {}
T {the N side's own IHYST, so that
each OTA2 output always sinks one copy} 2200 -100 0 0 0.2 0.2 {}
