"""MOS switches of NF fingers with half-size dummies, drawn from their layers.

The fingers of a half share one diffusion strip, which starts with the capacitor-side terminal B,
so B has the larger share of the strips, and the dummy (W/2, both sides on B) continues the strip
on the right. `tile` and `netlist` both read the `[switches.NAME]` table and neither uses the
other's output.
"""
from dataclasses import dataclass
from pathlib import Path

from celvo import tables
from celvo.compiler import layers as L
from celvo.compiler.caparray import (CompileError, _Canvas, _environment, block_lef,
                                     design_table, read_design)

DEVICES = {"nfet_01v8": ("nfet_01v8",), "pfet_01v8": ("pfet_01v8",),
           "tg": ("nfet_01v8", "pfet_01v8"),
           "nfet_01v8_lvt": ("nfet_01v8_lvt",), "pfet_01v8_lvt": ("pfet_01v8_lvt",),
           "tg_lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt")}
# gate pins of a half, its switch's and its dummy's, and its body
GATES = {"n": ("CK", "CKD"), "p": ("CKB", "CKDB")}
BODY = {"n": "VSS", "p": "VDD"}
KEYS = {"device", "w_um", "nf", "l_um", "dummy"}

# Drawing, in nm
STRIP_NM = 290              # source and drain strips, as the tables' ad and pd assume
LICON_NM = 170
LICON_PITCH_NM = 340
MCON_NM = 170
MCON_PITCH_NM = 360
DIFF_LICON_END_NM = 100     # diff past the end licons of a strip
LI_LICON_END_NM = 80        # li.5
MET1_MCON_SIDE_NM = 30      # m1.4
MET1_MCON_END_NM = 60       # m1.5
POLY_OVERHANG_NM = 130      # poly.8
STRAP_GAP_NM = 220          # gate strap from the diff
STRAP_NM = 330              # gate strap height: a licon with 80 of poly each side
STRAP_LICON_ENCLOSURE_NM = 80
NPC_ENCLOSURE_NM = 100
IMPLANT_NM = 150            # implant past its diff or tap, meeting the other implant halfway
LVTN_NM = 180               # lvtn past the diff of a low-threshold row
TAP_GAP_NM = 300            # diff or gate strap to the tap ring
RING_NM = 410               # tap ring width, a licon with 120 of tap each side
TAP_TO_NWELL_NM = 340
NWELL_ENCLOSURE_NM = 180    # nwell past p-diff and n-tap
MIDDLE_NM = 1940            # NMOS diff to PMOS diff, across both rings' inner sides
BUS_NM = 300                # met2 buses
END_MCONS = 1               # mcons on a strip, at the end where its net leaves
PAD_NM = 330                # met1 pad of a strip end, 0.086 um2 with its via1 width (m1.6)
B_BUS_INSET_NM = 30         # B's bus from the ring's inner edge
B_RISER_NM = (300, 600)     # B's met2 riser, from the diff's right end
VIA1_NM = 150
VIA1_PAD_X_NM = 260         # met1 under a via1: 55 past it across the strap
VIA1_PAD_Y_NM = 320         # and 85 along it
VIA1_ENCLOSURE_NM = 85
GATE_PAD_MIN_NM = 400       # met1 of a one-licon gate strap, long enough for m1.6's area


@dataclass(frozen=True)
class SwitchSpec:
    name: str
    device: str
    w_nm: int               # each half, all fingers
    nf: int
    l_nm: int
    dummy: bool

    @property
    def finger_nm(self):
        return self.w_nm // self.nf

    @property
    def halves(self):
        return DEVICES[self.device]

    @property
    def dummy_fingers(self):
        return self.nf // 2 if self.dummy else 0

    @property
    def w_um(self):
        return self.w_nm / 1000

    @property
    def l_um(self):
        return self.l_nm / 1000

    @property
    def finger_um(self):
        return self.finger_nm / 1000

    @property
    def w_dummy_um(self):
        return self.dummy_fingers * self.finger_um

    @property
    def ports(self):
        kinds = [_kind(half) for half in self.halves]
        clocks = [GATES[kind][0] for kind in kinds]
        dummies = [GATES[kind][1] for kind in kinds] if self.dummy else []
        rails = [BODY[kind] for kind in sorted(kinds, reverse=True)]
        return ["A", "B", *clocks, *dummies, *rails]


