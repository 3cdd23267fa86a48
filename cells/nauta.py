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

# chopper switches, regular vt at minimum length
SWITCH_IN = (10.0, 20.0)  # nmos, pmos: about 1 kohm against the 0.55 pF of the INV1/2 gates
SWITCH_OUT = (20.0, 40.0)  # nmos, pmos: keeps the int1 loop's phase margin above 70 deg at ss_cold


def inverter(sch, name, inp, out, wn, lengths, ratio, note):
    sch.nfet(f"M{name}N", out, inp, "vss", "vss", wn, lengths[0], note)
    sch.pfet(f"M{name}P", out, inp, "vdd", "vdd", round(wn * ratio, 3), lengths[1], f"{ratio} x nmos, for a centred trip point")


def switch(sch, name, a, b, phase, size, note):
    sch.nfet(f"M{name}N", a, phase, b, "vss", size[0], 0.15, note, model="nfet_01v8")
    sch.pfet(f"M{name}P", a, f"{phase}b", b, "vdd", size[1], 0.15, note, model="pfet_01v8")


def resistor(sch, name, a, b, ohms, note):
    length = round(ohms / SEGMENTS / OHM_PER_UM, 3)
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, SEGMENTS)] + [b]
    for i in range(SEGMENTS):
        sch.res(f"{name}{i + 1}", nodes[i], nodes[i + 1], "vss", 0.35, length,
                f"{ohms / 1e3:g} k in {SEGMENTS} pieces of {length} um")


def integrator(name, r_in, r_dac, c_int, w_in, note_in, wire_sum, wire_out, scale=1.0, chopped=False):
    """Inverting differential active-RC integrator:
    (outp - outn) = -(1/(s C)) ((inp - inn)/r_in + (dacp - dacn)/r_dac)
    inp and dacp meet at sump, whose inverter INV1 drives otap, and the level
    above joins otap to outp, where C sits."""
    ports = ["inp", "inn", "dacp", "dacn", "outp", "outn", "otap", "otan"]
    ports += ["ph1", "ph2", "vdd", "vss"] if chopped else ["vdd", "vss"]
    sch = Schematic(name, ports)
    resistor(sch, "RINP", "inp", "sump", r_in, "input resistor")
    resistor(sch, "RINN", "inn", "sumn", r_in, "input resistor")
    resistor(sch, "RDACP", "dacp", "sump", r_dac, "dac resistor")
    resistor(sch, "RDACN", "dacn", "sumn", r_dac, "dac resistor")
    side = round((c_int * 1e15 / MIM_FF_PER_UM2) ** 0.5, 2)
    sch.mim("CINTP", "sump", "outp", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")
    sch.mim("CINTN", "sumn", "outn", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")

    # the chopped OTA sits between CHi (sump/sumn to gp/gn) and CHo (op/on to otap/otan)
    gate_p, gate_n, ota_p, ota_n = ("gp", "gn", "op", "on") if chopped else ("sump", "sumn", "otap", "otan")
    if chopped:
        for phase in ("ph1", "ph2"):
            sch.nfet(f"M{phase.upper()}BN", f"{phase}b", phase, "vss", "vss", 0.42, 0.15,
                     "complement for the switch pmos, minimum", model="nfet_01v8")
            sch.pfet(f"M{phase.upper()}BP", f"{phase}b", phase, "vdd", "vdd", 0.84, 0.15,
                     "complement for the switch pmos, minimum", model="pfet_01v8")
        switch(sch, "CHI1", "sump", "gp", "ph1", SWITCH_IN, "input chopper, straight")
        switch(sch, "CHI2", "sumn", "gn", "ph1", SWITCH_IN, "input chopper, straight")
        switch(sch, "CHI3", "sump", "gn", "ph2", SWITCH_IN, "input chopper, crossed")
        switch(sch, "CHI4", "sumn", "gp", "ph2", SWITCH_IN, "input chopper, crossed")
        switch(sch, "CHO1", "op", "otap", "ph1", SWITCH_OUT, "output chopper, straight")
        switch(sch, "CHO2", "on", "otan", "ph1", SWITCH_OUT, "output chopper, straight")
        switch(sch, "CHO3", "op", "otan", "ph2", SWITCH_OUT, "output chopper, crossed")
        switch(sch, "CHO4", "on", "otap", "ph2", SWITCH_OUT, "output chopper, crossed")

    def sized(lengths):
        return tuple(round(length * scale, 3) for length in lengths)

    input_lengths, load_lengths = sized(INPUT_LENGTHS), sized(LOAD_LENGTHS)
    w_in = round(w_in * scale, 3)
    w_load = LOAD * w_in * load_lengths[0] / input_lengths[0]
    w4 = round(w_load / (2 + BOOST), 3)
    w3 = round(w4 * (1 + BOOST), 3)
    inverter(sch, "INV1", gate_p, ota_p, w_in, input_lengths, INPUT_RATIO, note_in)
    inverter(sch, "INV2", gate_n, ota_n, w_in, input_lengths, INPUT_RATIO, "matched to INV1")
    inverter(sch, "INV3", ota_p, ota_n, w3, load_lengths, LOAD_RATIO,
             f"cross-coupled: {BOOST * 100:g} % wider than INV4, gain boost")
    inverter(sch, "INV6", ota_n, ota_p, w3, load_lengths, LOAD_RATIO, "matched to INV3")
    inverter(sch, "INV4", ota_n, ota_n, w4, load_lengths, LOAD_RATIO,
             f"diode: with INV3 sets common-mode gain {1 / LOAD:.2g}")
    inverter(sch, "INV5", ota_p, ota_p, w4, load_lengths, LOAD_RATIO, "matched to INV4")

    sch.wire_load("CW_SUMP", "sump", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_SUMN", "sumn", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_OUTP", "outp", "vss", wire_out, "estimated wire")
    sch.wire_load("CW_OUTN", "outn", "vss", wire_out, "estimated wire")
    sch.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{name}.sch"))
