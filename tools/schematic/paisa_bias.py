#!/usr/bin/env python3
from xsch import Sheet

SIZE = dict(rh_units=22, r_len=12, rb_units=2, k=4, pl=2, vi_l=12, vi_w=24, cc_w=28)

n, p = "nfet_01v8", "pfet_01v8_lvt"
pl, vl = SIZE["pl"], SIZE["vi_l"]
sh = Sheet("paisa_bias", columns=8, pitch=400, note=(40, -60, 0.2))
sh.ports("VREFP VREFN IOTA1 IOTA2 ICOMP IHYST VDD VSS")

# beta multiplier
sh.mos("MP1", p, "VP", "VP", "VDD", "VDD", 4, pl, 1, "reference mirror, 13 uA at tt, L=2")
sh.mos("MP2", p, "VN", "VP", "VDD", "VDD", 4, pl, 1)
sh.mos("MN1", n, "VN", "VN", "VSS", "VSS", 4, 1, 2)
sh.mos("MN2", n, "VP", "VN", "NR", "VSS", 4 * SIZE["k"], 1, 2 * SIZE["k"], "K = 4, moderate inversion")
sh.chain("RB", "RB", "NR", "VSS", SIZE["rb_units"], SIZE["r_len"], "two RH units set the reference current")

# start-up
sh.mos("MS1", "pfet_01v8", "SU", "VSS", "VDD", "VDD", 0.42, 20, 1, "weak pull-up, L=20 keeps it under 1 uA")
sh.mos("MS2", "nfet_01v8_lvt", "SU", "VN", "VSS", "VSS", 2, 0.5, 1, "low threshold, releases the kick once VN is up")
sh.mos("MS3", n, "VP", "SU", "VN", "VSS", 0.42, 4, 1, "start-up kick, L=4 so it cannot hold VP and VN together")

# outputs
sh.mos("MO1", p, "IOTA1", "VP", "VDD", "VDD", 6, pl, 2, "1.5 x reference, 20 uA at tt")
sh.mos("MO2", p, "IOTA2", "VP", "VDD", "VDD", 6, pl, 2)
sh.mos("MO3", p, "ICOMP", "VP", "VDD", "VDD", 4, pl, 1, "1 x reference")

# V/I amplifier
sh.mos("MA5", n, "TA", "VN", "VSS", "VSS", 2, 1, 1, "amplifier tail, about 7 uA")
sh.mos("MA1", n, "YA", "X", "TA", "VSS", 4, 1, 1)
sh.mos("MA2", n, "G", "VREFP", "TA", "VSS", 4, 1, 1)
sh.mos("MA3", p, "YA", "YA", "VDD", "VDD", 2, 1, 1)
sh.mos("MA4", p, "G", "YA", "VDD", "VDD", 2, 1, 1)
sh.mos("MV", p, "X", "G", "VDD", "VDD", SIZE["vi_w"], vl, 4, "pass device, W/L=2 and large area for matching, Vdsat under 0.4 V")
sh.mos("MVO", p, "IHYST", "G", "VDD", "VDD", SIZE["vi_w"], vl, 4, "IHYST copy, same size as the pass device")
sh.cap("CC", "VDD", "G", SIZE["cc_w"], SIZE["cc_w"], 1, "1.6 pF dominant pole, 60 degrees of margin")
sh.chain("RH", "RH", "X", "VREFN", SIZE["rh_units"], SIZE["r_len"], "RH, 22 units of the comparator resistor unit")

sh.wires("VP VN G X YA TA SU NR")
sh.write()
