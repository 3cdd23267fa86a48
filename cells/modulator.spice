* suisigma modulator: two active-RC integrators, comparator, feedback dac, chopper clock
* bit is high while x2 = x2p - x2n was positive at the last rising clock edge
.subckt modulator inp inn clk vrefp vrefn bit bitb vdd vss

xint1 inp inn d1p d1n x1p x1n x1p x1n ph1 ph2 vdd vss int1
xint2 x1p x1n d2p d2n x2p x2n x2p x2n vdd vss int2
xcmp x2p x2n clk bit bitb vdd vss comparator
xdac bit bitb vrefp vrefn d1p d1n d2p d2n vdd vss dac
xchop clk ph1 ph2 vdd vss chopper_clock

* estimated routing between the blocks
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f
cw_d1p d1p vss 10f
cw_d1n d1n vss 10f
cw_d2p d2p vss 10f
cw_d2n d2n vss 10f
cw_bit bit vss 5f
cw_bitb bitb vss 5f
cw_ph1 ph1 vss 10f
cw_ph2 ph2 vss 10f

.ends modulator
