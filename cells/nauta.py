"""Nauta inverter-only OTA and the active-RC integrator around it, shared by int1 and int2.

All six inverters have one length and one pmos/nmos ratio, so their trip points
move together over the corners and the INV3/6 to INV4/5 ratio does not depend on
the process.  Each device is its own instance (no m=), so each gets its own
mismatch draw.
"""

import os

from schematic import Schematic

LENGTH = 2.0  # um: intrinsic gain near 70 at ff_hot, 1.89 V; 1 um leaves the ff_hot gain near 24 dB
RATIO = 4.4  # pmos/nmos width: centres the output common mode between ss_cold 1.71 V and ff_hot 1.89 V
LOAD = 5.0  # (INV3 + INV4) / INV1 width: common-mode gain 0.2, so the 45 mV that VDD/2 moves off 0.9 V adds 9 mV
BOOST = 0.016  # INV3 wider than INV4 by this share: cancels most of the devices' output conductance,
# leaving the stability margin near 0.16 % at ss_cold and 0.75 % at ff_hot
OHM_PER_UM = 1004.6  # res_high_po, 0.35 um wide, typical
SEGMENTS = 4  # each resistor in four equal pieces, for a common-centroid draw
MIM_FF_PER_UM2 = 2.02  # cap_mim_m3_1, typical


def inverter(sch, name, inp, out, wn, note):
    sch.nfet(f"M{name}N", out, inp, "vss", "vss", wn, LENGTH, note)
    sch.pfet(f"M{name}P", out, inp, "vdd", "vdd", round(wn * RATIO, 3), LENGTH, f"{RATIO} x nmos, for a centred trip point")


def resistor(sch, name, a, b, ohms, note):
    length = round(ohms / SEGMENTS / OHM_PER_UM, 3)
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, SEGMENTS)] + [b]
    for i in range(SEGMENTS):
        sch.res(f"{name}{i + 1}", nodes[i], nodes[i + 1], "vss", 0.35, length,
                f"{ohms / 1e3:g} k in {SEGMENTS} pieces of {length} um")


def integrator(name, r_in, r_dac, c_int, w_in, note_in, wire_sum, wire_out, loop_break=False):
    """Inverting differential active-RC integrator:
    (outp - outn) = -(1/(s C)) ((inp - inn)/r_in + (dacp - dacn)/r_dac)
    inp and dacp meet at sump, whose inverter INV1 drives outp through C."""
    ports = ["inp", "inn", "dacp", "dacn", "outp", "outn", "vdd", "vss"]
    # loop_break: the loop benches' view of the same cell, in which the OTA's
    # outputs are the ports otap/otan and the capacitors stay on outp/outn, so a
    # bench can break the loop between them; it is netlisted as NAME_open.
    ota_p, ota_n = ("otap", "otan") if loop_break else ("outp", "outn")
    if loop_break:
        name, ports = f"{name}_open", ports + ["otap", "otan"]
    sch = Schematic(name, ports)
    resistor(sch, "RINP", "inp", "sump", r_in, "input resistor")
    resistor(sch, "RINN", "inn", "sumn", r_in, "input resistor")
    resistor(sch, "RDACP", "dacp", "sump", r_dac, "dac resistor")
    resistor(sch, "RDACN", "dacn", "sumn", r_dac, "dac resistor")
    side = round((c_int * 1e15 / MIM_FF_PER_UM2) ** 0.5, 2)
    sch.mim("CINTP", "sump", "outp", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")
    sch.mim("CINTN", "sumn", "outn", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")

    w_load = LOAD * w_in
    w4 = round(w_load / (2 + BOOST), 3)
    w3 = round(w4 * (1 + BOOST), 3)
    inverter(sch, "INV1", "sump", ota_p, w_in, note_in)
    inverter(sch, "INV2", "sumn", ota_n, w_in, "matched to INV1")
    inverter(sch, "INV3", ota_p, ota_n, w3, f"cross-coupled: {BOOST * 100:g} % wider than INV4, gain boost")
    inverter(sch, "INV6", ota_n, ota_p, w3, "matched to INV3")
    inverter(sch, "INV4", ota_n, ota_n, w4, "diode: with INV3 sets common-mode gain 0.2")
    inverter(sch, "INV5", ota_p, ota_p, w4, "matched to INV4")

    sch.wire_load("CW_SUMP", "sump", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_SUMN", "sumn", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_OUTP", "outp", "vss", wire_out, "estimated wire")
    sch.wire_load("CW_OUTN", "outn", "vss", wire_out, "estimated wire")
    sch.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{name}.sch"))
