from nauta import integrator

integrator(
    "int2", r_in=400e3, r_dac=1.6e6, c_int=0.6e-12,
    w_in=1.3, note_in="half of INV1 in int1: only the comparator loads it",
    wire_sum="3f", wire_out="8f",
)
