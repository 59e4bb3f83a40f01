v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-bit DAC with break-before-make select and reference switches} -200 -700 0 0 0.6 0.6 {}
T {input complements} -200 -560 0 0 0.4 0.4 {}
T {select latch} 700 -560 0 0 0.4 0.4 {}
T {drivers} 1520 -560 0 0 0.4 0.4 {}
T {reference switches} 2100 -560 0 0 0.4 0.4 {}
T {MNDN at 3 um: with the drawn dn wiring it pulls dn down
as early as the pass gate pulls dt down, and its low
threshold meets the slower rising edge of D early} 20 -440 0 0 0.25 0.25 {}
T {always-on pass gate, matches the inverter delay.
MPDT at 2 um: only the PMOS takes dt up to the
full supply, which the NAND's top NMOS needs at slow} -60 60 0 0 0.25 0.25 {}
T {Cross-coupled, so a side closes only after
the other side's PMOS gate has gone high.} 700 -520 0 0 0.25 0.25 {}
T {4 um pull-ups open the
PMOS switches quickly} 700 -300 0 0 0.25 0.25 {}
T {6 um in a 3-high stack drives
two 24 um PMOS gates} 1060 20 0 0 0.25 0.25 {}
T {drives two NMOS gates
and a NAND input} 1660 -530 0 0 0.25 0.25 {}
T {NMOS carries the 0.6 V level (360 Ohm at tt),
PMOS the 1.2 V level (400 Ohm at tt)} 1980 40 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 300 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} 1900 -60 0 1 {name=p3 lab=VREFP}
C {devices/iopin.sym} 1900 0 0 1 {name=p4 lab=VREFN}
C {devices/iopin.sym} 3960 -380 0 0 {name=p5 lab=YP}
C {devices/iopin.sym} 3960 -300 0 0 {name=p6 lab=YN}
C {devices/iopin.sym} -200 -460 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 -140 0 1 {name=p8 lab=VSS}
N -200 -460 220 -460 {}
N 220 -460 720 -460 {}
N 720 -460 960 -460 {}
N 960 -460 1200 -460 {}
N 1200 -460 1600 -460 {}
N -200 -140 0 -140 {}
N -200 -300 0 -300 {}
N 0 -300 120 -300 {}
N 120 -300 160 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPDN L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNDN L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 -430 220 -460 {}
N 220 -400 260 -400 {}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l3 lab=VDD}
N 220 -200 260 -200 {}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 lab=VSS}
N 220 -170 220 -140 {}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l5 lab=VSS}
N 180 -400 160 -400 {}
N 160 -400 160 -300 {}
N 160 -300 160 -200 {}
N 160 -200 180 -200 {}
N 220 -370 220 -300 {}
N 220 -300 220 -230 {}
N 220 -300 400 -300 {}
N 400 -300 480 -300 {}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l6 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNDT L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 1 {name=MPDT L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 -300 120 -60 {}
N 20 -60 120 -60 {}
N 120 -60 220 -60 {}
N 20 -60 20 -30 {}
N 220 -60 220 -30 {}
N 20 30 20 60 {}
N 220 30 220 60 {}
N 20 60 120 60 {}
N 120 60 220 60 {}
N 120 60 120 100 {}
N -60 0 -20 0 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l8 lab=VDD}
N 260 0 300 0 {}
C {devices/lab_pin.sym} 300 0 0 1 {name=l9 lab=VSS}
N 20 0 60 0 {}
C {devices/lab_pin.sym} 60 0 0 1 {name=l10 lab=VSS}
N 180 0 220 0 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=VDD}
N 120 100 340 100 {}
N 340 100 480 100 {}
C {devices/lab_pin.sym} 480 100 0 1 {name=l12 lab=dt}
N -200 300 0 300 {}
N 0 300 480 300 {}
C {devices/lab_pin.sym} 480 300 0 1 {name=l14 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPSP1 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -400 0 0 {name=MPSP2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -400 0 0 {name=MPSP3 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 720 -430 720 -460 {}
N 960 -430 960 -460 {}
N 1200 -430 1200 -460 {}
N 720 -400 760 -400 {}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l16 lab=VDD}
N 960 -400 1000 -400 {}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l17 lab=VDD}
N 1200 -400 1240 -400 {}
C {devices/lab_pin.sym} 1240 -400 0 1 {name=l18 lab=VDD}
N 640 -400 680 -400 {}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l19 lab=dt}
N 880 -400 920 -400 {}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l20 lab=EN}
N 1120 -400 1160 -400 {}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l21 lab=seln_b}
N 720 -370 720 -330 {}
N 960 -370 960 -330 {}
N 1200 -370 1200 -330 {}
N 720 -330 960 -330 {}
N 960 -330 1200 -330 {}
N 1200 -330 1280 -330 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -260 0 0 {name=MNSP1 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -160 0 0 {name=MNSP2 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -60 0 0 {name=MNSP3 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1280 -330 1280 -290 {}
N 1280 -230 1280 -190 {}
N 1280 -130 1280 -90 {}
N 1280 -30 1280 0 {}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=VSS}
N 1200 -260 1240 -260 {}
C {devices/lab_pin.sym} 1200 -260 0 0 {name=l23 lab=dt}
N 1200 -160 1240 -160 {}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l24 lab=EN}
N 1200 -60 1240 -60 {}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l25 lab=seln_b}
N 1280 -260 1320 -260 {}
C {devices/lab_pin.sym} 1320 -260 0 1 {name=l26 lab=VSS}
N 1280 -160 1320 -160 {}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l27 lab=VSS}
N 1280 -60 1320 -60 {}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l28 lab=VSS}
N 1280 -330 1400 -330 {}
N 1400 -330 1480 -330 {}
N 1480 -330 1540 -330 {}
C {devices/lab_wire.sym} 1480 -330 0 0 {name=l29 lab=selp_b}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -430 0 0 {name=MPSPD L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -230 0 0 {name=MNSPD L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1600 -430 1640 -430 {}
C {devices/lab_pin.sym} 1640 -430 0 1 {name=l31 lab=VDD}
N 1600 -230 1640 -230 {}
C {devices/lab_pin.sym} 1640 -230 0 1 {name=l32 lab=VSS}
N 1600 -200 1600 -180 {}
C {devices/lab_pin.sym} 1600 -180 0 0 {name=l33 lab=VSS}
N 1560 -430 1540 -430 {}
N 1540 -430 1540 -330 {}
N 1540 -330 1540 -230 {}
N 1540 -230 1560 -230 {}
N 1600 -400 1600 -330 {}
N 1600 -330 1600 -260 {}
N 1600 -330 1760 -330 {}
N 1760 -330 1840 -330 {}
C {devices/lab_pin.sym} 1840 -330 0 1 {name=l34 lab=selp}
N 640 100 720 100 {}
N 720 100 960 100 {}
N 960 100 1200 100 {}
N 1200 100 1600 100 {}
C {devices/lab_pin.sym} 640 100 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MPSN1 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 160 0 0 {name=MPSN2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 160 0 0 {name=MPSN3 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 720 130 720 100 {}
N 960 130 960 100 {}
N 1200 130 1200 100 {}
N 720 160 760 160 {}
C {devices/lab_pin.sym} 760 160 0 1 {name=l37 lab=VDD}
N 960 160 1000 160 {}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l38 lab=VDD}
N 1200 160 1240 160 {}
C {devices/lab_pin.sym} 1240 160 0 1 {name=l39 lab=VDD}
N 640 160 680 160 {}
C {devices/lab_pin.sym} 640 160 0 0 {name=l40 lab=dn}
N 880 160 920 160 {}
C {devices/lab_pin.sym} 880 160 0 0 {name=l41 lab=EN}
N 1120 160 1160 160 {}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l42 lab=selp_b}
N 720 190 720 230 {}
N 960 190 960 230 {}
N 1200 190 1200 230 {}
N 720 230 960 230 {}
N 960 230 1200 230 {}
N 1200 230 1280 230 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MNSN1 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MNSN2 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 500 0 0 {name=MNSN3 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1280 230 1280 270 {}
N 1280 330 1280 370 {}
N 1280 430 1280 470 {}
N 1280 530 1280 560 {}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l43 lab=VSS}
N 1200 300 1240 300 {}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l44 lab=dn}
N 1200 400 1240 400 {}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l45 lab=EN}
N 1200 500 1240 500 {}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l46 lab=selp_b}
N 1280 300 1320 300 {}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l47 lab=VSS}
N 1280 400 1320 400 {}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l48 lab=VSS}
N 1280 500 1320 500 {}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l49 lab=VSS}
N 1280 230 1400 230 {}
N 1400 230 1480 230 {}
N 1480 230 1540 230 {}
C {devices/lab_wire.sym} 1480 230 0 0 {name=l50 lab=seln_b}
C {sky130_fd_pr/pfet_01v8.sym} 1580 130 0 0 {name=MPSND L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 330 0 0 {name=MNSND L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1600 130 1640 130 {}
C {devices/lab_pin.sym} 1640 130 0 1 {name=l52 lab=VDD}
N 1600 330 1640 330 {}
C {devices/lab_pin.sym} 1640 330 0 1 {name=l53 lab=VSS}
N 1600 360 1600 380 {}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l54 lab=VSS}
N 1560 130 1540 130 {}
N 1540 130 1540 230 {}
N 1540 230 1540 330 {}
N 1540 330 1560 330 {}
N 1600 160 1600 230 {}
N 1600 230 1600 300 {}
N 1600 230 1760 230 {}
N 1760 230 1840 230 {}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l55 lab=seln}
N 2100 -300 2580 -300 {}
N 2580 -300 2580 -380 {}
N 2580 -380 3880 -380 {}
N 3880 -380 3960 -380 {}
N 3060 -300 3540 -300 {}
N 3540 -300 3880 -300 {}
N 3880 -300 3960 -300 {}
N 1900 -60 2100 -60 {}
N 2100 -60 3060 -60 {}
N 1900 0 2580 0 {}
N 2580 0 3540 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -200 0 0 {name=MNPP L=0.15 W=5.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -200 0 1 {name=MPPP L=0.15 W=24.0 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
N 2100 -300 2100 -260 {}
N 2000 -260 2100 -260 {}
N 2100 -260 2200 -260 {}
N 2000 -260 2000 -230 {}
N 2200 -260 2200 -230 {}
N 2000 -170 2000 -140 {}
N 2200 -170 2200 -140 {}
N 2000 -140 2100 -140 {}
N 2100 -140 2200 -140 {}
N 2100 -140 2100 -60 {}
N 1920 -200 1960 -200 {}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l59 lab=selp}
N 2240 -200 2280 -200 {}
C {devices/lab_pin.sym} 2280 -200 0 1 {name=l60 lab=selp_b}
N 2000 -200 2040 -200 {}
C {devices/lab_pin.sym} 2040 -200 0 1 {name=l61 lab=VSS}
N 2160 -200 2200 -200 {}
C {devices/lab_pin.sym} 2160 -200 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -200 0 0 {name=MNNP L=0.15 W=5.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 1 {name=MPNP L=0.15 W=24.0 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
N 2580 -300 2580 -260 {}
N 2480 -260 2580 -260 {}
N 2580 -260 2680 -260 {}
N 2480 -260 2480 -230 {}
N 2680 -260 2680 -230 {}
N 2480 -170 2480 -140 {}
N 2680 -170 2680 -140 {}
N 2480 -140 2580 -140 {}
N 2580 -140 2680 -140 {}
N 2580 -140 2580 0 {}
N 2400 -200 2440 -200 {}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=l63 lab=seln}
N 2720 -200 2760 -200 {}
C {devices/lab_pin.sym} 2760 -200 0 1 {name=l64 lab=seln_b}
N 2480 -200 2520 -200 {}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l65 lab=VSS}
N 2640 -200 2680 -200 {}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -200 0 0 {name=MNPN L=0.15 W=5.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -200 0 1 {name=MPPN L=0.15 W=24.0 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
N 3060 -300 3060 -260 {}
N 2960 -260 3060 -260 {}
N 3060 -260 3160 -260 {}
N 2960 -260 2960 -230 {}
N 3160 -260 3160 -230 {}
N 2960 -170 2960 -140 {}
N 3160 -170 3160 -140 {}
N 2960 -140 3060 -140 {}
N 3060 -140 3160 -140 {}
N 3060 -140 3060 -60 {}
N 2880 -200 2920 -200 {}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l67 lab=seln}
N 3200 -200 3240 -200 {}
C {devices/lab_pin.sym} 3240 -200 0 1 {name=l68 lab=seln_b}
N 2960 -200 3000 -200 {}
C {devices/lab_pin.sym} 3000 -200 0 1 {name=l69 lab=VSS}
N 3120 -200 3160 -200 {}
C {devices/lab_pin.sym} 3120 -200 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -200 0 0 {name=MNNN L=0.15 W=5.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -200 0 1 {name=MPNN L=0.15 W=24.0 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
N 3540 -300 3540 -260 {}
N 3440 -260 3540 -260 {}
N 3540 -260 3640 -260 {}
N 3440 -260 3440 -230 {}
N 3640 -260 3640 -230 {}
N 3440 -170 3440 -140 {}
N 3640 -170 3640 -140 {}
N 3440 -140 3540 -140 {}
N 3540 -140 3640 -140 {}
N 3540 -140 3540 0 {}
N 3360 -200 3400 -200 {}
C {devices/lab_pin.sym} 3360 -200 0 0 {name=l71 lab=selp}
N 3680 -200 3720 -200 {}
C {devices/lab_pin.sym} 3720 -200 0 1 {name=l72 lab=selp_b}
N 3440 -200 3480 -200 {}
C {devices/lab_pin.sym} 3480 -200 0 1 {name=l73 lab=VSS}
N 3600 -200 3640 -200 {}
C {devices/lab_pin.sym} 3600 -200 0 0 {name=l74 lab=VDD}
