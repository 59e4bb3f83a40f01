#!/usr/bin/env python3
from xsch import Sheet

# sizes in um: W, L, nf
MIRROR = (4, 1, 2)          # 20 uA unit
TAIL = (16, 1, 8)           # 80 uA
STAGE2_SINK = (22, 1, 11)   # 110 uA per side
CM_TAIL = (20, 1, 10)       # 100 uA
KEEPER = (2, 1, 1)          # 10 uA
PAIR = (80, 1, 16)
LOAD = (24, 1.5, 6)         # 50 uA per side
CM_DIODE = (24, 1.5, 6)     # 50 uA per side
STAGE2 = (48, 0.5, 8)
CM_PAIR = (16, 0.5, 4)

# resistors and MIM caps: W, L
CM_DEGEN = (1, 3.4)         # about 1.5 kOhm
RZ = (1, 4.5)               # about 1.8 kOhm
RS = (0.35, 200)
CC = (20, 20)
CS = (4, 4)

n, nl, p, poly = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "res_high_po"
sh = Sheet("paisa_ota")
sh.ports("INP INN OUTP OUTN VCM IBIAS VDD VSS", inputs="INP INN VCM IBIAS")

sh.mos("MB", n, "IBIAS", "IBIAS", "VSS", "VSS", *MIRROR, "bias diode, 20 uA, 2 um fingers as the unit of every mirror")
sh.mos("M0", n, "TAIL", "IBIAS", "VSS", "VSS", *TAIL, "tail, 80 uA; L=1 with 8 fingers keeps Vdsat near 0.15 V for ss cold headroom")
sh.mos("M1", nl, "D1", "INP", "TAIL", "VSS", *PAIR, "LVT pair, 80/1 um: weak inversion for gm and low Vgs, area for sigma(Vos) near 1.2 mV")
sh.mos("M2", nl, "D2", "INN", "TAIL", "VSS", *PAIR)
sh.mos("M14", n, "D1", "IBIAS", "VSS", "VSS", *KEEPER,
       "10 uA sink. With RST closed a low output CM cuts the pair off, and this pulls D1 down so the OTA cannot latch there")
sh.mos("M15", n, "D2", "IBIAS", "VSS", "VSS", *KEEPER)
sh.mos("M3", p, "D1", "CMG", "VDD", "VDD", *LOAD, "load, 50 uA, 1:1 with the CMFB diode; L=1.5 trades load offset against the CMG pole")
sh.mos("M4", p, "D2", "CMG", "VDD", "VDD", *LOAD)
sh.mos("M5", p, "OP", "D1", "VDD", "VDD", *STAGE2, "LVT second stage keeps D1 near 0.9 V at ss cold, so the pair stays saturated")
sh.mos("M6", p, "ON", "D2", "VDD", "VDD", *STAGE2)
sh.mos("M7", n, "OP", "IBIAS", "VSS", "VSS", *STAGE2_SINK, "second stage sink, 110 uA")
sh.mos("M8", n, "ON", "IBIAS", "VSS", "VSS", *STAGE2_SINK)
sh.res("RZ1", poly, "D1", "Z1", *RZ, "nulling resistor, about 1.8 kOhm, three times 1/gm5, puts a left-half-plane zero near 160 MHz")
sh.res("RZ2", poly, "D2", "Z2", *RZ)
sh.cap("CC1", "Z1", "OP", *CC, 1, "Miller cap, 0.81 pF, sets the loop crossover near 80 MHz")
sh.cap("CC2", "Z2", "ON", *CC)

# loop probes
sh.source("vsource", "VPROBEP", "OUTP", "OP", "dc 0 ac 0")
sh.source("vsource", "VPROBEN", "OUTN", "ON", "dc 0 ac 0")
sh.source("isource", "IPROBEP", "VSS", "OP", "dc 0 ac 0")
sh.source("isource", "IPROBEN", "VSS", "ON", "dc 0 ac 0")
sh.heading("loop probes, zero in normal use; the stability testbench sets their ac values")

# output common mode
sh.res("RSP", poly, "OUTP", "VS", *RS, "CM sense, about 200 kOhm so the output stage gain is kept")
sh.res("RSN", poly, "OUTN", "VS", *RS)
sh.cap("CSP", "VS", "OUTP", *CS, 1, "sense bypass, 35 fF, removes the pole at VS")
sh.cap("CSN", "VS", "OUTN", *CS)
sh.mos("M11", n, "CT", "IBIAS", "VSS", "VSS", *CM_TAIL, "CMFB tail, 100 uA")
sh.mos("M9", nl, "CA", "VCM", "CS9", "VSS", *CM_PAIR, "CMFB pair, LVT for headroom at 0.9 V")
sh.mos("M10", nl, "CMG", "VS", "CS10", "VSS", *CM_PAIR)
sh.res("RD9", poly, "CS9", "CT", *CM_DEGEN, "about 1.5 kOhm degeneration, holds the CM crossover below the CMG pole")
sh.res("RD10", poly, "CS10", "CT", *CM_DEGEN)
sh.mos("M12", p, "CA", "CA", "VDD", "VDD", *CM_DIODE, "CMFB diode, matches M13")
sh.mos("M13", p, "CMG", "CMG", "VDD", "VDD", *CM_DIODE, "CMFB diode, 50 uA, mirrors 1:1 into M3 and M4")

sh.heading("wire load estimates")
for net in "IBIAS TAIL D1 D2 Z1 Z2 CMG CA VS CT CS9 CS10".split():
    sh.wire(f"CW{net}", net, "3f")
for net in "OP ON".split():
    sh.wire(f"CW{net}", net, "5f")
sh.write()
