from nauta import Device, Inverter, Ota, integrator, on_grid

# Widths in um of one finger, on the extraction's 0.01 um grid. Every finger is at least
# 7 um wide, so each device stays in its widest model bin whatever its finger count.
NMOS = "nfet_01v8"  # its trip point drifts less over temperature than the lvt device's
PMOS = "pfet_01v8_lvt"
INPUT_LENGTHS = (7.4, 4.0)  # nmos area for flicker noise; a shorter pmos drifts more
LOAD_LENGTHS = (9.5, 4.4)  # load nmos area for their flicker, load pmos area for the offset
INPUT_NMOS = 28.86  # W/L 4: sets gm1 and with it the int1 loop
LOAD_NMOS = 61.69  # INV4/5: common-mode gain INV1/(INV3 + INV4) near 0.3
INPUT_RATIO = 1.784  # pmos/nmos width: the pmos adds gm, and centres the output common mode
LOAD_RATIO = 1.532  # with INPUT_RATIO, the common mode about VDD/2 between ss_cold and ff_hot
BOOST = 0.005  # INV3/6 wider than INV4/5: stability margin positive from ss_cold to ff_hot
FINGERS = {"input": (2, 4), "load": (4, 4)}  # nmos, pmos


def device(model, width, length, fingers):
    return Device(model, on_grid(width / fingers), length, fingers)


def inverter(nmos_width, lengths, ratio, fingers, note):
    return Inverter(device(NMOS, nmos_width, lengths[0], fingers[0]),
                    device(PMOS, nmos_width * ratio, lengths[1], fingers[1]), note)


ota = Ota(
    input=inverter(INPUT_NMOS, INPUT_LENGTHS, INPUT_RATIO, FINGERS["input"], f"{INPUT_RATIO} x nmos"),
    cross=inverter(LOAD_NMOS * (1 + BOOST), LOAD_LENGTHS, LOAD_RATIO, FINGERS["load"], f"{LOAD_RATIO} x nmos"),
    diode=inverter(LOAD_NMOS, LOAD_LENGTHS, LOAD_RATIO, FINGERS["load"], f"{LOAD_RATIO} x nmos"),
)
common_mode_gain = INPUT_NMOS / INPUT_LENGTHS[0] / (LOAD_NMOS * (2 + BOOST) / LOAD_LENGTHS[0])

integrator(
    "int1", r_in=120e3, r_dac=120e3, c_int=7.333e-12, ota=ota,
    notes={"input": "gm sets the int1 loop; fingers common-centroid",
           "cross": f"cross-coupled: {BOOST * 100:g} % wider than INV4, gain boost",
           "diode": f"diode: with INV3 sets common-mode gain {common_mode_gain:.2g}"},
    drawn=True,
)