def _kind(half):
    return "n" if half.startswith("nfet") else "p"


def _nm(value_um, where, key):
    if not isinstance(value_um, (int, float)) or isinstance(value_um, bool):
        raise CompileError(f"{where} {key} must be a number")
    value_nm = round(value_um * 1000)
    if abs(value_nm - value_um * 1000) > 1e-6 or value_nm % L.GRID_NM:
        raise CompileError(f"{where} {key} = {value_um} is not on the 5 nm grid")
    return value_nm


def load(design_path, name, grid=None):
    """The `[switches.NAME]` table, its finger width and length held to the tables' grid."""
    table = design_table(design_path, "switches", name)
    where = f"[switches.{name}]"
    if not isinstance(table, dict):
        raise CompileError(f"{where} must be a table")
    for key in sorted(KEYS):
        if key not in table:
            raise CompileError(f"{where} lacks '{key}'")
    unknown = set(table) - KEYS
    if unknown:
        raise CompileError(f"{where} has unknown keys {sorted(unknown)}")

    device = table["device"]
    if device not in DEVICES:
        raise CompileError(f"{where} device {device!r} is none of {', '.join(DEVICES)}")
    nf = table["nf"]
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise CompileError(f"{where} nf must be a whole number of fingers, at least 1")
    dummy = table["dummy"]
    if not isinstance(dummy, bool):
        raise CompileError(f"{where} dummy must be true or false")
    w_nm = _nm(table["w_um"], where, "w_um")
    l_nm = _nm(table["l_um"], where, "l_um")
    if w_nm % nf or (w_nm // nf) % L.GRID_NM:
        raise CompileError(f"{where} w_um = {table['w_um']} in {nf} fingers leaves a finger off "
                           "the 5 nm grid")
    if dummy and nf % 2:
        raise CompileError(f"{where} a dummy of W/2 needs an even finger count, so that it is "
                           f"nf/2 fingers of the switch's own width (nf = {nf})")
    spec = SwitchSpec(name, device, w_nm, nf, l_nm, dummy)

    grid = tables.grid() if grid is None else grid
    for half in spec.halves:
        if not tables.on_grid(grid[half]["points"], spec.l_um, spec.finger_um):
            raise CompileError(f"{where} {half} fingers of {spec.finger_um:g} um at "
                               f"L = {spec.l_um:g} um are no point of the gm/ID tables' grid")
    if spec.finger_nm < 2 * DIFF_LICON_END_NM + LICON_NM:
        raise CompileError(f"{where} a finger of {spec.finger_um:g} um has no room for a licon")
    return spec


def names(design_path):
    path, design = read_design(design_path)
    switches = design.get("switches", {})
    if not isinstance(switches, dict):
        raise CompileError(f"{path}: switches must be a table of [switches.NAME] tables")
    return list(switches)


# Tiler

def strip_nets(spec):
    """Net of each source/drain strip, left to right, and the kind of each gate between them."""
    strips = ["B" if k % 2 == 0 else "A" for k in range(spec.nf + 1)]
    strips += ["B"] * spec.dummy_fingers
    gates = ["switch"] * spec.nf + ["dummy"] * spec.dummy_fingers
    return strips, gates


def _spread(start, stop, size, pitch):
    """Lower edges of as many SIZE squares at PITCH as fit in [start, stop], centred."""
    count = (stop - start - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + (stop - start - used) // 2
    first -= first % L.GRID_NM
    return [first + k * pitch for k in range(count)]


class _Row:
    """One half in its own frame: diff from y = 0 to the finger width, gate straps below it,
    the middle of the cell above it.

    A leaves each row towards the middle on met1, B away from it on met2, so the two terminals'
    wires never run side by side beyond the diffusion. SIGN = -1 mirrors the frame about
    y = BASE, which puts the second row's straps above it.
    """

    def __init__(self, canvas, spec, half, base, sign):
        self.canvas, self.spec, self.half = canvas, spec, half
        self.base, self.sign = base, sign
        self.pitch = STRIP_NM + spec.l_nm
        self.strips, self.gates = strip_nets(spec)
        self.width = len(self.strips) * STRIP_NM + len(self.gates) * spec.l_nm
        self.strap = (-STRAP_GAP_NM - STRAP_NM, -STRAP_GAP_NM)
        self.inner = (-TAP_GAP_NM, self.strap[0] - TAP_GAP_NM)   # ring's inner x0 and y0

    def y(self, value):
        return self.base + self.sign * value

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def global_box(self, x0, y0, x1, y1):
        return (x0, min(self.y(y0), self.y(y1)), x1, max(self.y(y0), self.y(y1)))

    def strip_x(self, k):
        return k * self.pitch

    def gate_x(self, k):
        return k * self.pitch + STRIP_NM

    def draw(self):
        s = self.spec
        finger = s.finger_nm
        n_type = _kind(self.half) == "n"
        self.box(L.DIFF, 0, 0, self.width, finger)
        self.box(L.NSDM if n_type else L.PSDM, -IMPLANT_NM, -IMPLANT_NM,
                 self.width + IMPLANT_NM, finger + IMPLANT_NM)
        if self.half.endswith("_lvt"):
            self.box(L.LVTN, -LVTN_NM, -LVTN_NM, self.width + LVTN_NM, finger + LVTN_NM)

        # source and drain strips: licon and li the whole finger; mcon and met1 only at the end
        # where the strip's net leaves, the inner end for A and the outer end for B, because
        # met1 beside met1 the whole finger long read 1.1 fF from A to B
        margin = (STRIP_NM - LICON_NM) // 2
        licon_y = _spread(DIFF_LICON_END_NM, finger - DIFF_LICON_END_NM, LICON_NM,
                          LICON_PITCH_NM)
        li_y = (licon_y[0] - LI_LICON_END_NM, licon_y[-1] + LICON_NM + LI_LICON_END_NM)
        mcon_y = _spread(li_y[0], li_y[1], MCON_NM, MCON_PITCH_NM)
        ends = {"A": mcon_y[-END_MCONS:], "B": mcon_y[:END_MCONS]}
        # each pad grows to met1's least area away from the other net's strips
        a_low = ends["A"][0] - MET1_MCON_END_NM
        self.a_pad = (a_low, max(ends["A"][-1] + MCON_NM + MET1_MCON_END_NM, a_low + PAD_NM))
        self.b_via = {}
        for k, net in enumerate(self.strips):
            x0 = self.strip_x(k) + margin
            for y in licon_y:
                self.box(L.LICON, x0, y, x0 + LICON_NM, y + LICON_NM)
            self.box(L.LI, x0, li_y[0], x0 + LICON_NM, li_y[1])
            for y in ends[net]:
                self.box(L.MCON, x0, y, x0 + MCON_NM, y + MCON_NM)
            if net == "B":
                xc = self.strip_x(k) + STRIP_NM // 2
                top = ends["B"][-1] + MCON_NM + MET1_MCON_END_NM
                pad = (min(ends["B"][0] - MET1_MCON_END_NM, top - PAD_NM), top)
                self.box(L.MET1, xc - VIA1_PAD_X_NM // 2, pad[0], xc + VIA1_PAD_X_NM // 2, pad[1])
                yc = pad[0] + VIA1_ENCLOSURE_NM + VIA1_NM // 2
                self.box(L.VIA1, xc - VIA1_NM // 2, yc - VIA1_NM // 2, xc + VIA1_NM // 2,
                         yc + VIA1_NM // 2)
                self.b_via[k] = (xc, yc)

        # gates, and a strap below each group of like gates
        strap = self.strap
        for k in range(len(self.gates)):
            x0 = self.gate_x(k)
            self.box(L.POLY, x0, strap[0], x0 + s.l_nm, finger + POLY_OVERHANG_NM)
        licon_row = strap[0] + STRAP_LICON_ENCLOSURE_NM
        least = LICON_NM + 2 * STRAP_LICON_ENCLOSURE_NM
        self.gate_pads = {}
        npc = []
        for kind in ("switch", "dummy"):
            members = [k for k, gate in enumerate(self.gates) if gate == kind]
            if not members:
                continue
            x0 = self.gate_x(members[0])
            x1 = self.gate_x(members[-1]) + s.l_nm
            # a short strap grows away from the other group: the switch's left, the dummy's right
            if x1 - x0 < least:
                if kind == "switch":
                    x0 = x1 - least
                else:
                    x1 = x0 + least
            self.box(L.POLY, x0, strap[0], x1, strap[1])
            end = STRAP_LICON_ENCLOSURE_NM - 30
            # an mcon sits on each licon, so they take the mcons' wider pitch
            xs = _spread(x0 + end, x1 - end, LICON_NM, MCON_PITCH_NM)
            for x in xs:
                self.box(L.LICON, x, licon_row, x + LICON_NM, licon_row + LICON_NM)
                self.box(L.MCON, x, licon_row, x + MCON_NM, licon_row + MCON_NM)
            self.box(L.LI, xs[0] - LI_LICON_END_NM, licon_row,
                     xs[-1] + LICON_NM + LI_LICON_END_NM, licon_row + LICON_NM)
            npc.append((xs[0] - NPC_ENCLOSURE_NM, xs[-1] + LICON_NM + NPC_ENCLOSURE_NM))
            pad_x = [xs[0] - MET1_MCON_END_NM, xs[-1] + MCON_NM + MET1_MCON_END_NM]
            if pad_x[1] - pad_x[0] < GATE_PAD_MIN_NM:
                grow = GATE_PAD_MIN_NM - (pad_x[1] - pad_x[0])
                if kind == "switch":
                    pad_x[0] -= grow
                else:
                    pad_x[1] += grow
            pad_y = (licon_row - MET1_MCON_SIDE_NM, licon_row + LICON_NM + MET1_MCON_SIDE_NM)
            self.box(L.MET1, pad_x[0], pad_y[0], pad_x[1], pad_y[1])
            self.gate_pads[kind] = self.global_box(pad_x[0], pad_y[0], pad_x[1], pad_y[1])
        # one npc over every gate contact of the row, so no two pieces come closer than npc.2
        self.box(L.NPC, min(x for x, _ in npc), licon_row - NPC_ENCLOSURE_NM,
                 max(x for _, x in npc), licon_row + LICON_NM + NPC_ENCLOSURE_NM)

        # B: met2 from each pad, over the gate straps, to a bus between them and the ring
        bus = (self.inner[1] + B_BUS_INSET_NM, self.inner[1] + B_BUS_INSET_NM + BUS_NM)
        half_pad = VIA1_PAD_X_NM // 2
        for xc, yc in self.b_via.values():
            self.box(L.MET2, xc - half_pad, bus[0], xc + half_pad,
                     yc + VIA1_NM // 2 + VIA1_ENCLOSURE_NM)
        first = min(self.b_via)
        self.b_bus = self.global_box(self.strip_x(first), bus[0], self.width + B_RISER_NM[1],
                                     bus[1])
        self.canvas.box(L.MET2, *self.b_bus)

    def ring(self, inner_top):
        """Tap ring about the row, TAP_GAP_NM from the diff and the straps, its top side's inner
        edge at INNER_TOP in the row's frame. Returns the rail's met1 box."""
        x0, y0 = self.inner
        x1 = self.width + TAP_GAP_NM
        outer = (x0 - RING_NM, y0 - RING_NM, x1 + RING_NM, inner_top + RING_NM)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], inner_top, outer[2], outer[3]),
                 (outer[0], y0, x0, inner_top), (x1, y0, outer[2], inner_top)]
        n_type = _kind(self.half) == "n"
        implant = L.PSDM if n_type else L.NSDM
        for side in sides:
            self.box(L.TAP, *side)
        # implant about the ring, out to the middle of its gap to the row's own implant
        gap = TAP_GAP_NM - IMPLANT_NM
        self.box(implant, outer[0] - IMPLANT_NM, outer[1] - IMPLANT_NM, outer[2] + IMPLANT_NM,
                 y0 + gap)
        self.box(implant, outer[0] - IMPLANT_NM, inner_top - gap, outer[2] + IMPLANT_NM,
                 outer[3] + IMPLANT_NM)
        self.box(implant, outer[0] - IMPLANT_NM, y0, x0 + gap, inner_top)
        self.box(implant, x1 - gap, y0, outer[2] + IMPLANT_NM, inner_top)

        # licons and li along the ring's centre line
        centre = RING_NM // 2 - LICON_NM // 2
        lines = [((outer[0] + centre, outer[1] + centre), (outer[2] - centre, outer[1] + centre)),
                 ((outer[0] + centre, outer[3] - centre - LICON_NM),
                  (outer[2] - centre, outer[3] - centre - LICON_NM))]
        for (xa, ya), (xb, _) in lines:
            self.box(L.LI, xa, ya, xb, ya + LICON_NM)
            for x in _spread(xa + LI_LICON_END_NM, xb - LI_LICON_END_NM, LICON_NM,
                             LICON_PITCH_NM):
                self.box(L.LICON, x, ya, x + LICON_NM, ya + LICON_NM)
        for x in (outer[0] + centre, outer[2] - centre - LICON_NM):
            ya, yb = outer[1] + centre + LICON_NM, outer[3] - centre - LICON_NM
            self.box(L.LI, x, ya, x + LICON_NM, yb)
            for y in _spread(ya + LICON_NM, yb - LICON_NM, LICON_NM, LICON_PITCH_NM):
                self.box(L.LICON, x, y, x + LICON_NM, y + LICON_NM)

        # the rail: mcon and met1 along the outer side, away from the middle
        (xa, ya), (xb, _) = lines[0]
        for x in _spread(xa, xb, MCON_NM, MCON_PITCH_NM):
            self.box(L.MCON, x, ya, x + MCON_NM, ya + MCON_NM)
        rail = (xa - MET1_MCON_END_NM, ya - MET1_MCON_SIDE_NM, xb + MET1_MCON_END_NM,
                ya + MCON_NM + MET1_MCON_SIDE_NM)
        self.box(L.MET1, *rail)
        self.outer = self.global_box(*outer)
        return self.global_box(*rail)


def tile(spec):
    """klayout.db Layout with the one cell NAME; its pin shapes in layout.pin_shapes."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    index = {layer: layout.layer(*layer) for layer in
             (L.NWELL, L.DIFF, L.TAP, L.POLY, L.LICON, L.LI, L.MCON, L.NSDM, L.PSDM, L.NPC,
              L.LVTN, L.MET1, L.VIA1, L.MET2, *L.LABEL.values())}
    cell = layout.create_cell(spec.name)
    canvas = _Canvas(db, cell, index)
    strips, _ = strip_nets(spec)
    finger = spec.finger_nm

    # the first half sits at the bottom; a second one is mirrored above the middle
    middle = (finger, finger + MIDDLE_NM)
    rows = [_Row(canvas, spec, spec.halves[0], 0, 1)]
    if len(spec.halves) == 2:
        rows.append(_Row(canvas, spec, spec.halves[1], middle[1] + finger, -1))
    for row in rows:
        row.draw()
    # the ring sides that face the middle leave it to A; a lone row's ring closes above it
    inner_top = finger + TAP_GAP_NM if len(rows) == 2 else middle[1] - TAP_GAP_NM
    rails = {row.half: row.ring(inner_top) for row in rows}

    # nwell over the PMOS row and its ring
    for row in rows:
        if _kind(row.half) == "p":
            x0, y0, x1, y1 = row.outer
            e = NWELL_ENCLOSURE_NM
            canvas.box(L.NWELL, x0 - e, y0 - e, x1 + e, y1 + e)
    if len(rows) == 2:
        space = rows[1].outer[1] - NWELL_ENCLOSURE_NM - rows[0].outer[3]
        if space < TAP_TO_NWELL_NM:
            raise CompileError(f"[switches.{spec.name}] the p-tap ring comes within {space} nm "
                               "of the nwell")

    # A: met1 up each A strip, across the middle, to a met2 bus there
    first = rows[0]
    margin = (STRIP_NM - LICON_NM) // 2 - MET1_MCON_SIDE_NM
    low = first.a_pad[0]
    high = middle[1] + finger - low if len(rows) == 2 else middle[1] - TAP_GAP_NM - 100
    centre = (middle[0] + middle[1]) // 2
    bus = (centre - BUS_NM // 2, centre + BUS_NM // 2)
    a_strips = [k for k, net in enumerate(strips) if net == "A"]
    for k in a_strips:
        x0 = first.strip_x(k) + margin
        canvas.box(L.MET1, x0, low, x0 + STRIP_NM - 2 * margin, high)
        xc = first.strip_x(k) + STRIP_NM // 2
        canvas.box(L.MET1, xc - VIA1_PAD_X_NM // 2, centre - VIA1_PAD_Y_NM // 2,
                   xc + VIA1_PAD_X_NM // 2, centre + VIA1_PAD_Y_NM // 2)
        canvas.via(L.VIA1, xc, centre, VIA1_NM)
    left = first.outer[0]
    a_right = first.strip_x(a_strips[-1]) + STRIP_NM // 2 + VIA1_NM // 2 + VIA1_ENCLOSURE_NM
    canvas.box(L.MET2, left, bus[0], a_right, bus[1])
    canvas.label(L.MET2, "A", left + 300, centre)
    pins = {"A": (L.MET2, (left, bus[0], a_right, bus[1]))}

    # B: the rows' buses joined by a riser at the right, past the last strip
    x0 = first.width + B_RISER_NM[0]
    x1 = first.width + B_RISER_NM[1]
    y0 = min(row.b_bus[1] for row in rows)
    y1 = max(row.b_bus[3] for row in rows)
    canvas.box(L.MET2, x0, y0, x1, y1)
    canvas.label(L.MET2, "B", (x0 + x1) // 2, (y0 + y1) // 2)
    pins["B"] = (L.MET2, (x0, y0, x1, y1))

    # gate and rail pins on met1
    for row in rows:
        for kind, box in row.gate_pads.items():
            pin = GATES[_kind(row.half)][kind == "dummy"]
            canvas.label(L.MET1, pin, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
            pins[pin] = (L.MET1, box)
    for half, box in rails.items():
        pin = BODY[_kind(half)]
        canvas.label(L.MET1, pin, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        pins[pin] = (L.MET1, box)
    layout.pin_shapes = pins
    return layout


def write_gds(layout, spec, out_dir):
    import klayout.db as db

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    path = out_dir / f"{spec.name}.gds"
    layout.write(str(path), options)
    return path


# Netlister

def devices(spec):
    """(instance, drain, gate, source, bulk, device, W um, nf) of every transistor."""
    out = []
    for half in spec.halves:
        kind = _kind(half)
        gate, body = GATES[kind], BODY[kind]
        letter = kind.upper()
        # B holds the outer strips, the sources of the tables' instance
        out.append((f"M{letter}", "A", gate[0], "B", body, half, spec.w_um, spec.nf))
        if spec.dummy:
            out.append((f"M{letter}D", "B", gate[1], "B", body, half,
                        spec.w_dummy_um, spec.dummy_fingers))
    return out


def netlist(spec, design_path):
    lines = []
    for name, d, g, s, b, device, w_um, nf in devices(spec):
        lines.append(tables.extracted_instance(name, f"{d} {g} {s} {b}", device, spec.l_um,
                                               w_um, nf))
    return _environment().get_template("switch.spice.j2").render(
        name=spec.name, design=str(design_path), device=spec.device, ports=spec.ports,
        lines=lines)


def lef(spec, layout):
    return block_lef(layout, spec.name, spec.ports, {"VDD": "POWER", "VSS": "GROUND"}, "switch",
                     "celvo compile switch", "celvo/compiler/switch.py",
                     ["li1", "met1", "met2"])


def compile_switch(design_path, name, out_dir):
    spec = load(design_path, name)
    layout = tile(spec)
    write_gds(layout, spec, out_dir)
    out_dir = Path(out_dir)
    (out_dir / f"{name}.spice").write_text(netlist(spec, design_path))
    (out_dir / f"{name}.lef").write_text(lef(spec, layout))
    box = layout.cell(name).dbbox()
    return {"fingers": spec.nf, "w_um": spec.w_um, "l_um": spec.l_um,
            "w_dummy_um": spec.w_dummy_um, "width_um": box.width(), "height_um": box.height(),
            "area_um2": box.width() * box.height()}
