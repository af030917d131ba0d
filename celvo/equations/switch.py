"""MOS switch errors from the gm/ID tables: on-resistance, kT/C, charge injection, feedthrough.

Sources: *Advanced analog integrated circuit design (EE-523), Lecture 4*, slides "Speed
Considerations: Complementary Switch", "Channel Charge Injection", "Clock Feedthrough", "kT/C
Noise" and "Charge Injection Cancellation"; *High Precision Analog Circuits Using MOS VLSI
Technology*, sections 3.2 (turn-off of a switch) and 3.5 (kT/C noise).

Signs follow the hold node. An NMOS releases electrons and its gate falls, so both its steps are
negative; a PMOS gives the mirror image.

The lecture's channel charge W*L*Cox*(VDD - Vin - VTH) counts no charge at or below VTH, while a
switch near mid-rail works close to it. We therefore take the channel charge from the model's own
drain and source charges at the switch's bias, and keep the square law beside it for the study.
The on-resistance is the slope of the terminal current at VDS = 0, which holds the drain and
source resistances that the model's gds leaves out.
"""
import math
from dataclasses import dataclass

from celvo import spice, tables

BOLTZMANN = 1.380649e-23
HALVES = {"nfet_01v8": ("nfet_01v8",), "pfet_01v8": ("pfet_01v8",),
          "tg": ("nfet_01v8", "pfet_01v8"),
          "nfet_01v8_lvt": ("nfet_01v8_lvt",), "pfet_01v8_lvt": ("pfet_01v8_lvt",),
          "tg_lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt")}


class SwitchError(ValueError):
    pass


@dataclass
class Half:
    device: str
    vgs_v: float
    vsb_v: float
    vth_v: float
    overdrive_v: float
    conductance_s: float
    q_channel_c: float
    q_square_law_c: float
    cov_f: float
    c_gate_f: float


def _half(device, corner_name, w_um, l_um, nf, vin_v, vck_v, table_dir=None):
    """One transistor of the switch: on at the gate swing VCK, off at the other rail."""
    vdd_v = spice.corner(corner_name).vdd_v
    table = tables.cached_table(device, corner_name, table_dir)
    if device in tables.PMOS:
        # gate at VDD - VCK when on, bulk at VDD
        vgs_v, vsb_v = vin_v - (vdd_v - vck_v), vdd_v - vin_v
    else:
        vgs_v, vsb_v = vck_v - vin_v, vin_v
    # the tables start at VGS = 0; a half whose gate sits at or below its source conducts
    # nothing, but its overlap still couples the clock
    driven = vgs_v > 0
    vgs_v = max(vgs_v, 0.0)
    on = table.small_signal(l_um, w_um, nf, 0.0, vsb_v, vgs_v)
    overdrive_v = vgs_v - on["vth_v"]
    # square law, W L Cox read as the intrinsic gate capacitance, no charge below VTH
    q_square_law_c = on["cgg_intrinsic_f"] * max(overdrive_v, 0.0)
    # conduction and charge go on below VTH, so a half near its threshold keeps both
    conductance_s = table.channel_conductance(l_um, w_um, nf, vsb_v, vgs_v) if driven else 0.0
    # Cov: the overlap alone, taken at VGS = 0, the edge of the grid. A hot low-threshold
    # device still holds channel charge there, and the channel term above counts all of it.
    off = table.small_signal(l_um, w_um, nf, 0.0, vsb_v, 0.0)
    return Half(device, vgs_v, vsb_v, on["vth_v"], overdrive_v, conductance_s,
                on["qch_c"], q_square_law_c, off["cgdo_f"], on["cgg_f"])


def switch(device, corner_name, w_um, l_um, vin_v, ch_f, nf=1, vck_v=None, table_dir=None):
    """Errors of a switch of total width W_UM in NF fingers opening onto C_H at VIN.

    For a transmission gate each half has width W_UM.
    """
    if device not in HALVES:
        raise SwitchError(f"unknown switch '{device}' (known: {', '.join(HALVES)})")
    corner = spice.corner(corner_name)
    vck_v = corner.vdd_v if vck_v is None else vck_v
    if not (ch_f > 0 and math.isfinite(ch_f)):
        raise SwitchError(f"hold capacitance {ch_f!r} F is not positive")
    if not (0 < vck_v <= corner.vdd_v):
        raise SwitchError(f"clock swing {vck_v:g} V is outside 0 to VDD ({corner.vdd_v:g} V)")
    if not (0 <= vin_v <= corner.vdd_v):
        raise SwitchError(f"Vin {vin_v:g} V is outside 0 to VDD ({corner.vdd_v:g} V)")
    halves = [_half(d, corner_name, w_um, l_um, nf, vin_v, vck_v, table_dir) for d in HALVES[device]]
    # a half below threshold still conducts, and its figures stand; only a switch whose every
    # half has its gate at or below its source, or no conduction in the tables, is refused
    if not any(h.conductance_s > 0 for h in halves):
        raise SwitchError(f"the switch does not conduct at {corner_name} at Vin {vin_v:g} V: "
                          f"no half has its gate above its source with conduction in the tables")

    sign = {h.device: (1 if h.device in tables.PMOS else -1) for h in halves}
    conductance_s = sum(h.conductance_s for h in halves)
    cov_f = sum(h.cov_f for h in halves)
    # half the channel charge of each half lands on C_H
    dv_injection_v = sum(sign[h.device] * h.q_channel_c for h in halves) / (2 * ch_f)
    # V_CK W Cov / (W Cov + C_H), every overlap loading the node
    dv_feedthrough_v = sum(sign[h.device] * vck_v * h.cov_f for h in halves) / (cov_f + ch_f)
    temp_k = corner.temp_c + 273.15
    return {
        "ron_ohm": 1 / conductance_s,
        "ktc_uv": math.sqrt(BOLTZMANN * temp_k / ch_f) * 1e6,
        "q_channel_c": sum(h.q_channel_c for h in halves),
        "c_channel_f": sum(h.c_gate_f for h in halves),
        "q_square_law_c": sum(h.q_square_law_c for h in halves),
        "dv_injection_v": dv_injection_v,
        "dv_feedthrough_v": dv_feedthrough_v,
        "dv_step_v": dv_injection_v + dv_feedthrough_v,
        "w_dummy_um": w_um / 2,
        "l_dummy_um": l_um,
        "overdrive_v": max(h.overdrive_v for h in halves),
    }
