import os

from schematic import Schematic

NFET = "nfet_01v8"
PFET = "pfet_01v8"

sch = Schematic("comparator", ["inp", "inn", "clk", "q", "qb", "vdd", "vss"])

# clock buffer
sch.nfet("MCK1N", "clkb", "clk", "vss", "vss", 0.5, 0.15, "small load on the clk port", model=NFET)  # small clk load
sch.pfet("MCK1P", "clkb", "clk", "vdd", "vdd", 1, 0.15, "small load on the clk port", model=PFET)  # small clk load
sch.nfet("MCK2N", "clki", "clkb", "vss", "vss", 1, 0.15, "drives tail, reset and latch gates, about 15 fF", model=NFET)  # 15 fF load
sch.pfet("MCK2P", "clki", "clkb", "vdd", "vdd", 2, 0.15, "drives tail, reset and latch gates, about 15 fF", model=PFET)  # 15 fF load

# strongarm input pair and tail
# the pair is lvt to keep its overdrive at 0.8 V common mode, 1.71 V and 0 C
sch.nfet("MTAIL", "tail", "clki", "vss", "vss", 1, 0.15, "weak enough for a longer integration phase", model=NFET)  # integration time
sch.nfet("MINP", "fn", "inp", "tail", "vss", 2, 0.5, "lvt for overdrive at 0.8 V; 1 um2 for 5.5 mV sigma and moderate kickback")  # lvt, 1 um2
sch.nfet("MINN", "fp", "inn", "tail", "vss", 2, 0.5, "matched to MINP")  # matched pair

# strongarm regenerative latch
sch.nfet("MLATN1", "outn", "outp", "fn", "vss", 1, 0.15, "minimum length for a short regeneration time", model=NFET)  # fast regeneration
sch.nfet("MLATN2", "outp", "outn", "fp", "vss", 1, 0.15, "matched to MLATN1", model=NFET)  # matched
sch.pfet("MLATP1", "outn", "outp", "vdd", "vdd", 1, 0.15, "minimum length for a short regeneration time", model=PFET)  # fast regeneration
sch.pfet("MLATP2", "outp", "outn", "vdd", "vdd", 1, 0.15, "matched to MLATP1", model=PFET)  # matched

# reset to vdd while clk is low
sch.pfet("MRSTO1", "outn", "clki", "vdd", "vdd", 0.5, 0.15, "precharges about 10 fF in under 1 ns", model=PFET)  # output reset
sch.pfet("MRSTO2", "outp", "clki", "vdd", "vdd", 0.5, 0.15, "matched to MRSTO1", model=PFET)  # output reset
sch.pfet("MRSTI1", "fn", "clki", "vdd", "vdd", 0.5, 0.15, "clears the last decision from the inner node", model=PFET)  # inner reset
sch.pfet("MRSTI2", "fp", "clki", "vdd", "vdd", 0.5, 0.15, "matched to MRSTI1", model=PFET)  # inner reset

# output buffers
# both sit in the same state at every rising edge, so the strongarm sees equal loads whatever it decided last;
# their low trip point keeps them still while both outputs dip together
sch.nfet("MBN1", "on_b", "outn", "vss", "vss", 1, 0.15, "strong nmos for a low trip point", model=NFET)  # low trip point
sch.pfet("MBN2", "on_b", "outn", "vdd", "vdd", 0.42, 0.15, "minimum pmos for a low trip point", model=PFET)  # low trip point
sch.nfet("MBP1", "op_b", "outp", "vss", "vss", 1, 0.15, "matched to MBN1", model=NFET)  # matched
sch.pfet("MBP2", "op_b", "outp", "vdd", "vdd", 0.42, 0.15, "matched to MBN2", model=PFET)  # matched
sch.nfet("MBN3", "s_n", "on_b", "vss", "vss", 0.5, 0.15, "drives one nand input", model=NFET)  # nand drive
sch.pfet("MBN4", "s_n", "on_b", "vdd", "vdd", 1, 0.15, "drives one nand input", model=PFET)  # nand drive
sch.nfet("MBP3", "r_n", "op_b", "vss", "vss", 0.5, 0.15, "matched to MBN3", model=NFET)  # matched
sch.pfet("MBP4", "r_n", "op_b", "vdd", "vdd", 1, 0.15, "matched to MBN4", model=PFET)  # matched

