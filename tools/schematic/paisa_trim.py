#!/usr/bin/env python3
from xsch import Sheet

BITS = "T4 T3 T2 T1 T0 HALF".split()
UNIT = 4.062     # 35.48 fF with the 0.15 um edge term
HALF = 2.828     # 17.74 fF
FIXED = 20.16    # 825 fF = 0.6 C0

# switch NMOS W, PMOS W and cap units, sized for about equal Ron*C over the bits
SWITCH = {"T4": (4, 8, 16), "T3": (2, 4, 8), "T2": (1, 2, 4), "T1": (0.5, 1, 2), "T0": (0.42, 0.5, 1), "HALF": (0.42, 0.42, 0)}

sh = Sheet("paisa_trim")
sh.ports("AP BP AN BN T4 T3 T2 T1 T0 HALF VDD VSS", inputs="T4 T3 T2 T1 T0 HALF")

# complements
for bit in BITS:
    sh.mos(f"MI{bit}N", "nfet_01v8", bit + "B", bit, "VSS", "VSS", 0.42, 0.15, 1,
           "complement, minimum size, drives gates only" if bit == "T4" else None)
    sh.mos(f"MI{bit}P", "pfet_01v8", bit + "B", bit, "VDD", "VDD", 0.84, 0.15, 1)

# switched arrays
for side, a, b in (("P", "AP", "BP"), ("N", "AN", "BN")):
    first = side == "P"
    sh.cap("CF" + side, a, b, FIXED, FIXED, 1, "fixed part, 0.6 C0" if first else None)
    for bit in BITS:
        wn, wp, units = SWITCH[bit]
        mid = f"X{side}{bit}"
        if bit == "HALF":
            sh.cap(f"C{side}{bit}", a, mid, HALF, HALF, 1, "half LSB, 2.83 um square, 17.7 fF" if first else None)
        else:
            note = f"{units} LSB units" if units > 1 else "LSB unit, 4.06 um square, 35.5 fF"
            sh.cap(f"C{side}{bit}", a, mid, UNIT, UNIT, units, note if first else None)
        sh.mos(f"MS{side}{bit}N", "nfet_01v8_lvt", mid, bit, b, "VSS", wn, 0.15, 1,
               "LVT gate, a standard-Vt gate is nearly off at 0.9 V; Ron*C kept about equal over the bits"
               if first and bit == "T4" else None)
        sh.mos(f"MS{side}{bit}P", "pfet_01v8_lvt", mid, bit + "B", b, "VDD", wp, 0.35, 1)

sh.heading("wire load estimates")
for net in [bit + "B" for bit in BITS] + [f"X{side}{bit}" for side in "PN" for bit in BITS]:
    sh.wire(f"CW{net}", net, "2f")
sh.write()
