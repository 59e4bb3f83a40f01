#!/usr/bin/env python3
from xsch import Sheet

# switch and driver widths in um, L = 0.15
WN_TG, WP_TG = 5.0, 24.0
NF_N_TG, NF_P_TG = 2, 6
WN_LOGIC, WP_LOGIC = 0.5, 1.0
WN_NAND, WP_NAND = 6.0, 4.0
WN_DRV, WP_DRV = 2.0, 4.0
CWIRE_LOGIC = "2f"
CWIRE_OUT = "5f"

sh = Sheet("paisa_dac", note=(40, -10, 0.3))


def mos(kind, name, x, y, w, nf, d, g, s, b, note=None):
    sh.mos(name, f"{kind}fet_01v8", d, g, s, b, w, 0.15, nf, note, at=(x, y))


def inverter(tag, x, y, a, z, wn, wp, note=None):
    mos("p", f"MP{tag}", x, y, wp, 1, z, a, "VDD", "VDD", note)
    mos("n", f"MN{tag}", x, y + 100, wn, 1, z, a, "VSS", "VSS")


def nand3(tag, x, y, a, b, c, z, note=None, note_n=None):
    # parallel PMOS from VDD, series NMOS to VSS
    mos("p", f"MP{tag}1", x, y, WP_NAND, 1, z, a, "VDD", "VDD", note)
    mos("p", f"MP{tag}2", x + 200, y, WP_NAND, 1, z, b, "VDD", "VDD")
    mos("p", f"MP{tag}3", x + 400, y, WP_NAND, 1, z, c, "VDD", "VDD")
    mos("n", f"MN{tag}1", x, y + 100, WN_NAND, 1, z, a, f"{tag.lower()}_1", "VSS", note_n)
    mos("n", f"MN{tag}2", x + 200, y + 100, WN_NAND, 1, f"{tag.lower()}_1", b, f"{tag.lower()}_2", "VSS")
    mos("n", f"MN{tag}3", x + 400, y + 100, WN_NAND, 1, f"{tag.lower()}_2", c, "VSS", "VSS")


def tgate(tag, x, y, a, z, on, off, note_n=None, note_p=None):
    mos("n", f"MN{tag}", x, y, WN_TG, NF_N_TG, z, on, a, "VSS", note_n)
    mos("p", f"MP{tag}", x, y + 100, WP_TG, NF_P_TG, z, off, a, "VDD", note_p)


sh.ports("D EN VREFP VREFN YP YN VDD VSS", inputs="D EN")

# input complements
inverter("DN", 0, 0, "D", "dn", WN_LOGIC, WP_LOGIC, "minimum logic")
mos("n", "MNDT", 200, 0, WN_LOGIC, 1, "dt", "VDD", "D", "VSS", "always-on pass gate matches the inverter delay")
mos("p", "MPDT", 200, 100, WP_LOGIC, 1, "dt", "VSS", "D", "VDD")

# cross-coupled select: a side turns on once the other side's PMOS gate is high
nand3("SP", 0, 400, "dt", "EN", "seln_b", "selp_b", "4 um pull-up opens the PMOS switches quickly",
      "6 um in a 3-high stack drives two 24 um PMOS gates")
nand3("SN", 0, 800, "dn", "EN", "selp_b", "seln_b")

# NMOS gate drivers
inverter("SPD", 800, 400, "selp_b", "selp", WN_DRV, WP_DRV, "drives two NMOS gates and a NAND input")
inverter("SND", 800, 800, "seln_b", "seln", WN_DRV, WP_DRV)

# transmission gates
tgate("PP", 0, 1200, "VREFP", "YP", "selp", "selp_b",
      "NMOS carries the 0.6 V level, 360 Ohm at tt", "PMOS carries the 1.2 V level, 400 Ohm at tt")
tgate("NN", 200, 1200, "VREFN", "YN", "selp", "selp_b")
tgate("NP", 400, 1200, "VREFN", "YP", "seln", "seln_b")
tgate("PN", 600, 1200, "VREFP", "YN", "seln", "seln_b")

# wire load estimates
for i, net in enumerate(["D", "EN", "dn", "dt", "selp_b", "seln_b", "selp", "seln"]):
    sh.wire(f"C{i + 1}", net, CWIRE_LOGIC, at=(1400 + 100 * i, 0))
sh.wire("C9", "YP", CWIRE_OUT, at=(1400, 400))
sh.wire("C10", "YN", CWIRE_OUT, at=(1500, 400))
sh.write()
