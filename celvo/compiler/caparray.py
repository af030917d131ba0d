"""Common-centroid arrays of sky130_fd_pr__cap_mim_m3_1 units with a full ring of dummies.

`place` puts the units of each capacitor of an `[arrays.NAME]` table in point-symmetric pairs
about the array centre, the smallest capacitors nearest it, each unit in a row that carries its
top pin. `tile` draws the units and their wiring with klayout.db, and `netlist` writes the SPICE
from jinja2 templates. Both read the same table and neither uses the other's output, so a unit
drawn but not netlisted shows up in LVS.
"""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from celvo.compiler import layers as L


class CompileError(Exception):
    pass


# Layout of one array, in nm
GAP_X_NM = 1900             # between units in a row: the tab, then capm.11 to the next unit
GAP_Y_NM = 1800             # between rows: two met4 tracks
TAB_NM = 415                # bottom-plate tab past capm, on the left
# capm.8 keeps a via2 0.14 um from capm; Magic checks it on its via2 contact, 0.04 um larger
VIA2_X_NM = -350
VIA2_Y_NM = 200
STUB_X_NM = (-435, -65)     # met2 stub beside the unit, from the via2 across the tracks
LINE_Y0_NM = 700            # first met1 track above the unit's bottom edge
LINE_PITCH_NM = 600
LINE_WIDTH_NM = 320
TRACK_OFFSET_NM = 350       # met4 track from the capm edge of its row
TRACK_WIDTH_NM = 400
TOP_STUB_WIDTH_NM = 500
STRAP_NM = (1400, 2400)     # dummy strap (met3) beside the ring columns, from the capm edge
STRAP_VIA_NM = 1900         # centre of the via3 and via2 on the strap
BUS5_START_NM = 2700        # first met5 bus past the ring's capm edge
BUS2_START_NM = 500         # first met2 bus under a ring column, from its inner capm edge
BUS2_WIDTH_NM = 500
BUS2_PITCH_NM = 1000
PIN_Y_NM = -3000            # bus ends and labels, below the bottom ring row


@dataclass(frozen=True)
class Capacitor:
    name: str
    units: int
    top: str
    bottom: str


@dataclass(frozen=True)
class ArraySpec:
    name: str
    unit_nm: int
    row_pins: tuple
    dummy: str
    left: tuple
    caps: tuple

    @property
    def rows(self):
        return len(self.row_pins)

    @property
    def active(self):
        return sum(cap.units for cap in self.caps)

    @property
    def columns(self):
        return self.active // self.rows

    @property
    def unit_um(self):
        return self.unit_nm / 1000

    @property
    def ports(self):
        largest = sorted(self.caps, key=lambda cap: -cap.units)
        tops = dict.fromkeys(cap.top for cap in largest)
        bottoms = dict.fromkeys(cap.bottom for cap in largest)
        return [*tops, *bottoms, self.dummy]

    def cap(self, name):
        return next(cap for cap in self.caps if cap.name == name)

    def side(self, cap):
        return "left" if cap.top in self.left else "right"


