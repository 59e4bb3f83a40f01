#!/usr/bin/env python3
from xsch import Sheet

SIZE = dict(rt_units=5, rs_units=10, rs_len=12, load_w=4, load_l=0.35, alpha_w=3.4, tail_w=32,
            tail_l=4, bias_w=32, hyst_w=32, sink_w=65.1, hyst_l=8, pair_w=8, pair_l=0.35, out_w=4,
            out_l=0.35, mir_w=2, mir_l=1, sw_w=4)

n, p, nl, pl = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
sh = Sheet("paisa_comp", columns=8, pitch=400, note=(40, -60, 0.2))
sh.ports("INP INN OUT IBIAS IHYST VDD VSS", inputs="INP INN", outputs="OUT")

# tails
sh.mos("MB", n, "IBIAS", "IBIAS", "VSS", "VSS", SIZE["bias_w"], SIZE["tail_l"], 2, "IBIAS diode, L=4 as the tails")
sh.mos("MT1", n, "S1", "IBIAS", "VSS", "VSS", SIZE["tail_w"], SIZE["tail_l"], 2,
       "tail share, L=4 so its conductance is under 1% of the resistor tail")
sh.mos("MT2", n, "S2", "IBIAS", "VSS", "VSS", SIZE["tail_w"], SIZE["tail_l"], 2)
sh.chain("RT1_", "T1_", "S1", "VSS", SIZE["rt_units"], SIZE["rs_len"], "resistor tail, 5 units, the width goes as RS||2RT")
sh.chain("RT2_", "T2_", "S2", "VSS", SIZE["rt_units"], SIZE["rs_len"])

# steered hysteresis
sh.mos("MH", n, "IHYST", "IHYST", "VSS", "VSS", SIZE["hyst_w"], SIZE["hyst_l"], 4, "IHYST diode, L=8 for matching")
sh.mos("MSS", n, "SW", "IHYST", "VSS", "VSS", SIZE["sink_w"], SIZE["hyst_l"], 8,
       "steered sink, 2.03 x IHYST, ratio set for the body-effect factor")
sh.mos("MSW1", n, "S1", "OUT", "SW", "VSS", SIZE["sw_w"], 0.15, 1, "steering switch, its drop only costs sink headroom")
sh.mos("MSW2", n, "S2", "OUTB", "SW", "VSS", SIZE["sw_w"], 0.15, 1)

# preamplifier
sh.mos("M1", nl, "A", "INP", "S1", "VSS", SIZE["pair_w"], SIZE["pair_l"], 4,
       "input pair, small to limit kickback into the source impedance")
sh.mos("M2", nl, "B", "INN", "S2", "VSS", SIZE["pair_w"], SIZE["pair_l"], 4)
sh.chain("RS", "R", "S1", "S2", SIZE["rs_units"], SIZE["rs_len"], "degeneration, 10 units of the RH unit")
sh.mos("M3", pl, "A", "A", "VDD", "VDD", SIZE["load_w"], SIZE["load_l"], 2, "load diode, L=0.35 for speed")
sh.mos("M4", pl, "B", "B", "VDD", "VDD", SIZE["load_w"], SIZE["load_l"], 2)
sh.mos("M5", pl, "A", "B", "VDD", "VDD", SIZE["alpha_w"], SIZE["load_l"], 2, "cross pair, ratio 0.85 adds gain without latching")
sh.mos("M6", pl, "B", "A", "VDD", "VDD", SIZE["alpha_w"], SIZE["load_l"], 2)

# output stage
sh.mos("M8", pl, "C", "A", "VDD", "VDD", SIZE["out_w"], SIZE["out_l"], 2, "single-ended stage, copies the load current")
sh.mos("M10", n, "C", "C", "VSS", "VSS", SIZE["mir_w"], SIZE["mir_l"], 1, "L=1 for output gain")
sh.mos("M9", pl, "O1", "B", "VDD", "VDD", SIZE["out_w"], SIZE["out_l"], 2)
sh.mos("M11", n, "O1", "C", "VSS", "VSS", SIZE["mir_w"], SIZE["mir_l"], 1)
sh.mos("MIP", p, "OUT", "O1", "VDD", "VDD", 2, 0.15, 1, "output inverter, drives the sampler D pin and one gate")
sh.mos("MIN", n, "OUT", "O1", "VSS", "VSS", 1, 0.15, 1)
sh.mos("MJP", p, "OUTB", "OUT", "VDD", "VDD", 1, 0.15, 1, "complement for the steering")
sh.mos("MJN", n, "OUTB", "OUT", "VSS", "VSS", 0.5, 0.15, 1)

sh.wires("A B S1 S2 C O1 OUT OUTB SW")
sh.write()
