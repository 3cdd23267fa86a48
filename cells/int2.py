from nauta import Device, Inverter, Ota, integrator

# lengths in um
# a short narrow nmos moves the trip point least from ss_cold to ff_hot (about 105 mV
# against 120 mV at 2 um), and that buys the common-mode gain the ff_hot gain needs
INPUT_NMOS = 1.3
INPUT_LENGTHS = (1.0, 2.5)  # pmos long: at ff_hot it carries twice the nmos current
INPUT_RATIO = 10.1  # pmos/nmos width of INV1/2, for a centred trip point
LOAD_LENGTHS = (1.0, 2.25)  # pmos as long as the int1 loop's bandwidth allows
LOAD_RATIO = 9.2  # pmos/nmos width of INV3..6: centres the output common mode between ss_cold and ff_hot
LOAD = 3.8  # (INV3 + INV4) / INV1 in nmos W/L: common-mode gain 0.26, the most the 80 mV CM rows allow
BOOST = 0.0212  # INV3 wider than INV4 by this share: cancels most of the output conductance,
# leaving the stability margin near 0.11 % at ss_cold and 0.78 % at ff_hot


def lvt(wn, lengths, ratio):
    return (Device("nfet_01v8_lvt", wn, lengths[0]),
            Device("pfet_01v8_lvt", round(wn * ratio, 3), lengths[1]))


w_load = LOAD * INPUT_NMOS * LOAD_LENGTHS[0] / INPUT_LENGTHS[0]
w4 = round(w_load / (2 + BOOST), 3)
w3 = round(w4 * (1 + BOOST), 3)
ota = Ota(
    input=Inverter(*lvt(INPUT_NMOS, INPUT_LENGTHS, INPUT_RATIO), f"{INPUT_RATIO} x nmos, for a centred trip point"),
    cross=Inverter(*lvt(w3, LOAD_LENGTHS, LOAD_RATIO), f"{LOAD_RATIO} x nmos, for a centred trip point"),
    diode=Inverter(*lvt(w4, LOAD_LENGTHS, LOAD_RATIO), f"{LOAD_RATIO} x nmos, for a centred trip point"),
)

# The modulator's input reaches the summing nodes reversed through r_forward = r_dac,
# so the integrators carry only the loop's error and not the signal, and C is
# twice the first cut's to halve x2's swing; both keep the OTAs in their linear range at ff_hot.
integrator(
    "int2", r_in=400e3, r_dac=1.43e6, r_forward=1.43e6, c_int=1.2e-12, ota=ota,
    notes={"input": "half of INV1 in int1: only the comparator loads it",
           "cross": f"cross-coupled: {BOOST * 100:g} % wider than INV4, gain boost",
           "diode": f"diode: with INV3 sets common-mode gain {1 / LOAD:.2g}"},
    wire_sum="3f", wire_out="8f",
)