def read_design(design_path):
    path = Path(design_path)
    try:
        return path, tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CompileError(f"no design file {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise CompileError(f"{path} is not TOML: {e}") from None


def design_table(design_path, kind, name):
    """The table [KIND.NAME] of the design file."""
    path, design = read_design(design_path)
    tables = design.get(kind)
    if not isinstance(tables, dict) or name not in tables:
        known = ", ".join(tables) if isinstance(tables, dict) else "none"
        raise CompileError(f"{path} has no [{kind}.{name}] ({kind}: {known})")
    return tables[name]


def load(design_path, name):
    table = design_table(design_path, "arrays", name)
    where = f"[arrays.{name}]"
    for key in ("unit_um", "rows", "dummy", "left", "caps"):
        if key not in table:
            raise CompileError(f"{where} lacks '{key}'")
    unknown = set(table) - {"unit_um", "rows", "dummy", "left", "caps"}
    if unknown:
        raise CompileError(f"{where} has unknown keys {sorted(unknown)}")

    unit_um = table["unit_um"]
    if not isinstance(unit_um, (int, float)) or isinstance(unit_um, bool):
        raise CompileError(f"{where} unit_um must be a number")
    unit_nm = round(unit_um * 1000)
    if abs(unit_nm - unit_um * 1000) > 1e-6 or unit_nm % L.GRID_NM:
        raise CompileError(f"{where} unit_um = {unit_um} is not on the 5 nm grid")
    if unit_nm < L.CAPM_MIN_NM:
        raise CompileError(f"{where} unit_um = {unit_um} is under capm's least width of 1 um")

    rows = table["rows"]
    if (not isinstance(rows, list) or not rows
            or not all(isinstance(pins, list) and 1 <= len(pins) <= 2
                       and all(isinstance(pin, str) for pin in pins) for pins in rows)):
        raise CompileError(f"{where} rows must list, bottom row first, the one or two top-plate "
                           "pins of each active row")
    dummy = table["dummy"]
    left = table["left"]
    if not isinstance(dummy, str) or not dummy:
        raise CompileError(f"{where} dummy must name a pin")
    if not isinstance(left, list) or not all(isinstance(pin, str) for pin in left):
        raise CompileError(f"{where} left must be a list of top-plate pins")

    caps = []
    if not isinstance(table["caps"], dict) or not table["caps"]:
        raise CompileError(f"{where} caps must be a table of capacitors")
    for cap_name, entry in table["caps"].items():
        if not isinstance(entry, dict) or set(entry) != {"units", "top", "bottom"}:
            raise CompileError(f"{where} caps.{cap_name} must give exactly units, top and bottom")
        units = entry["units"]
        if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
            raise CompileError(f"{where} caps.{cap_name} has {units!r} units: a capacitor needs an "
                               "even count of at least 2, so its units can sit in "
                               "point-symmetric pairs")
        top, bottom = entry["top"], entry["bottom"]
        if not (isinstance(top, str) and isinstance(bottom, str) and top and bottom):
            raise CompileError(f"{where} caps.{cap_name} must name its top and bottom pins")
        if top == bottom:
            raise CompileError(f"{where} caps.{cap_name} has both plates on {top}")
        caps.append(Capacitor(cap_name, units, top, bottom))

    tops = {cap.top for cap in caps}
    bottoms = {cap.bottom for cap in caps}
    if tops & bottoms:
        raise CompileError(f"{where} pins {sorted(tops & bottoms)} are on top and bottom plates")
    if dummy in tops | bottoms:
        raise CompileError(f"{where} the dummy pin {dummy} is also a capacitor's pin")
    if not set(left) <= tops:
        raise CompileError(f"{where} left names {sorted(set(left) - tops)}, which are no top pins")
    pairs = [(cap.top, cap.bottom) for cap in caps]
    if len(set(pairs)) != len(pairs):
        raise CompileError(f"{where} two capacitors share both pins")

    row_pins = tuple(tuple(pins) for pins in rows)
    for j, pins in enumerate(row_pins):
        if not set(pins) <= tops:
            raise CompileError(f"{where} row {j} carries {sorted(set(pins) - tops)}, which is "
                               "no top pin")
        if len(set(pins)) != len(pins):
            raise CompileError(f"{where} row {j} names {pins[0]} twice")
    for j, pins in enumerate(row_pins):
        if set(pins) != set(row_pins[-1 - j]):
            raise CompileError(f"{where} rows {j} and {len(row_pins) - 1 - j} carry different "
                               "pins, so no capacitor can sit in both of a symmetric pair")
    if tops - {pin for pins in row_pins for pin in pins}:
        raise CompileError(f"{where} no row carries {sorted(tops - set(sum(row_pins, ())))}")
    spec = ArraySpec(name, unit_nm, row_pins, dummy, tuple(left), tuple(caps))
    if spec.active % spec.rows:
        raise CompileError(f"{where} {spec.active} active units do not fill {spec.rows} rows")
    return spec


def place(spec):
    """Active position (column, row) -> capacitor name, every capacitor point-symmetric."""
    columns, rows = spec.columns, spec.rows
    centre_x, centre_y = (columns - 1) / 2, (rows - 1) / 2

    def mirror(position):
        return columns - 1 - position[0], rows - 1 - position[1]

    pairs = []
    for i in range(columns):
        for j in range(rows):
            if (i, j) < mirror((i, j)):
                pairs.append(((i, j), mirror((i, j))))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre_x) ** 2 + (pair[0][1] - centre_y) ** 2,
                                 pair[0]))

    def distance(pair):
        return (pair[0][0] - centre_x) ** 2 + (pair[0][1] - centre_y) ** 2

    def alike(pair, name):
        count = 0
        for i, j in pair:
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                count += placement.get((i + di, j + dj)) == name
        return count

    placement = {}
    groups = {}
    for cap in spec.caps:
        groups.setdefault(cap.units, []).append(cap)
    free = list(pairs)
    for units in sorted(groups):
        need = {cap.name: cap.units // 2 for cap in groups[units]}
        while any(need.values()):
            for cap in groups[units]:
                if not need[cap.name]:
                    continue
                allowed = [pair for pair in free if cap.top in spec.row_pins[pair[0][1]]]
                if not allowed:
                    raise CompileError(f"[arrays.{spec.name}] the rows that carry {cap.top} "
                                       f"have no symmetric place left for {cap.name}")
                # nearest ring about the centre first, then the fewest like neighbours
                nearest = distance(allowed[0])
                ring = [pair for pair in allowed if distance(pair) - nearest < 1e-9]
                pair = min(ring, key=lambda pair: alike(pair, cap.name))
                free.remove(pair)
                for position in pair:
                    placement[position] = cap.name
                need[cap.name] -= 1
    return placement


def directions(spec):
    """Row -> {top pin: 'up' or 'down'}, the row gap its units' stubs reach."""
    turns = {}
    for row, pins in enumerate(spec.row_pins):
        if len(pins) == 2:
            turns[row] = {pins[0]: "up", pins[1]: "down"}
            continue
        pin = pins[0]
        above = spec.row_pins[row + 1] if row + 1 < spec.rows else ()
        below = spec.row_pins[row - 1] if row > 0 else ()
        if pin in above:
            turn = "up"
        elif pin in below:
            turn = "down"
        else:
            turn = "up" if 2 * row >= spec.rows - 1 else "down"
        turns[row] = {pin: turn}
    return turns


@dataclass(frozen=True)
class Unit:
    """One drawn unit: grid column and row (the ring included) and what it is."""
    column: int
    row: int
    cap: str | None         # None for a dummy


def grid(spec, placement):
    units = []
    for column in range(spec.columns + 2):
        for row in range(spec.rows + 2):
            cap = placement.get((column - 1, row - 1))
            units.append(Unit(column, row, cap))
    return units


def ring_positions(spec):
    return 2 * (spec.columns + 2) + 2 * spec.rows


def line_count(spec, placement):
    """Met1 tracks a row needs: its bottom pins and the dummy line."""
    most = 0
    for row in range(spec.rows):
        pins = {spec.cap(placement[(column, row)]).bottom for column in range(spec.columns)}
        most = max(most, len(pins))
    return most + 1


# Tiler

def _cell_layers(layout):
    return {spec: layout.layer(*spec) for spec in
            (L.MET1, L.VIA1, L.MET2, L.VIA2, L.MET3, L.VIA3, L.MET4, L.VIA4, L.MET5, L.CAPM,
             *L.LABEL.values())}


class _Canvas:
    def __init__(self, db, cell, index):
        self.db, self.cell, self.index = db, cell, index

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % L.GRID_NM:
                raise CompileError(f"shape edge {value} nm is off the 5 nm grid")
        self.cell.shapes(self.index[layer]).insert(self.db.Box(x0, y0, x1, y1))

    def via(self, layer, x_centre, y_centre, size):
        half = size // 2
        self.box(layer, x_centre - half, y_centre - half, x_centre + half, y_centre + half)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index[L.LABEL[metal]]).insert(self.db.Text(text, x, y))