# sr latch of nands, holds the decision through the reset phase
sch.pfet("MSRP1", "sr_q", "s_n", "vdd", "vdd", 1, 0.15, "set pull-up", model=PFET)  # set
sch.pfet("MSRP2", "sr_q", "sr_qb", "vdd", "vdd", 1, 0.15, "cross-coupled pull-up", model=PFET)  # feedback
sch.nfet("MSRN1", "sr_q", "s_n", "srx1", "vss", 1, 0.15, "set input on the top device", model=NFET)  # set
sch.nfet("MSRN2", "srx1", "sr_qb", "vss", "vss", 1, 0.15, "cross-coupled pull-down", model=NFET)  # feedback
sch.pfet("MSRP3", "sr_qb", "r_n", "vdd", "vdd", 1, 0.15, "mirror of MSRP1", model=PFET)  # reset
sch.pfet("MSRP4", "sr_qb", "sr_q", "vdd", "vdd", 1, 0.15, "mirror of MSRP2", model=PFET)  # feedback
sch.nfet("MSRN3", "sr_qb", "r_n", "srx2", "vss", 1, 0.15, "mirror of MSRN1", model=NFET)  # reset
sch.nfet("MSRN4", "srx2", "sr_q", "vss", "vss", 1, 0.15, "mirror of MSRN2", model=NFET)  # feedback


def retiming_latch(tag, data, out):
    # transparent while clk is low, so out moves only just after the falling edge
    mid, keep, px, nx, fpx, fnx = (f"{tag}_{n}" for n in ("m", "k", "px", "nx", "fpx", "fnx"))
    sch.pfet(f"MR{tag}1", px, data, "vdd", "vdd", 1, 0.15, "input clocked inverter", model=PFET)  # input stage
    sch.pfet(f"MR{tag}2", mid, "clki", px, "vdd", 1, 0.15, "input enable, off while clk is high", model=PFET)  # input enable
    sch.nfet(f"MR{tag}3", mid, "clkb", nx, "vss", 0.5, 0.15, "input enable, off while clk is high", model=NFET)  # input enable
    sch.nfet(f"MR{tag}4", nx, data, "vss", "vss", 0.5, 0.15, "input clocked inverter", model=NFET)  # input stage
    sch.pfet(f"MR{tag}5", keep, mid, "vdd", "vdd", 0.5, 0.15, "keeper inverter", model=PFET)  # keeper
    sch.nfet(f"MR{tag}6", keep, mid, "vss", "vss", 0.42, 0.15, "keeper inverter", model=NFET)  # keeper
    sch.pfet(f"MR{tag}7", fpx, keep, "vdd", "vdd", 0.5, 0.15, "feedback clocked inverter", model=PFET)  # feedback
    sch.pfet(f"MR{tag}8", mid, "clkb", fpx, "vdd", 0.5, 0.15, "feedback enable, on while clk is high", model=PFET)  # feedback enable
    sch.nfet(f"MR{tag}9", mid, "clki", fnx, "vss", 0.42, 0.15, "feedback enable, on while clk is high", model=NFET)  # feedback enable
    sch.nfet(f"MR{tag}10", fnx, keep, "vss", "vss", 0.42, 0.15, "feedback clocked inverter", model=NFET)  # feedback
    sch.pfet(f"MR{tag}11", out, mid, "vdd", "vdd", 2, 0.15, "drives the dac buffers, about 10 fF", model=PFET)  # output
    sch.nfet(f"MR{tag}12", out, mid, "vss", "vss", 1, 0.15, "drives the dac buffers, about 10 fF", model=NFET)  # output


# retiming latches
retiming_latch("lq", "sr_q", "q")
retiming_latch("lqb", "sr_qb", "qb")

# wire loads
for net, value in (("fn", "1f"), ("fp", "1f"), ("outn", "2f"), ("outp", "2f"),
                   ("on_b", "1f"), ("op_b", "1f"), ("s_n", "1f"), ("r_n", "1f"),
                   ("sr_q", "2f"), ("sr_qb", "2f"), ("clki", "5f"), ("clkb", "3f"),
                   ("q", "3f"), ("qb", "3f")):
    sch.wire_load(f"CW_{net}", net, "vss", value, "estimated wire")  # estimated wire

sch.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "comparator.sch"))
