import os

from schematic import Schematic

NFET = "nfet_01v8"
PFET = "pfet_01v8"

sch = Schematic("dac", ["q", "qb", "vrefp", "vrefn", "d1p", "d1n", "d2p", "d2n", "vdd", "vss"])

# input buffers on vdd
# gp is high while q is high, gn is high while q is low
sch.nfet("MBQ1N", "qi", "q", "vss", "vss", 0.5, 0.15, "about 3 fF on q", model=NFET)  # small input load
sch.pfet("MBQ1P", "qi", "q", "vdd", "vdd", 1.2, 0.15, "about 3 fF on q", model=PFET)  # small input load
sch.nfet("MBQ2N", "gp", "qi", "vss", "vss", 2, 0.15, "drives two leg gates, about 50 fF", model=NFET)  # leg gate drive
sch.pfet("MBQ2P", "gp", "qi", "vdd", "vdd", 5, 0.15, "rise matched to the nmos fall", model=PFET)  # leg gate drive
sch.nfet("MBQB1N", "qbi", "qb", "vss", "vss", 0.5, 0.15, "mirror of MBQ1N", model=NFET)  # small input load
sch.pfet("MBQB1P", "qbi", "qb", "vdd", "vdd", 1.2, 0.15, "mirror of MBQ1P", model=PFET)  # small input load
sch.nfet("MBQB2N", "gn", "qbi", "vss", "vss", 2, 0.15, "mirror of MBQ2N", model=NFET)  # leg gate drive
sch.pfet("MBQB2P", "gn", "qbi", "vdd", "vdd", 5, 0.15, "mirror of MBQ2P", model=PFET)  # leg gate drive

# legs between the references
# the pmos wells sit on vrefp, so the on-resistance has no body effect and does not follow vdd
sch.pfet("MD1PP", "d1p", "gp", "vrefp", "vrefp", 12, 0.15, "under 550 ohm at ss_cold, 0.14 % of Rd1", model=PFET)  # on-resistance
sch.nfet("MD1PN", "d1p", "gp", "vrefn", "vss", 4, 0.15, "under 550 ohm at ss_hot with 0.45 V body bias", model=NFET)  # on-resistance
sch.pfet("MD1NP", "d1n", "gn", "vrefp", "vrefp", 12, 0.15, "matched to MD1PP", model=PFET)  # matched
sch.nfet("MD1NN", "d1n", "gn", "vrefn", "vss", 4, 0.15, "matched to MD1PN", model=NFET)  # matched
sch.pfet("MD2PP", "d2p", "gn", "vrefp", "vrefp", 12, 0.15, "as d1, against the poly capacitance of Rd2", model=PFET)  # edge rate
sch.nfet("MD2PN", "d2p", "gn", "vrefn", "vss", 4, 0.15, "as d1, against the poly capacitance of Rd2", model=NFET)  # edge rate
sch.pfet("MD2NP", "d2n", "gp", "vrefp", "vrefp", 12, 0.15, "matched to MD2PP", model=PFET)  # matched
sch.nfet("MD2NN", "d2n", "gp", "vrefn", "vss", 4, 0.15, "matched to MD2PN", model=NFET)  # matched

# wire loads
for net, value in (("qi", "1f"), ("qbi", "1f"), ("gp", "3f"), ("gn", "3f"),
                   ("d1p", "3f"), ("d1n", "3f"), ("d2p", "3f"), ("d2n", "3f")):
    sch.wire_load(f"CW_{net}", net, "vss", value, "estimated wire")  # estimated wire

sch.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "dac.sch"))
