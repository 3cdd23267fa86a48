from nauta import integrator

integrator(
    "int1", r_in=400e3, r_dac=400e3, c_int=2.2e-12,
    w_in=2.6, note_in="gm near 500 uS at tt: loop near 41 MHz, OTA near 530 uA",
    drawn=True,
)