def _draw_unit(canvas, unit_nm, lines):
    s = unit_nm
    canvas.box(L.CAPM, 0, 0, s, s)
    m3 = L.CAPM_MET3_ENCLOSURE_NM
    canvas.box(L.MET3, -m3, -m3, s + m3, s + m3)
    canvas.box(L.MET3, -TAB_NM, VIA2_Y_NM - L.VIA2_MET3_ENCLOSURE_NM, -m3,
               VIA2_Y_NM + L.VIA2_NM + L.VIA2_MET3_ENCLOSURE_NM)
    canvas.box(L.VIA2, VIA2_X_NM, VIA2_Y_NM, VIA2_X_NM + L.VIA2_NM, VIA2_Y_NM + L.VIA2_NM)
    stub_top = LINE_Y0_NM + (lines - 1) * LINE_PITCH_NM + LINE_WIDTH_NM
    canvas.box(L.MET2, STUB_X_NM[0], VIA2_Y_NM - L.VIA2_MET2_ENCLOSURE_NM, STUB_X_NM[1], stub_top)

    # The top plate is capm itself, so met4 is one strip down the middle with a column of via3.
    # Magic's extraction adds met4-to-met3 capacitance through capm, which capm screens in
    # fact; a whole met4 plate read 4.2 fF of it on a 6.92 um unit.
    span = s - 2 * L.CAPM_VIA3_INSET_NM
    count = (span - L.VIA3_NM) // L.VIA3_PITCH_NM + 1
    start = (s - ((count - 1) * L.VIA3_PITCH_NM + L.VIA3_NM)) // 2
    start -= start % L.GRID_NM
    x = _strip_x(s)[0] + (TOP_STUB_WIDTH_NM - L.VIA3_NM) // 2
    for b in range(count):
        y = start + b * L.VIA3_PITCH_NM
        canvas.box(L.VIA3, x, y, x + L.VIA3_NM, y + L.VIA3_NM)
    m4 = L.CAPM_MET4_INSET_NM
    canvas.box(L.MET4, _strip_x(s)[0], m4, _strip_x(s)[1], s - m4)


