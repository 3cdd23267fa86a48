# each device is its own instance, so each gets its own mismatch draw
import os
from dataclasses import dataclass

from schematic import Schematic

OHM_PER_UM = 1004.6  # res_high_po, 0.35 um wide, typical
SEGMENTS = 4  # each resistor in four equal pieces, for a common-centroid draw
MIM_FF_PER_UM2 = 2.02  # cap_mim_m3_1, typical


@dataclass(frozen=True)
class Device:
    model: str
    width: float  # of one finger
    length: float
    fingers: int = 1


@dataclass(frozen=True)
class Inverter:
    nmos: Device
    pmos: Device
    note: str


@dataclass(frozen=True)
class Ota:
    """INV1/2 set gm, INV4/5 set the common mode, INV3/6 cancel the output conductance."""
    input: Inverter
    cross: Inverter
    diode: Inverter


def inverter(sch, name, inp, out, sizes, note):
    for kind, device in (("N", sizes.nmos), ("P", sizes.pmos)):
        place = sch.nfet if kind == "N" else sch.pfet
        rail = "vss" if kind == "N" else "vdd"
        for finger in range(device.fingers):
            suffix = "ABCD"[finger] if device.fingers > 1 else ""
            text = note if kind == "N" else sizes.note
            if device.fingers > 1:
                text = f"{text}; finger {finger + 1} of {device.fingers}"
            place(f"M{name}{kind}{suffix}", out, inp, rail, rail, device.width, device.length, text, model=device.model)


def resistor(sch, name, a, b, ohms, note):
    length = round(ohms / SEGMENTS / OHM_PER_UM, 3)
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, SEGMENTS)] + [b]
    for i in range(SEGMENTS):
        sch.res(f"{name}{i + 1}", nodes[i], nodes[i + 1], "vss", 0.35, length,
                f"{ohms / 1e3:g} k in {SEGMENTS} pieces of {length} um")


def integrator(name, r_in, r_dac, r_forward, c_int, ota, notes, wire_sum, wire_out):
    """Inverting differential active-RC integrator:
    (outp - outn) = -(1/(s C)) ((inp - inn)/r_in + (dacp - dacn)/r_dac + (fwdp - fwdn)/r_forward)
    inp, dacp and fwdp meet at sump, whose inverter INV1 drives otap; the level
    above joins otap to outp, where C sits, and a loop bench breaks it there."""
    sch = Schematic(name, ["inp", "inn", "dacp", "dacn", "fwdp", "fwdn", "outp", "outn", "otap", "otan", "vdd", "vss"])
    resistor(sch, "RINP", "inp", "sump", r_in, "input resistor")
    resistor(sch, "RINN", "inn", "sumn", r_in, "input resistor")
    resistor(sch, "RDACP", "dacp", "sump", r_dac, "dac resistor")
    resistor(sch, "RDACN", "dacn", "sumn", r_dac, "dac resistor")
    resistor(sch, "RFWDP", "fwdp", "sump", r_forward, "forward resistor, equal to the dac's")
    resistor(sch, "RFWDN", "fwdn", "sumn", r_forward, "forward resistor, equal to the dac's")
    side = round((c_int * 1e15 / MIM_FF_PER_UM2) ** 0.5, 2)
    sch.mim("CINTP", "sump", "outp", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")
    sch.mim("CINTN", "sumn", "outn", side, side, f"{c_int * 1e12:g} pF; bottom plate on the driven output")

    inverter(sch, "INV1", "sump", "otap", ota.input, notes["input"])
    inverter(sch, "INV2", "sumn", "otan", ota.input, "matched to INV1")
    inverter(sch, "INV3", "otap", "otan", ota.cross, notes["cross"])
    inverter(sch, "INV6", "otan", "otap", ota.cross, "matched to INV3")
    inverter(sch, "INV4", "otan", "otan", ota.diode, notes["diode"])
    inverter(sch, "INV5", "otap", "otap", ota.diode, "matched to INV4")

    sch.wire_load("CW_SUMP", "sump", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_SUMN", "sumn", "vss", wire_sum, "estimated wire")
    sch.wire_load("CW_OUTP", "outp", "vss", wire_out, "estimated wire")
    sch.wire_load("CW_OUTN", "outn", "vss", wire_out, "estimated wire")
    sch.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{name}.sch"))
