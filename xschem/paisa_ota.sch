v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential two-stage Miller OTA with resistive-sensing CMFB} -1660 -900 0 0 0.6 0.6 {}
T {bias} -1560 -300 0 0 0.4 0.4 {}
T {second stage} -1180 -820 0 0 0.4 0.4 {}
T {input pair and loads} -320 -820 0 0 0.4 0.4 {}
T {second stage} 960 -820 0 0 0.4 0.4 {}
T {output CM sense} 1400 -820 0 0 0.4 0.4 {}
T {CMFB amplifier} 1960 -820 0 0 0.4 0.4 {}
T {20 uA diode
2 um fingers are the
unit of every mirror} -1560 -60 0 0 0.25 0.25 {}
T {LVT second stage keeps the
first-stage output near 0.9 V
at ss cold, so the pair
stays saturated} -1000 -660 0 0 0.25 0.25 {}
T {Miller cap 0.81 pF, sets
the crossover with gm1} -1085 -290 0 0 0.25 0.25 {}
T {nulling resistor 1.8 kOhm,
well above 1/gm5, so the
zero sits in the left half
plane above the crossover} -860 -320 0 0 0.25 0.25 {}
T {10 uA keeper. With the reset
switch closed, a low output CM
can cut the pair off. This sink
then pulls the first-stage output
down, so the OTA cannot latch.} -740 -250 0 0 0.25 0.25 {}
T {second-stage sink 160 uA} -1000 -60 0 0 0.25 0.25 {}
T {load 60 uA, 1:1 with
the CMFB diode. L = 1.5 um
trades load offset against
the CMG pole} -470 -680 0 0 0.25 0.25 {}
T {LVT pair, weak inversion
for gm and a low Vgs
80/1 um holds sigma(Vos)
near 1.2 mV} -460 -260 0 0 0.25 0.25 {}
T {tail 100 uA
Vdsat near 0.15 V keeps
it saturated at ss cold} -220 -60 0 0 0.25 0.25 {}
T {matches M3} 240 -640 0 0 0.25 0.25 {}
T {matches M1} 240 -260 0 0 0.25 0.25 {}
T {matches M14} 600 -60 0 0 0.25 0.25 {}
T {matches RZ1} 700 -320 0 0 0.25 0.25 {}
T {matches CC1} 880 -290 0 0 0.25 0.25 {}
T {matches M5} 920 -660 0 0 0.25 0.25 {}
T {matches M7} 920 -60 0 0 0.25 0.25 {}
T {about 220 kOhm each,
high enough to keep
the second-stage gain} 1380 -660 0 0 0.25 0.25 {}
T {35 fF bypass removes
the pole at the sense node} 1835 -470 0 0 0.25 0.25 {}
T {OP joins OUTP and ON joins OUTN
one level up. The stability
testbench places its probes
between them.} 1380 -200 0 0 0.25 0.25 {}
T {CMFB diodes, M13 mirrors
1:1 into M3 and M4} 2060 -680 0 0 0.25 0.25 {}
T {CMFB pair, LVT, 24/0.5 um
for a low Vgs, which
raises CT and gm} 2070 -490 0 0 0.25 0.25 {}
T {1.2 kOhm degeneration
holds the CM crossover
below the CMG pole} 1800 -210 0 0 0.25 0.25 {}
T {CMFB tail 140 uA} 2200 -60 0 0 0.25 0.25 {}
C {devices/ipin.sym} -320 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 320 -300 0 1 {name=p2 lab=INN}
C {devices/opin.sym} -1180 -300 0 1 {name=p3 lab=OP}
C {devices/opin.sym} 1180 -300 0 0 {name=p4 lab=ON}
C {devices/iopin.sym} 1400 -560 0 1 {name=p5 lab=OUTP}
C {devices/iopin.sym} 1400 -240 0 1 {name=p6 lab=OUTN}
C {devices/ipin.sym} 2400 -380 0 1 {name=p7 lab=VCM}
C {devices/ipin.sym} -1620 -200 0 0 {name=p8 lab=IBIAS}
C {devices/iopin.sym} -1660 -700 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -1660 40 0 1 {name=p10 lab=VSS}
N -1660 -700 -1100 -700 {}
N -1100 -700 -180 -700 {}
N -180 -700 180 -700 {}
N 180 -700 1100 -700 {}
N 1100 -700 2020 -700 {}
N 2020 -700 2280 -700 {}
N -1660 40 -1480 40 {}
N -1480 40 -1100 40 {}
N -1100 40 -540 40 {}
N -540 40 0 40 {}
N 0 40 540 40 {}
N 540 40 1100 40 {}
N 1100 40 2150 40 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -100 0 0 {name=MB
L=1
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N -1480 -130 -1480 -200 {}
N -1540 -200 -1480 -200 {}
N -1620 -200 -1540 -200 {}
N -1540 -200 -1540 -100 {}
N -1540 -100 -1520 -100 {}
N -1480 -70 -1480 40 {}
N -1480 -100 -1440 -100 {}
C {devices/lab_pin.sym} -1440 -100 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1080 -600 0 1 {name=M5
L=0.5
W=72
nf=12
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N -1100 -630 -1100 -700 {}
N -1140 -600 -1100 -600 {}
C {devices/lab_pin.sym} -1140 -600 0 0 {name=l2 lab=VDD}
N -1060 -600 -1000 -600 {}
N -1000 -600 -1000 -480 {}
C {sky130_fd_pr/nfet_01v8.sym} -1080 -100 0 1 {name=M7
L=1
W=32
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
N -1100 -70 -1100 40 {}
N -1140 -100 -1100 -100 {}
C {devices/lab_pin.sym} -1140 -100 0 0 {name=l3 lab=VSS}
N -1060 -100 -1020 -100 {}
C {devices/lab_pin.sym} -1020 -100 0 1 {name=l4 lab=IBIAS}
N -1100 -570 -1100 -380 {}
N -1100 -380 -1100 -300 {}
N -1100 -300 -1100 -130 {}
N -1180 -300 -1100 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -940 -380 1 0 {name=CC1
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
N -970 -380 -1100 -380 {}
N -790 -380 -910 -380 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -760 -380 1 1 {name=RZ1
L=6.78
model=res_high_po_1p41
spiceprefix=X
mult=1}
N -760 -360 -760 -340 {}
C {devices/lab_pin.sym} -760 -340 0 1 {name=l5 lab=VSS}
N -730 -480 -730 -380 {}
N -1000 -480 -730 -480 {}
N -730 -480 -540 -480 {}
N -540 -480 -360 -480 {}
N -360 -480 -180 -480 {}
C {devices/lab_wire.sym} -360 -480 0 0 {name=l6 lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} -560 -100 0 0 {name=M14
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -540 -480 -540 -130 {}
N -540 -70 -540 40 {}
N -540 -100 -500 -100 {}
C {devices/lab_pin.sym} -500 -100 0 1 {name=l7 lab=VSS}
N -620 -100 -580 -100 {}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l8 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -600 0 1 {name=M3
L=1.5
W=24
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -630 -180 -700 {}
N -220 -600 -180 -600 {}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l9 lab=VDD}
N -180 -570 -180 -480 {}
N -180 -480 -180 -330 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -600 0 0 {name=M4
L=1.5
W=24
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 180 -630 180 -700 {}
N 180 -600 220 -600 {}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l10 lab=VDD}
N 180 -570 180 -480 {}
N 180 -480 180 -330 {}
N -140 -600 0 -600 {}
N 0 -600 140 -600 {}
C {devices/lab_wire.sym} 0 -600 0 0 {name=l11 lab=CMG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -300 0 0 {name=M1
L=1
W=80
nf=16
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N -320 -300 -220 -300 {}
N -180 -300 -140 -300 {}
C {devices/lab_pin.sym} -140 -300 0 1 {name=l12 lab=VSS}
N -180 -270 -180 -200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 1 {name=M2
L=1
W=80
nf=16
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -300 320 -300 {}
N 140 -300 180 -300 {}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l13 lab=VSS}
N 180 -270 180 -200 {}
N -180 -200 0 -200 {}
N 0 -200 180 -200 {}
N 0 -200 0 -130 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=M0
L=1
W=20
nf=10
mult=1
model=nfet_01v8
spiceprefix=X
}
N 0 -70 0 40 {}
N 0 -100 40 -100 {}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l14 lab=VSS}
N -80 -100 -40 -100 {}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l15 lab=IBIAS}
N 180 -480 360 -480 {}
N 360 -480 540 -480 {}
N 540 -480 730 -480 {}
N 730 -480 1000 -480 {}
C {devices/lab_wire.sym} 360 -480 0 0 {name=l16 lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 1 {name=M15
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 540 -480 540 -130 {}
N 540 -70 540 40 {}
N 500 -100 540 -100 {}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l17 lab=VSS}
N 580 -100 620 -100 {}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l18 lab=IBIAS}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -380 3 0 {name=RZ2
L=6.78
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 730 -480 730 -380 {}
N 760 -360 760 -340 {}
C {devices/lab_pin.sym} 760 -340 0 1 {name=l19 lab=VSS}
N 790 -380 910 -380 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -380 3 0 {name=CC2
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
N 970 -380 1100 -380 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -600 0 0 {name=M6
L=0.5
W=72
nf=12
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1100 -630 1100 -700 {}
N 1100 -600 1140 -600 {}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l20 lab=VDD}
N 1000 -600 1060 -600 {}
N 1000 -600 1000 -480 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=M8
L=1
W=32
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 -70 1100 40 {}
N 1100 -100 1140 -100 {}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l21 lab=VSS}
N 1020 -100 1060 -100 {}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l22 lab=IBIAS}
N 1100 -570 1100 -380 {}
N 1100 -380 1100 -300 {}
N 1100 -300 1100 -130 {}
N 1100 -300 1180 -300 {}
N 1400 -560 1500 -560 {}
N 1500 -560 1720 -560 {}
N 1500 -560 1500 -510 {}
N 1720 -560 1720 -510 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -480 0 0 {name=RSP
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1460 -480 1480 -480 {}
C {devices/lab_pin.sym} 1460 -480 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -480 2 1 {name=CSP
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
N 1500 -450 1500 -400 {}
N 1500 -400 1500 -350 {}
N 1500 -400 1720 -400 {}
N 1720 -450 1720 -400 {}
N 1720 -400 1720 -380 {}
N 1720 -380 1720 -350 {}
N 1720 -380 1880 -380 {}
N 1880 -380 1980 -380 {}
C {devices/lab_wire.sym} 1880 -380 0 0 {name=l24 lab=VS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -320 2 1 {name=RSN
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1460 -320 1480 -320 {}
C {devices/lab_pin.sym} 1460 -320 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -320 0 0 {name=CSN
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
N 1500 -290 1500 -240 {}
N 1720 -290 1720 -240 {}
N 1400 -240 1500 -240 {}
N 1500 -240 1720 -240 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -600 0 0 {name=M13
L=1.5
W=24
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 2020 -630 2020 -700 {}
N 2020 -600 2060 -600 {}
C {devices/lab_pin.sym} 2060 -600 0 1 {name=l26 lab=VDD}
N 1900 -600 1940 -600 {}
C {devices/lab_pin.sym} 1900 -600 0 0 {name=l27 lab=CMG}
N 1940 -600 1980 -600 {}
N 1940 -600 1940 -500 {}
N 1940 -500 2020 -500 {}
N 2020 -570 2020 -500 {}
N 2020 -500 2020 -410 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -600 0 1 {name=M12
L=1.5
W=24
nf=6
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 2280 -630 2280 -700 {}
N 2240 -600 2280 -600 {}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=l28 lab=VDD}
N 2320 -600 2360 -600 {}
N 2360 -600 2360 -500 {}
N 2360 -500 2280 -500 {}
N 2280 -570 2280 -500 {}
N 2280 -500 2280 -410 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -380 0 0 {name=M10
L=0.5
W=24
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2020 -380 2060 -380 {}
C {devices/lab_pin.sym} 2060 -380 0 1 {name=l29 lab=VSS}
N 2020 -350 2020 -290 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -380 0 1 {name=M9
L=0.5
W=24
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2240 -380 2280 -380 {}
C {devices/lab_pin.sym} 2240 -380 0 0 {name=l30 lab=VSS}
N 2320 -380 2400 -380 {}
N 2280 -350 2280 -290 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2020 -260 0 0 {name=RD10
L=3.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1980 -260 2000 -260 {}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l31 lab=VSS}
N 2020 -230 2020 -180 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2280 -260 0 1 {name=RD9
L=3.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 2300 -260 2320 -260 {}
C {devices/lab_pin.sym} 2320 -260 0 1 {name=l32 lab=VSS}
N 2280 -230 2280 -180 {}
N 2020 -180 2150 -180 {}
N 2150 -180 2280 -180 {}
N 2150 -180 2150 -130 {}
C {sky130_fd_pr/nfet_01v8.sym} 2130 -100 0 0 {name=M11
L=1
W=28
nf=14
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2150 -70 2150 40 {}
N 2150 -100 2190 -100 {}
C {devices/lab_pin.sym} 2190 -100 0 1 {name=l33 lab=VSS}
N 2070 -100 2110 -100 {}
C {devices/lab_pin.sym} 2070 -100 0 0 {name=l34 lab=IBIAS}