def _strip_x(unit_nm):
    """Met4 strip and top stubs of a unit, in x."""
    x0 = (unit_nm - TOP_STUB_WIDTH_NM) // 2
    x0 -= x0 % L.GRID_NM
    return x0, x0 + TOP_STUB_WIDTH_NM


def _line_y(row_y, line):
    return row_y + LINE_Y0_NM + line * LINE_PITCH_NM


def tile(spec, placement):
    """klayout.db Layout with the unit cell NAME_unit and the array cell NAME."""
    import klayout.db as db

    s = spec.unit_nm
    pitch_x, pitch_y = s + GAP_X_NM, s + GAP_Y_NM
    columns, rows = spec.columns, spec.rows
    lines = line_count(spec, placement)
    if _line_y(0, lines - 1) + LINE_WIDTH_NM > s:
        raise CompileError(f"[arrays.{spec.name}] {lines} met1 tracks do not fit under a "
                           f"{spec.unit_um} um unit")
    left_tops = [pin for pin in dict.fromkeys(c.top for c in spec.caps) if pin in spec.left]
    right_tops = [pin for pin in dict.fromkeys(c.top for c in spec.caps) if pin not in spec.left]
    left_bottoms = list(dict.fromkeys(c.bottom for c in spec.caps if spec.side(c) == "left"))
    right_bottoms = list(dict.fromkeys(c.bottom for c in spec.caps if spec.side(c) == "right"))
    fits = (s - BUS2_START_NM) // BUS2_PITCH_NM
    if max(len(left_bottoms), len(right_bottoms)) > fits:
        raise CompileError(f"[arrays.{spec.name}] {max(len(left_bottoms), len(right_bottoms))} "
                           f"bottom buses do not fit under a {spec.unit_um} um ring column")

    layout = db.Layout()
    layout.dbu = 0.001
    index = _cell_layers(layout)
    unit_cell = layout.create_cell(f"{spec.name}_unit")
    top_cell = layout.create_cell(spec.name)
    _draw_unit(_Canvas(db, unit_cell, index), s, lines)
    top = _Canvas(db, top_cell, index)

    def x_of(column):
        return column * pitch_x

    def y_of(row):
        return row * pitch_y

    last_column, last_row = columns + 1, rows + 1
    x_right = x_of(last_column) + s             # capm edge of the right ring column
    y_top = y_of(last_row) + s
    units = grid(spec, placement)
    for unit in units:
        top_cell.insert(db.CellInstArray(unit_cell.cell_index(),
                                         db.Trans(x_of(unit.column), y_of(unit.row))))

    stub_centre = (STUB_X_NM[0] + STUB_X_NM[1]) // 2
    strap_left = (-STRAP_NM[1], -STRAP_NM[0])
    strap_right = (x_right + STRAP_NM[0], x_right + STRAP_NM[1])
    via_left, via_right = -STRAP_VIA_NM, x_right + STRAP_VIA_NM
    reach_left, reach_right = -STRAP_NM[1] + 100, x_right + STRAP_NM[1] - 100

    def up_track(row):
        y = y_of(row) + s + TRACK_OFFSET_NM
        return y, y + TRACK_WIDTH_NM

    def down_track(row):
        y = y_of(row) - TRACK_OFFSET_NM
        return y - TRACK_WIDTH_NM, y

    def top_stub(unit, up):
        x0 = x_of(unit.column) + _strip_x(s)[0]
        overlap = L.CAPM_MET4_INSET_NM + 100
        if up:
            y0, y1 = y_of(unit.row) + s - overlap, up_track(unit.row)[1]
        else:
            y0, y1 = down_track(unit.row)[0], y_of(unit.row) + overlap
        top.box(L.MET4, x0, y0, x0 + TOP_STUB_WIDTH_NM, y1)

    def via1_on_line(x_centre, row, line):
        y = _line_y(y_of(row), line) + LINE_WIDTH_NM // 2
        top.via(L.VIA1, x_centre, y, L.VIA1_NM)

    def strap_drop(x_centre, row, line):
        """Met1 line end to the met3 strap: via1, met2 pad, via2."""
        y = _line_y(y_of(row), line) + LINE_WIDTH_NM // 2
        top.via(L.VIA1, x_centre, y, L.VIA1_NM)
        pad = L.VIA2_NM // 2 + L.VIA2_MET2_ENCLOSURE_NM
        top.box(L.MET2, x_centre - pad, y - pad, x_centre + pad, y + pad)
        top.via(L.VIA2, x_centre, y, L.VIA2_NM)

    def strap_via3(x_centre, y0, y1):
        top.via(L.VIA3, x_centre, (y0 + y1) // 2, L.VIA3_NM)

    # dummy straps (met3) outside the ring columns
    strap_top = y_top + TRACK_OFFSET_NM + TRACK_WIDTH_NM + 100
    for x0, x1 in (strap_left, strap_right):
        top.box(L.MET3, x0, PIN_Y_NM, x1, strap_top)

    # ring rows: stubs outwards to a dummy track each, bottoms on the dummy line
    dummy_line = lines - 1
    for row, up in ((0, False), (last_row, True)):
        y0, y1 = up_track(row) if up else down_track(row)
        top.box(L.MET4, reach_left, y0, reach_right, y1)
        strap_via3(via_left, y0, y1)
        strap_via3(via_right, y0, y1)
        y = _line_y(y_of(row), dummy_line)
        top.box(L.MET1, reach_left, y, reach_right, y + LINE_WIDTH_NM)
        strap_drop(via_left, row, dummy_line)
        strap_drop(via_right, row, dummy_line)
        for column in range(last_column + 1):
            top_stub(Unit(column, row, None), up)
            via1_on_line(x_of(column) + stub_centre, row, dummy_line)

    # ring columns of the active rows: sideways to the straps
    half = TOP_STUB_WIDTH_NM // 2
    for row in range(1, last_row):
        y_mid = y_of(row) + s // 2
        y_mid -= y_mid % L.GRID_NM
        top.box(L.MET4, reach_left, y_mid - half, _strip_x(s)[1], y_mid + half)
        top.via(L.VIA3, via_left, y_mid, L.VIA3_NM)
        top.box(L.MET4, x_of(last_column) + _strip_x(s)[0], y_mid - half, reach_right,
                y_mid + half)
        top.via(L.VIA3, via_right, y_mid, L.VIA3_NM)
        # left: met2 from the unit's own via2 pad to a via2 on the strap
        y0 = y_of(row) + VIA2_Y_NM - L.VIA2_MET2_ENCLOSURE_NM
        y1 = y_of(row) + VIA2_Y_NM + L.VIA2_NM + L.VIA2_MET2_ENCLOSURE_NM
        top.box(L.MET2, reach_left, y0, STUB_X_NM[1], y1)
        top.via(L.VIA2, via_left, (y0 + y1) // 2, L.VIA2_NM)
        # right: the dummy line under the unit, out to the strap
        x_stub = x_of(last_column) + stub_centre
        via1_on_line(x_stub, row, dummy_line)
        y = _line_y(y_of(row), dummy_line)
        top.box(L.MET1, x_of(last_column) + STUB_X_NM[0], y, reach_right, y + LINE_WIDTH_NM)
        strap_drop(via_right, row, dummy_line)

    # bottom buses (met2) under the ring columns
    bus_x = {}
    for k, pin in enumerate(left_bottoms):
        x0 = BUS2_START_NM + k * BUS2_PITCH_NM
        bus_x[pin] = (x0, x0 + BUS2_WIDTH_NM)
    for k, pin in enumerate(right_bottoms):
        x1 = x_right - BUS2_START_NM - k * BUS2_PITCH_NM
        bus_x[pin] = (x1 - BUS2_WIDTH_NM, x1)
    bus_top = {pin: PIN_Y_NM for pin in bus_x}

    # top buses (met5) outside the straps
    bus5_x = {}
    for k, pin in enumerate(left_tops):
        x1 = -BUS5_START_NM - k * (L.MET5_WIDTH_NM + L.MET5_SPACE_NM)
        bus5_x[pin] = (x1 - L.MET5_WIDTH_NM, x1)
    for k, pin in enumerate(right_tops):
        x0 = x_right + BUS5_START_NM + k * (L.MET5_WIDTH_NM + L.MET5_SPACE_NM)
        bus5_x[pin] = (x0, x0 + L.MET5_WIDTH_NM)
    bus5_top = {pin: PIN_Y_NM for pin in bus5_x}

    turns = directions(spec)
    pads = {}
    for row in range(rows):
        grid_row = row + 1
        in_row = [(column + 1, spec.cap(placement[(column, row)])) for column in range(columns)]

        # top plates
        for pin, turn in turns[row].items():
            members = [column for column, cap in in_row if cap.top == pin]
            if not members:
                continue
            y0, y1 = up_track(grid_row) if turn == "up" else down_track(grid_row)
            x0_bus, x1_bus = bus5_x[pin]
            centre = (x0_bus + x1_bus) // 2
            pad = L.VIA4_NM // 2 + L.VIA4_MET4_ENCLOSURE_NM
            if pin in spec.left:
                x_end = x_of(max(members)) + _strip_x(s)[1]
                top.box(L.MET4, centre - pad, y0, x_end, y1)
            else:
                x_start = x_of(min(members)) + _strip_x(s)[0]
                top.box(L.MET4, x_start, y0, centre + pad, y1)
            y_centre = (y0 + y1) // 2
            gap = grid_row if turn == "up" else grid_row - 1
            near = [other for other, other_y in pads.get((gap, pin in spec.left), [])
                    if abs(other_y - y_centre) < 2 * pad + L.MET4_SPACE_NM]
            if any(other != pin for other in near):
                raise CompileError(f"[arrays.{spec.name}] the via4 pads of {pin} and "
                                   f"{near[0]} meet in one row gap on the same side")
            pads.setdefault((gap, pin in spec.left), []).append((pin, y_centre))
            # a second track of the same pin in this gap lands on the first one's pad
            if not near:
                top.box(L.MET4, centre - pad, y_centre - pad, centre + pad, y_centre + pad)
                top.via(L.VIA4, centre, y_centre, L.VIA4_NM)
            bus5_top[pin] = max(bus5_top[pin], y_centre + L.VIA4_NM // 2
                                + L.VIA4_MET5_ENCLOSURE_NM)
            for column in members:
                top_stub(Unit(column, grid_row, None), turn == "up")

        # bottom plates: one met1 line a pin
        row_pins = list(dict.fromkeys(cap.bottom for _, cap in in_row))
        for line, pin in enumerate(row_pins):
            members = [column for column, cap in in_row if cap.bottom == pin]
            side = spec.side(next(cap for _, cap in in_row if cap.bottom == pin))
            y = _line_y(y_of(grid_row), line)
            x0_bus, x1_bus = bus_x[pin]
            if side == "left":
                x0, x1 = x0_bus, x_of(max(members)) + STUB_X_NM[1]
            else:
                x0, x1 = x_of(min(members)) + STUB_X_NM[0], x1_bus
            top.box(L.MET1, x0, y, x1, y + LINE_WIDTH_NM)
            via1_on_line((x0_bus + x1_bus) // 2, grid_row, line)
            bus_top[pin] = max(bus_top[pin], y + LINE_WIDTH_NM)
            for column in members:
                via1_on_line(x_of(column) + stub_centre, grid_row, line)

    # buses and pins
    pins = {}
    for pin, (x0, x1) in bus_x.items():
        top.box(L.MET2, x0, PIN_Y_NM, x1, bus_top[pin])
        top.label(L.MET2, pin, (x0 + x1) // 2, PIN_Y_NM + 250)
        pins[pin] = (L.MET2, (x0, PIN_Y_NM, x1, bus_top[pin]))
    for pin, (x0, x1) in bus5_x.items():
        top.box(L.MET5, x0, PIN_Y_NM, x1, bus5_top[pin])
        top.label(L.MET5, pin, (x0 + x1) // 2, PIN_Y_NM + 800)
        pins[pin] = (L.MET5, (x0, PIN_Y_NM, x1, bus5_top[pin]))
    top.label(L.MET3, spec.dummy, (strap_left[0] + strap_left[1]) // 2, PIN_Y_NM + 250)
    pins[spec.dummy] = (L.MET3, (strap_left[0], PIN_Y_NM, strap_left[1], strap_top))
    layout.pin_shapes = pins
    return layout


def write_gds(layout, spec, out_dir):
    import klayout.db as db

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell_name in (spec.name, f"{spec.name}_unit"):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        options.select_cell(layout.cell(cell_name).cell_index())
        path = out_dir / f"{cell_name}.gds"
        layout.write(str(path), options)
        paths[cell_name] = path
    return paths


# Netlister

def _environment():
    import jinja2

    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True,
        lstrip_blocks=True)


def netlist(spec, design_path):
    """SPICE of the array and of its unit: every unit its own MIM instance, no m=."""
    dummies = (spec.columns + 2) * (spec.rows + 2) - spec.active
    instances = []
    for cap in spec.caps:
        for k in range(cap.units):
            instances.append((f"{cap.name}_{k + 1}", cap.top, cap.bottom))
    for k in range(dummies):
        instances.append((f"DUM_{k + 1}", spec.dummy, spec.dummy))
    size = f"{spec.unit_um:g}"
    environment = _environment()
    common = dict(name=spec.name, design=str(design_path), w=size, l=size)
    array = environment.get_template("caparray.spice.j2").render(
        ports=spec.ports, instances=instances, **common)
    unit = environment.get_template("capunit.spice.j2").render(**common)
    return array, unit


LEF_LAYERS = {L.MET1: "met1", L.MET2: "met2", L.MET3: "met3", L.MET4: "met4", L.MET5: "met5"}


def block_lef(layout, name, ports, uses, what, command, source, layers):
    """LEF abstract of a compiled cell: each pin on its shape, LAYERS obstructed over the cell.

    USES maps a pin to its LEF USE; every other pin is a signal.
    """
    box = layout.cell(name).bbox()

    def um(value_nm):
        return f"{value_nm / 1000:.3f}"

    pins = []
    for pin in ports:
        metal, (x0, y0, x1, y1) = layout.pin_shapes[pin]
        pins.append(dict(name=pin, layer=LEF_LAYERS[metal], use=uses.get(pin, "SIGNAL"),
                         rect=" ".join(map(um, (x0, y0, x1, y1)))))
    return _environment().get_template("block.lef.j2").render(
        name=name, command=command, source=source, what=what,
        origin=f"{um(-box.left)} {um(-box.bottom)}",
        size=f"{um(box.width())} BY {um(box.height())}", pins=pins,
        obstruction=" ".join(map(um, (box.left, box.bottom, box.right, box.top))),
        layers=layers)


def lef(spec, layout):
    """Abstract of the array: each pin on its bus, every metal layer obstructed."""
    return block_lef(layout, spec.name, spec.ports, {spec.dummy: "GROUND"}, "capacitor array",
                     "celvo compile caparray", "celvo/compiler/caparray.py",
                     list(LEF_LAYERS.values()))


def mim_nominal_f(unit_um, units=1):
    """Capacitance of MIM units by the kit's typical area model: 2 fF/um^2 on (w + 0.15 um)^2."""
    return units * 2e-15 * (unit_um + 0.15) ** 2


def compile_array(design_path, name, out_dir):
    spec = load(design_path, name)
    placement = place(spec)
    layout = tile(spec, placement)
    write_gds(layout, spec, out_dir)
    array_text, unit_text = netlist(spec, design_path)
    out_dir = Path(out_dir)
    (out_dir / f"{name}.spice").write_text(array_text)
    (out_dir / f"{name}_unit.spice").write_text(unit_text)
    (out_dir / f"{name}.lef").write_text(lef(spec, layout))
    box = layout.cell(name).dbbox()
    units = (spec.columns + 2) * (spec.rows + 2)
    figures = {"units": units, "units_active": spec.active, "units_dummy": units - spec.active,
               "columns": spec.columns + 2, "rows": spec.rows + 2,
               "width_um": box.width(), "height_um": box.height(),
               "area_um2": box.width() * box.height()}
    for cap in spec.caps:
        figures[f"c_nominal_f_{cap.name}"] = mim_nominal_f(spec.unit_um, cap.units)
    return figures


def pattern(spec, placement):
    """Rows of the active block as text, top row first, for the datasheet."""
    width = max(len(cap.name) for cap in spec.caps)
    lines = []
    for row in reversed(range(spec.rows)):
        lines.append(" ".join(placement[(column, row)].ljust(width)
                              for column in range(spec.columns)).rstrip())
    return "\n".join(lines)

