"""First integrator: w1 T = 0.2 at 11.264 MHz, R1 = Rd1 = 200 k, C1 = 2.2 pF."""
import sys

from nauta import integrator

integrator(
    "int1", r_in=200e3, r_dac=200e3, c_int=2.2e-12,
    w_in=4.0, note_in="gm near 430 uS at tt: gain over the 400 k load of int2, loop near 25 MHz",
    wire_sum="5f", wire_out="10f",
    loop_break="--loop-break" in sys.argv,
)
