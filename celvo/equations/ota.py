"""Folded-cascode OTA of scia on the gm/ID tables: operating point, gain, GBW, poles, noise.

The operating point follows the bias chain of the cell (designs/scia/xschem/ota.sch): MB1 takes
IBIAS, MB2, MB4 and MTAIL copy its gate voltage, the diodes MB3, MB5 and MB7 set vbp, vbpc and
vbnc, and each copy's current is read at its own drain voltage, so channel-length modulation
shortens the copies as it does in the cell. The output common mode is held at VCM by the CMFB.

Small-signal results are the standard ones for a folded cascode (*High Precision Analog Circuits
Using MOS VLSI Technology*, section 4.4.1, and section 2.1 for the noise of a MOS amplifier).
"""
import math
from dataclasses import dataclass, field

from celvo import spice, tables

BOLTZMANN = 1.380649e-23
DEVICES = ["M1", "M2", "MTAIL", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10",
           "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7"]
ITERATIONS = 60
PM_MIN_DEG = 60.0


class OtaError(ValueError):
    pass


@dataclass
class Side:
    """Node voltages and small-signal figures of one half at one output voltage."""
    vout_v: float
    nodes: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)


class Ota:
    def __init__(self, sizing, corner_name, vcm_v=0.9, table_dir=None):
        missing = [d for d in DEVICES if d not in sizing.get("devices", {})]
        if missing:
            raise OtaError(f"sizing has no {', '.join(missing)}")
        self.sizing = sizing
        self.devices = sizing["devices"]
        try:
            self.ibias_a = float(sizing["ibias_a"])
        except (KeyError, TypeError, ValueError):
            raise OtaError("sizing has no numeric ibias_a") from None
        self.corner = spice.corner(corner_name)
        self.vdd_v = self.corner.vdd_v
        self.vcm_v = vcm_v
        self.table_dir = table_dir
        self._sides = {}
        self._known = {}

    # -----------------------------------------------------------------------------------------
    # Devices

    def _table(self, name):
        return tables.cached_table(self.devices[name]["type"], self.corner.name, self.table_dir)

    def _geometry(self, name):
        d = self.devices[name]
        return d["l_um"], d["w_um"], d["nf"]

    def current(self, name, vgs, vds, vsb):
        """Drain current of device NAME (magnitudes for PMOS); biases clipped into the grid."""
        key = ("current", name, vgs, vds, vsb)
        if key not in self._known:
            l_um, w_um, nf = self._geometry(name)
            vgs, vds, vsb = (_clip(v, axis) for v, axis in
                             ((vgs, tables.VGS), (vds, tables.VDS), (vsb, tables.VSB)))
            self._known[key] = self._table(name).current(l_um, w_um, nf, vds, vsb, vgs)
        return self._known[key]

    def vgs_for(self, name, id_a, vds, vsb, diode=False):
        """VGS at which device NAME carries ID_A; a diode has VDS = VGS."""
        # the bias chain does not depend on the output, so every operating point repeats it
        key = ("vgs", name, id_a, vds, vsb, diode)
        if key not in self._known:
            l_um, w_um, nf = self._geometry(name)
            vds, vsb = _clip(vds, tables.VDS), _clip(vsb, tables.VSB)
            try:
                self._known[key] = self._table(name).vgs_for_current(l_um, w_um, nf, id_a, vds,
                                                                     vsb, diode)
            except tables.TableError as e:
                raise OtaError(f"{name}: {e}") from None
        return self._known[key]

    def small_signal(self, name, vgs, vds, vsb):
        l_um, w_um, nf = self._geometry(name)
        for label, value, axis in (("VGS", vgs, tables.VGS), ("VDS", vds, tables.VDS),
                                   ("VSB", vsb, tables.VSB)):
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise OtaError(f"{name}: {label} {value:.3f} V is outside the tables at "
                               f"{self.corner.name} (the device has no headroom)")
        out = self._table(name).small_signal(l_um, w_um, nf, vds, vsb, vgs)
        out["vds_v"], out["vsb_v"] = vds, vsb
        out["margin_v"] = vds - out["vdsat_v"]
        return out

    # -----------------------------------------------------------------------------------------
    # Operating point

    def solve(self, vout_v=None):
        """Node voltages and device figures of one half with its output at VOUT_V."""
        vout_v = self.vcm_v if vout_v is None else vout_v
        if vout_v not in self._sides:
            self._sides[vout_v] = self._solve(vout_v)
        return self._sides[vout_v]

    def _solve(self, vout_v):
        vdd = self.vdd_v
        n = {"vbp": vdd - 0.7, "vbpc": vdd - 1.2, "vbnc": 1.0, "tail": 0.3, "x1": vdd - 0.3,
             "y1": 0.3}
        for _ in range(ITERATIONS):
            old = dict(n)
            v_ibias = self.vgs_for("MB1", self.ibias_a, 0, 0, diode=True)
            i_mb2 = self.current("MB2", v_ibias, n["vbp"], 0)
            vsg_mb3 = self.vgs_for("MB3", i_mb2, 0, 0, diode=True)
            n["vbp"] = vdd - vsg_mb3
            i_mb4 = self.current("MB4", v_ibias, n["vbpc"], 0)
            vsg_mb5 = self.vgs_for("MB5", i_mb4, 0, 0, diode=True)
            n["vbpc"] = vdd - vsg_mb5
            i_mb6 = self.current("MB6", vsg_mb3, vdd - n["vbnc"], 0)
            n["vbnc"] = self.vgs_for("MB7", i_mb6, 0, 0, diode=True)
            i_tail = self.current("MTAIL", v_ibias, n["tail"], 0)
            vgs1 = self.vgs_for("M1", i_tail / 2, n["x1"] - n["tail"], n["tail"])
            n["tail"] = self.vcm_v - vgs1
            i_m3 = self.current("M3", vsg_mb3, vdd - n["x1"], 0)
            i_branch = i_m3 - i_tail / 2
            if i_branch <= 0:
                raise OtaError(f"the cascode branch is starved at {self.corner.name}: M3 gives "
                               f"{i_m3 * 1e6:.3g} uA against {i_tail * 5e5:.3g} uA of M1")
            vsg5 = self.vgs_for("M5", i_branch, n["x1"] - vout_v, vdd - n["x1"])
            n["x1"] = n["vbpc"] + vsg5
            vgs7 = self.vgs_for("M7", i_branch, vout_v - n["y1"], n["y1"])
            n["y1"] = n["vbnc"] - vgs7
            vgs9 = self.vgs_for("M9", i_branch, n["y1"], 0)
            n["vcmfb"] = vgs9
            n["ibias"] = v_ibias
            if all(abs(n[k] - old.get(k, 1e9)) < 1e-7 for k in old):
                break
        else:
            raise OtaError(f"operating point did not settle in {ITERATIONS} iterations")

        side = Side(vout_v, n)
        d = side.devices
        d["MB1"] = self.small_signal("MB1", v_ibias, v_ibias, 0)
        d["MB2"] = self.small_signal("MB2", v_ibias, n["vbp"], 0)
        d["MB3"] = self.small_signal("MB3", vsg_mb3, vsg_mb3, 0)
        d["MB4"] = self.small_signal("MB4", v_ibias, n["vbpc"], 0)
        d["MB5"] = self.small_signal("MB5", vsg_mb5, vsg_mb5, 0)
        d["MB6"] = self.small_signal("MB6", vsg_mb3, vdd - n["vbnc"], 0)
        d["MB7"] = self.small_signal("MB7", n["vbnc"], n["vbnc"], 0)
        d["MTAIL"] = self.small_signal("MTAIL", v_ibias, n["tail"], 0)
        d["M1"] = self.small_signal("M1", vgs1, n["x1"] - n["tail"], n["tail"])
        d["M3"] = self.small_signal("M3", vsg_mb3, vdd - n["x1"], 0)
        d["M5"] = self.small_signal("M5", vsg5, n["x1"] - vout_v, vdd - n["x1"])
        d["M7"] = self.small_signal("M7", vgs7, vout_v - n["y1"], n["y1"])
        d["M9"] = self.small_signal("M9", vgs9, n["y1"], 0)
        n["i_tail_a"], n["i_m3_a"], n["i_branch_a"] = i_tail, i_m3, i_branch
        # IBIAS is fed from VDD in scia, so it counts too
        n["idd_a"] = i_m3 * 2 + i_mb2 + i_mb4 + i_mb6 + self.ibias_a
        return side

    # -----------------------------------------------------------------------------------------
    # Small-signal figures

    @staticmethod
    def rout(side):
        """Output resistance of one half: PMOS cascode up, NMOS cascode down, in parallel."""
        m1, m3, m5, m7, m9 = (side.devices[k] for k in ("M1", "M3", "M5", "M7", "M9"))
        r_up = (m5["gm_s"] + m5["gmbs_s"]) / m5["gds_s"] / (m1["gds_s"] + m3["gds_s"]) + 1 / m5["gds_s"]
        r_down = (m7["gm_s"] + m7["gmbs_s"]) / m7["gds_s"] / m9["gds_s"] + 1 / m7["gds_s"]
        return r_up * r_down / (r_up + r_down), r_up, r_down

    def figures(self, load_f, vod_edge_v=0.5):
        """Open-loop figures with LOAD_F on each output, at balance and at the swing edge."""
        side = self.solve()
        d = side.devices
        m1, m3, m5, m7 = d["M1"], d["M3"], d["M5"], d["M7"]
        rout_ohm, r_up, r_down = self.rout(side)
        gm1 = m1["gm_s"]
        g5 = m5["gm_s"] + m5["gmbs_s"]
        # the folding node splits the signal current between M5's source and its own conductance
        gm_eff = gm1 * g5 / (g5 + m1["gds_s"] + m3["gds_s"])
        c_out_f = load_f + m5["c_drain_f"] + m7["c_drain_f"]
        gbw_hz = gm_eff / (2 * math.pi * c_out_f)
        g_x1 = g5 + m1["gds_s"] + m3["gds_s"]
        c_x1 = m5["c_source_f"] + m1["c_drain_f"] + m3["c_drain_f"]
        p2_hz = g_x1 / (2 * math.pi * c_x1)
        w_u = 2 * math.pi * gbw_hz
        # the drain currents of M1 and M5 lag their gate and source through the transcapacitances
        lag_deg = math.degrees(math.atan(gbw_hz / p2_hz) + math.atan(w_u * m1["cdg_f"] / gm1)
                               + math.atan(w_u * m5["cds_f"] / g5))
        pm_deg = 90.0 - lag_deg

        high = self.solve(self.vcm_v + vod_edge_v / 2)
        low = self.solve(self.vcm_v - vod_edge_v / 2)
        r_high, r_low = self.rout(high)[0], self.rout(low)[0]
        # the CMFB cancels the common-mode part, so the two halves act in harmonic mean
        gain_edge = gm1 * 2 * r_high * r_low / (r_high + r_low)
        n = side.nodes
        margins = least_margins((side, high, low))
        worst = check_headroom(margins, self.corner.name)
        # the differential output slews at (I_tail/2 + min(I_tail/2, I_branch))/C: the side whose
        # pair device takes the whole tail gives at most its branch current, the other side half
        # the tail; that sum is the smaller of the tail and the source current
        slew_v_s = min(n["i_tail_a"], n["i_m3_a"]) / c_out_f
        return {
            "gm1_s": gm1,
            "gm_eff_s": gm_eff,
            "rout_ohm": rout_ohm,
            "r_up_ohm": r_up,
            "r_down_ohm": r_down,
            "gain_db": 20 * math.log10(gm1 * rout_ohm),
            "gain_edge_db": 20 * math.log10(gain_edge),
            "c_out_f": c_out_f,
            "gbw_hz": gbw_hz,
            "p2_hz": p2_hz,
            "pm_deg": pm_deg,
            "pm_margin_deg": pm_margin(pm_deg),
            "slew_v_s": slew_v_s,
            "headroom_v": margins[worst],
            "headroom_device": worst,
            "idd_a": n["idd_a"],
            "cin_f": m1["cgg_f"],
            "side": side,
        }

    def input_noise_density(self, side=None):
        """Input-referred white noise density of the differential pair, V^2/Hz, and n_f."""
        side = side or self.solve()
        d = side.devices
        gm1 = d["M1"]["gm_s"]
        # drain noise of M1, M3 and M9 reaches the output; the cascodes add little
        sid_a2_hz = sum(self._noise(k, side) for k in ("M1", "M3", "M9"))
        density_v2_hz = 2 * sid_a2_hz / gm1 ** 2
        n_f = 1 + (d["M3"]["gm_s"] + d["M9"]["gm_s"]) / gm1
        gamma_nf = density_v2_hz * gm1 / (2 * 4 * BOLTZMANN * (self.corner.temp_c + 273.15))
        return density_v2_hz, n_f, gamma_nf

    def flicker_terms(self, side=None):
        """Input-referred 1/f density as [(S at 1 Hz in V^2/Hz, ef)], one term a device."""
        side = side or self.solve()
        gm1 = side.devices["M1"]["gm_s"]
        terms = []
        for name in ("M1", "M3", "M9"):
            figures = self._lookup(name, side)
            terms.append((2 * figures["sfl_1hz_a2_hz"] / gm1 ** 2, figures["sfl_ef"]))
        return terms

    def _lookup(self, name, side):
        dev = side.devices[name]
        l_um, w_um, nf = self._geometry(name)
        return self._table(name).lookup(l_um, w_um, nf, dev["vds_v"], dev["vsb_v"],
                                        vgs=dev["vgs_v"])

    def _noise(self, name, side):
        return self._lookup(name, side)["sid_a2_hz"]


def least_margins(sides):
    """{device: its least VDS over VDSAT} over the operating points SIDES."""
    out = {}
    for side in sides:
        for name, figures in side.devices.items():
            out[name] = min(out.get(name, math.inf), figures["margin_v"])
    return out


def check_headroom(margins, corner_name):
    """Name of the device nearest the edge of saturation; an error when one is past it."""
    worst = min(margins, key=margins.get)
    if margins[worst] < 0:
        raise OtaError(f"{worst} is out of saturation at {corner_name}: VDS is "
                       f"{-margins[worst] * 1e3:.1f} mV under its saturation voltage")
    return worst


def pm_margin(pm_deg):
    """Phase margin over the ota's own bar of 60 degrees; negative when it misses."""
    return pm_deg - PM_MIN_DEG


def _clip(value, axis):
    return min(max(value, float(axis[0])), float(axis[-1]))
