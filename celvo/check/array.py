"""Symmetry check of a compiled capacitor array, read back from its GDS.

A unit is known by the pins its two plates reach through the drawn wiring, never by a text or a
cell name beside it, so the check holds for any tiler that draws the units of the design file.
"""
import math
from pathlib import Path

from celvo.compiler import caparray
from celvo.compiler import layers as L

CENTROID_TOLERANCE_UM = 0.01
GRID_GAP_UM = 1.0           # unit centres farther apart than this start a new column or row
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def _read(gds_path, name):
    import klayout.db as db

    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file: it does not begin with a GDS header")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        reason = str(e).split(", in file")[0]
        raise CheckError(f"{path} cannot be read as GDS: {reason}") from None
    top = layout.cell(name)
    if top is None:
        cells = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise CheckError(f"{path} has no cell {name} (cells: {cells})")
    return layout, top


def _labels(layout, top):
    """Texts drawn in the top cell itself, as (metal, pin, x_um, y_um)."""
    labels = []
    for metal, purpose in L.LABEL.items():
        index = layout.find_layer(*purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((metal, shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
    return labels


def _connectivity(layout, top):
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {}
    for drawn in (L.MET1, L.VIA1, L.MET2, L.VIA2, L.MET3, L.VIA3, L.MET4, L.VIA4, L.MET5, L.CAPM):
        layer[drawn] = l2n.make_polygon_layer(layout.layer(*drawn), f"{drawn[0]}_{drawn[1]}")

    # a via3 over capm lands on the top plate, a via3 beside it on met3
    via3_capm = layer[L.VIA3] & layer[L.CAPM]
    via3_met3 = layer[L.VIA3] - layer[L.CAPM]
    l2n.register(via3_capm, "via3_capm")
    l2n.register(via3_met3, "via3_met3")
    chains = ((L.MET1, L.VIA1, L.MET2, L.VIA2, L.MET3), (L.MET4, L.VIA4, L.MET5))
    for chain in chains:
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(layer[lower], layer[upper])
    for region in layer.values():
        l2n.connect(region)
    l2n.connect(layer[L.MET3], via3_met3)
    l2n.connect(via3_met3, layer[L.MET4])
    l2n.connect(layer[L.MET4], via3_capm)
    l2n.connect(via3_capm, layer[L.CAPM])
    l2n.extract_netlist()
    return l2n, layer


def _clusters(values_um):
    """Column (or row) index of each value, a new one past every gap of GRID_GAP_UM."""
    index, groups = {}, []
    for value in sorted(set(values_um)):
        if not groups or value - groups[-1][-1] > GRID_GAP_UM:
            groups.append([])
        groups[-1].append(value)
        index[value] = len(groups) - 1
    return index, [sum(group) / len(group) for group in groups]


def check(gds_path, design_path, name):
    import klayout.db as db

    try:
        spec = caparray.load(design_path, name)
    except caparray.CompileError as e:
        raise CheckError(str(e)) from None
    layout, top = _read(gds_path, name)

    l2n, layer = _connectivity(layout, top)
    pins = {}
    for metal, pin, x_um, y_um in _labels(layout, top):
        net = l2n.probe_net(layer[metal], db.DPoint(x_um, y_um))
        if net is not None:
            pins.setdefault(net.qname(), set()).add(pin)
    if not pins:
        raise CheckError(f"cell {name} of {gds_path} has no pin label on its metal")

    capm = db.Region(top.begin_shapes_rec(layout.layer(*L.CAPM))).merged()
    if capm.is_empty():
        raise CheckError(f"cell {name} of {gds_path} has no MIM unit: nothing on capm "
                         f"{L.CAPM[0]}/{L.CAPM[1]}")
    # centres in half database units, so the centroid sums stay exact
    dbu = layout.dbu
    box = capm.bbox()
    centre2 = box.left + box.right, box.bottom + box.top
    units = [(unit.left + unit.right, unit.bottom + unit.top)
             for unit in (polygon.bbox() for polygon in capm.each())]
    column_of, column_x = _clusters([x2 * dbu / 2 for x2, _ in units])
    row_of, row_y = _clusters([y2 * dbu / 2 for _, y2 in units])

    def where(column, row):
        return (f"column {column} row {row} (x = {column_x[column]:.3f} um, "
                f"y = {row_y[row]:.3f} um)")

    def plate(probe_layer, point):
        net = l2n.probe_net(probe_layer, point)
        return sorted(pins.get(net.qname(), ())) if net is not None else []

    def kind(point):
        """Capacitor name or the dummy pin of a unit, or None and the fault."""
        plates = {"top": plate(layer[L.CAPM], point), "bottom": plate(layer[L.MET3], point)}
        faults = [f"its {side} plate reaches "
                  + (f"several pins ({', '.join(reached)})" if reached else "no pin")
                  for side, reached in plates.items() if len(reached) != 1]
        if faults:
            return None, " and ".join(faults)
        pair = plates["top"][0], plates["bottom"][0]
        if pair == (spec.dummy, spec.dummy):
            return spec.dummy, None
        if pair in by_pair:
            return by_pair[pair], None
        return None, (f"its plates are on {pair[0]} (top) and {pair[1]} (bottom), "
                      "which is no capacitor of the design")

    by_pair = {(cap.top, cap.bottom): cap.name for cap in spec.caps}
    found = {cap.name: [] for cap in spec.caps}
    held = {}
    problems = []
    for x2, y2 in units:
        point = db.DPoint(x2 * dbu / 2, y2 * dbu / 2)
        position = column_of[point.x], row_of[point.y]
        unit_kind, fault = kind(point)
        held.setdefault(position, []).append(unit_kind)
        if fault:
            problems.append(f"unit at {where(*position)}: {fault}")
        elif unit_kind in found:
            found[unit_kind].append((x2, y2))

    # counts and centroids
    figures = {}
    offsets = {}
    for cap in spec.caps:
        points = found[cap.name]
        figures[f"units_{cap.name}"] = len(points)
        if len(points) != cap.units:
            problems.append(f"{cap.name} has {len(points)} units where the design gives "
                            f"{cap.units}")
        if not points:
            continue
        count = len(points)
        dx_um = (sum(x2 for x2, _ in points) - count * centre2[0]) * dbu / (2 * count)
        dy_um = (sum(y2 for _, y2 in points) - count * centre2[1]) * dbu / (2 * count)
        figures[f"centroid_dx_um_{cap.name}"] = dx_um
        figures[f"centroid_dy_um_{cap.name}"] = dy_um
        offsets[cap.name] = math.hypot(dx_um, dy_um)
        if offsets[cap.name] > CENTROID_TOLERANCE_UM + 1e-9:
            problems.append(f"{cap.name} centroid is {offsets[cap.name]:.4f} um off the array "
                            f"centre (dx = {dx_um:.4f} um, dy = {dy_um:.4f} um), over the "
                            f"{CENTROID_TOLERANCE_UM} um allowed")
    if offsets:
        worst = max(offsets, key=offsets.get)
        figures["centroid_error_um"] = offsets[worst]
        figures["centroid_worst"] = worst

    # dummy ring
    last_column, last_row = len(column_x) - 1, len(row_y) - 1
    ring = [(column, row) for column in range(last_column + 1) for row in range(last_row + 1)
            if column in (0, last_column) or row in (0, last_row)]
    missing = 0
    for position in ring:
        if spec.dummy not in held.get(position, []):
            missing += 1
            problems.append(f"ring position {where(*position)} holds no dummy")
    figures["units_dummy"] = sum(kinds.count(spec.dummy) for kinds in held.values())
    figures["columns"] = len(column_x)
    figures["rows"] = len(row_y)
    figures["ring_positions"] = len(ring)
    figures["ring_missing"] = missing
    return figures, problems
