# each device is its own instance, so each gets its own mismatch draw
import os

from schematic import Schematic

# lengths in um, nmos then pmos
# a short narrow nmos moves the trip point least from ss_cold to ff_hot (about 105 mV
# against 120 mV at 2 um), and that buys the common-mode gain the ff_hot gain needs
INPUT_LENGTHS = (1.0, 2.5)  # pmos long: at ff_hot it carries twice the nmos current
INPUT_RATIO = 10.1  # pmos/nmos width of INV1/2, for a centred trip point
LOAD_LENGTHS = (1.0, 2.25)  # pmos as long as the int1 loop's bandwidth allows
LOAD_RATIO = 9.2  # pmos/nmos width of INV3..6: centres the output common mode between ss_cold and ff_hot
LOAD = 3.8  # (INV3 + INV4) / INV1 in nmos W/L: common-mode gain 0.26, the most the 80 mV CM rows allow
BOOST = 0.0212  # INV3 wider than INV4 by this share: cancels most of the output conductance,
# leaving the stability margin near 0.11 % at ss_cold and 0.78 % at ff_hot
OHM_PER_UM = 1004.6  # res_high_po, 0.35 um wide, typical
SEGMENTS = 4  # each resistor in four equal pieces, for a common-centroid draw
MIM_FF_PER_UM2 = 2.02  # cap_mim_m3_1, typical


def inverter(sch, name, inp, out, wn, lengths, ratio, note):
    sch.nfet(f"M{name}N", out, inp, "vss", "vss", wn, lengths[0], note)
    sch.pfet(f"M{name}P", out, inp, "vdd", "vdd", round(wn * ratio, 3), lengths[1], f"{ratio} x nmos, for a centred trip point")


def resistor(sch, name, a, b, ohms, note):
    length = round(ohms / SEGMENTS / OHM_PER_UM, 3)
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, SEGMENTS)] + [b]
    for i in range(SEGMENTS):
        sch.res(f"{name}{i + 1}", nodes[i], nodes[i + 1], "vss", 0.35, length,
                f"{ohms / 1e3:g} k in {SEGMENTS} pieces of {length} um")


def integrator(name, r_in, r_dac, c_int, w_in, note_in, wire_sum, wire_out):
    """Inverting differential active-RC integrator:
    (outp - outn) = -(1/(s C)) ((inp - inn)/r_in + (dacp - dacn)/r_dac)
    inp and dacp meet at sump, whose inverter INV1 drives otap; the level
    above joins otap to outp, where C sits, and a loop bench breaks it there."""
    sch = Schematic(name, ["inp", "inn", "dacp", "dacn", "outp", "outn", "otap", "otan", "vdd", "vss"])
    resistor(sch, "RINP", "inp", "sump", r_in, "input resistor")
    resistor(sch, "RINN", "inn", "sumn", r_in, "input resistor")
    resistor(sch, "RDACP", "dacp", "sump", r_dac, "dac resistor")
    resistor(sch, "RDACN", "dacn", "sumn", r_dac, "dac resistor")
    side = round((c_int * 1e15 / MIM_FF_PER_UM2) ** 0.5, 2)
    sch.mim("CINTP", "sump", "outp", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")
    sch.mim("CINTN", "sumn", "outn", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")

    w_load = LOAD * w_in * LOAD_LENGTHS[0] / INPUT_LENGTHS[0]
    w4 = round(w_load / (2 + BOOST), 3)
    w3 = round(w4 * (1 + BOOST), 3)
    inverter(sch, "INV1", "sump", "otap", w_in, INPUT_LENGTHS, INPUT_RATIO, note_in)
    inverter(sch, "INV2", "sumn", "otan", w_in, INPUT_LENGTHS, INPUT_RATIO, "matched to INV1")
    inverter(sch, "INV3", "otap", "otan", w3, LOAD_LENGTHS, LOAD_RATIO,
             f"cross-coupled: {BOOST * 100:g} % wider than INV4, gain boost")
    inverter(sch, "INV6", "otan", "otap", w3, LOAD_LENGTHS, LOAD_RATIO, "matched to INV3")
    inverter(sch, "INV4", "otan", "otan", w4, LOAD_LENGTHS, LOAD_RATIO,
             f"diode: with INV3 sets common-mode gain {1 / LOAD:.2g}")
    inverter(sch, "INV5", "otap", "otap", w4, LOAD_LENGTHS, LOAD_RATIO, "matched to INV4")

    sch.wire_load("CW_SUMP", "sump", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_SUMN", "sumn", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_OUTP", "outp", "vss", wire_out, "estimated wire")
    sch.wire_load("CW_OUTN", "outn", "vss", wire_out, "estimated wire")
    sch.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{name}.sch"))
