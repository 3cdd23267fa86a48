* suisigma modulator: two active-RC integrators, comparator, feedback dac
* bit is high while x2 = x2p - x2n was positive at the last rising clock edge
* each integrator's OTA outputs (otap, otan) join its capacitors here, where the loop benches break the loop
.subckt modulator inp inn clk vrefp vrefn bit bitb vdd vss

xint1 inp inn d1p d1n x1p x1n x1p x1n vdd vss int1
xint2 x1p x1n d2p d2n inn inp x2p x2n x2p x2n vdd vss int2
xcmp x2p x2n clk bit bitb vdd vss comparator
xdac bit bitb vrefp vrefn d1p d1n d2p d2n vdd vss dac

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

.ends modulator
