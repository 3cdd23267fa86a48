# each device is its own instance, so each gets its own mismatch draw
import math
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
MIM_UNITS = 4  # the kit's MIM cell stops at 30 um a side

# drawn cell: INV1/2 in two fingers each for the common-centroid rows.
# Two 1.3 um nmos fingers carry 5 % less than one 2.6 um finger at tt
# (narrow-width effect), so each finger is drawn 1.36 um wide to hold the current.
INPUT_FINGER_NMOS = 1.36
FINGERS = 2  # pmos of every inverter; nmos of INV1/2
GRID = 0.01  # drawn sizes: Magic's extraction prints widths to 0.01 um


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def inverter(sch, name, inp, out, wn, lengths, ratio, note, nmos_fingers=1, pmos_fingers=1, nmos_finger=None):
    wp = round(wn * ratio, 3)
    for finger in range(nmos_fingers):
        suffix = "AB"[finger] if nmos_fingers > 1 else ""
        finger_note = f"{note}; finger {finger + 1} of {nmos_fingers}" if nmos_fingers > 1 else note
        sch.nfet(f"M{name}N{suffix}", out, inp, "vss", "vss", nmos_finger or wn, lengths[0], finger_note)
    for finger in range(pmos_fingers):
        suffix = "AB"[finger] if pmos_fingers > 1 else ""
        width = on_grid(wp / pmos_fingers) if pmos_fingers > 1 else wp
        sch.pfet(f"M{name}P{suffix}", out, inp, "vdd", "vdd", width, lengths[1],
                 f"{ratio} x nmos in {pmos_fingers} fingers" if pmos_fingers > 1 else f"{ratio} x nmos, for a centred trip point")


def resistor(sch, name, a, b, ohms, note, drawn=False):
    length = round(ohms / SEGMENTS / OHM_PER_UM, 3)
    if drawn:
        length = on_grid(length)
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, SEGMENTS)] + [b]
    for i in range(SEGMENTS):
        sch.res(f"{name}{i + 1}", nodes[i], nodes[i + 1], "vss", 0.35, length,
                f"{ohms / 1e3:g} k in {SEGMENTS} pieces of {length} um")


def integrator(name, r_in, r_dac, c_int, w_in, note_in, wire_sum=None, wire_out=None, drawn=False):
    """Inverting differential active-RC integrator:
    (outp - outn) = -(1/(s C)) ((inp - inn)/r_in + (dacp - dacn)/r_dac)
    inp and dacp meet at sump, whose inverter INV1 drives otap; the level
    above joins otap to outp, where C sits, and a loop bench breaks it there."""
    sch = Schematic(name, ["inp", "inn", "dacp", "dacn", "outp", "outn", "otap", "otan", "vdd", "vss"])
    resistor(sch, "RINP", "inp", "sump", r_in, "input resistor", drawn)
    resistor(sch, "RINN", "inn", "sumn", r_in, "input resistor", drawn)
    resistor(sch, "RDACP", "dacp", "sump", r_dac, "dac resistor", drawn)
    resistor(sch, "RDACN", "dacn", "sumn", r_dac, "dac resistor", drawn)
    if drawn:
        side = round((c_int * 1e15 / MIM_FF_PER_UM2 / MIM_UNITS) ** 0.5, 2)
        for unit in range(1, MIM_UNITS + 1):
            sch.mim(f"CINTP{unit}", "sump", "outp", side, side, f"{c_int * 1e12:g} pF in {MIM_UNITS} units; bottom plate on the driven output")
            sch.mim(f"CINTN{unit}", "sumn", "outn", side, side, f"{c_int * 1e12:g} pF in {MIM_UNITS} units; bottom plate on the driven output")
    else:
        side = round((c_int * 1e15 / MIM_FF_PER_UM2) ** 0.5, 2)
        sch.mim("CINTP", "sump", "outp", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")
        sch.mim("CINTN", "sumn", "outn", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")

    w_load = LOAD * w_in * LOAD_LENGTHS[0] / INPUT_LENGTHS[0]
    w4 = round(w_load / (2 + BOOST), 3)
    w3 = round(w4 * (1 + BOOST), 3)
    drawn4 = drawn3 = None
    if drawn:
        # on the grid the nmos boost is 2.04 or 2.25 %; the larger keeps the ff_hot gain
        drawn4 = on_grid(w4)
        drawn3 = round(drawn4 + math.ceil(drawn4 * BOOST / GRID) * GRID, 3)
    # the load nmos stay single fingers: split, they would fall in another model bin
    inputs = dict(nmos_fingers=FINGERS, pmos_fingers=FINGERS, nmos_finger=INPUT_FINGER_NMOS) if drawn else {}
    loads3 = dict(pmos_fingers=FINGERS, nmos_finger=drawn3) if drawn else {}
    loads4 = dict(pmos_fingers=FINGERS, nmos_finger=drawn4) if drawn else {}
    inverter(sch, "INV1", "sump", "otap", w_in, INPUT_LENGTHS, INPUT_RATIO, note_in, **inputs)
    inverter(sch, "INV2", "sumn", "otan", w_in, INPUT_LENGTHS, INPUT_RATIO, "matched to INV1", **inputs)
    inverter(sch, "INV3", "otap", "otan", w3, LOAD_LENGTHS, LOAD_RATIO,
             f"cross-coupled: {BOOST * 100:g} % wider than INV4, gain boost", **loads3)
    inverter(sch, "INV6", "otan", "otap", w3, LOAD_LENGTHS, LOAD_RATIO, "matched to INV3", **loads3)
    inverter(sch, "INV4", "otan", "otan", w4, LOAD_LENGTHS, LOAD_RATIO,
             f"diode: with INV3 sets common-mode gain {1 / LOAD:.2g}", **loads4)
    inverter(sch, "INV5", "otap", "otap", w4, LOAD_LENGTHS, LOAD_RATIO, "matched to INV4", **loads4)

    # the drawn cell's wires come from its extraction
    if not drawn:
        sch.wire_load("CW_SUMP", "sump", "vss", wire_sum, "estimated wire")
        sch.wire_load("CW_SUMN", "sumn", "vss", wire_sum, "estimated wire")
        sch.wire_load("CW_OUTP", "outp", "vss", wire_out, "estimated wire")
        sch.wire_load("CW_OUTN", "outn", "vss", wire_out, "estimated wire")
    sch.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{name}.sch"))
