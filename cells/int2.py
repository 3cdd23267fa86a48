"""Second integrator: R2 = 400 k, Rd2 = 800 k, C2 = 0.6 pF (c = 0.5 for the inner dac path)."""
import sys

from nauta import integrator

integrator(
    "int2", r_in=400e3, r_dac=800e3, c_int=0.6e-12,
    w_in=2.0, note_in="half of INV1 in int1: only the comparator loads it",
    wire_sum="3f", wire_out="8f",
    loop_break="--loop-break" in sys.argv,
)
