"""Datasheet tables from ngspice run logs, from the values.csv that `signoff` writes and from the
wiring capacitors of an extracted netlist."""
import csv
import math
import re
import sys
from pathlib import Path

# A figure line as the benches echo it: "name = value", one space each side.
FIGURE = re.compile(r"^(\w+) =(?: (.*))?$")

# meas and echo print the same figure with different digits
SAME_REL = 1e-4


# a wiring capacitor of Magic's extraction: "Cw12 NET_A NET_B 1.2e-15"
WIRING = re.compile(r"^(Cw\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# signoff's 'where' of a mismatch row: the corner, then the statistic and the sample count
SAMPLES = re.compile(r"^(\w+), (\S+) of (\d+) samples$")


class ReportError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def _same(a, b):
    return abs(a - b) <= SAME_REL * max(abs(a), abs(b))


def _put(table, key, value, where):
    if key in table and not _same(table[key], value):
        raise ReportError(f"{where}: {key} printed twice with different values "
                          f"({table[key]:g} and {value:g})")
    table.setdefault(key, value)


def read_log(text, where="log"):
    """Figures {name: value} of one run log; a figure line without a number is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            _put(figures, name, _number((value or "").strip(), f"{where}:{number}"), f"{where}:{number}")
    if not figures:
        raise ReportError(f"{where}: no 'name = value' line")
    return figures


def read_runs(folder, corners):
    """{name: {corner: value}} from FOLDER/CORNER/run.log, one log for each corner."""
    folder = Path(folder)
    table = {}
    for corner in corners:
        log = folder / corner / "run.log"
        if not log.is_file():
            raise ReportError(f"{log}: missing")
        for name, value in read_log(log.read_text(), str(log)).items():
            table.setdefault(name, {})[corner] = value
    return table


def read_values(path, samples=None):
    """{row: {corner: value}}, units {row: unit}, corners in order, from signoff's values.csv.

    Rows over mismatch samples go to `samples` as {row: (corner, statistic, count, [low, high])}
    when a dict is given, and are refused when not.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise ReportError(f"{path}: the header must name {', '.join(sorted(need))}")
        table, units, corners, netlists = {}, {}, [], set()
        for number, entry in enumerate(reader, 2):
            where = f"{path}:{number}"
            if None in entry.values() or None in entry:
                raise ReportError(f"{where}: wrong number of fields")
            row, corner = entry["row"], entry["where"]
            if not row or not corner:
                raise ReportError(f"{where}: empty row or corner")
            if units.setdefault(row, entry["unit"]) != entry["unit"]:
                raise ReportError(f"{where}: {row} has two units")
            statistic = SAMPLES.match(corner)
            if statistic:
                if samples is None:
                    raise ReportError(f"{where}: {row} is a row over mismatch samples")
                found = samples.setdefault(row, (*statistic.groups(), []))
                if found[:3] != statistic.groups() or len(found[3]) == 2:
                    raise ReportError(f"{where}: {row} has more than one pair of sample values")
                found[3].append(_number(entry["value"], where))
                netlists.add(entry["netlist"])
                continue
            _put(table.setdefault(row, {}), corner, _number(entry["value"], where), where)
            netlists.add(entry["netlist"])
            if corner not in corners:
                corners.append(corner)
    for row, (_, _, _, values) in (samples or {}).items():
        if len(values) != 2:
            raise ReportError(f"{path}: {row} has one sample value, where the lower and upper "
                              "end of its statistic are printed")
        values.sort()
    if not table and not samples:
        raise ReportError(f"{path}: no values")
    if len(netlists) != 1:
        raise ReportError(f"{path}: values from more than one kind of netlist: {sorted(netlists)}")
    return table, units, corners


def read_wiring(text, where="netlist"):
    """{net: {neighbour: farads}} from the Cw lines of an extracted netlist, both ways round."""
    caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("Cw"):
            continue
        match = WIRING.match(line)
        if not match:
            raise ReportError(f"{where}:{number}: unreadable wiring capacitor: {line}")
        _, a, b, value = match.groups()
        c_f = _number(value, f"{where}:{number}")
        if c_f <= 0 or a == b:
            raise ReportError(f"{where}:{number}: {line} is not a capacitor between two nets")
        for net, other in ((a, b), (b, a)):
            neighbours = caps.setdefault(net, {})
            neighbours[other] = neighbours.get(other, 0.0) + c_f
    if not caps:
        raise ReportError(f"{where}: no Cw wiring capacitor")
    return caps


def wiring_markdown(caps, nets, neighbours=3):
    """Each net's wiring capacitance in fF and its largest neighbours, the largest first."""
    lines = ["| net | wiring (fF) | largest neighbours (fF) |", "|---|---|---|"]
    for net in nets:
        if net not in caps:
            raise ReportError(f"net {net} has no wiring capacitance")
        total_ff = sum(caps[net].values()) * 1e15
        ranked = sorted(caps[net].items(), key=lambda item: (-item[1], item[0]))[:neighbours]
        largest = ", ".join(f"{other} {c_f * 1e15:.2f}" for other, c_f in ranked)
        lines.append(f"| {net} | {total_ff:.2f} | {largest} |")
    return "\n".join(lines) + "\n"


def markdown(table, corners, units=None, digits=4):
    """A markdown table, a row for each figure and a column for each corner."""
    units = units or {}
    head = ["figure"] + (["unit"] if units else []) + corners
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, values in table.items():
        missing = [c for c in corners if c not in values]
        if missing:
            raise ReportError(f"{name}: no value at {', '.join(missing)}")
        cells = [f"{values[c]:#.{digits}g}" for c in corners]
        lines.append("| " + " | ".join([name] + ([units.get(name, "")] if units else []) + cells) + " |")
    return "\n".join(lines) + "\n"


def samples_markdown(samples, units, digits=4):
    """Rows over mismatch samples: the low and high end of each statistic."""
    lines = ["| figure | unit | corner | statistic | samples | low | high |",
             "|---|---|---|---|---|---|---|"]
    for row, (corner, statistic, count, (low, high)) in samples.items():
        lines.append(f"| {row} | {units.get(row, '')} | {corner} | {statistic} | {count} | "
                     f"{low:#.{digits}g} | {high:#.{digits}g} |")
    return "\n".join(lines) + "\n"


def main(argv):
    usage = ("usage: python3 -m celvo.report values VALUES_CSV\n"
             "       python3 -m celvo.report runs FOLDER CORNER[,CORNER...]\n"
             "       python3 -m celvo.report wiring NETLIST NET[,NET...]")
    try:
        if len(argv) == 2 and argv[0] == "values":
            samples = {}
            table, units, corners = read_values(argv[1], samples)
            if table:
                sys.stdout.write(markdown(table, corners, units))
            if samples:
                sys.stdout.write(("\n" if table else "") + samples_markdown(samples, units))
        elif len(argv) == 3 and argv[0] == "runs":
            corners = argv[2].split(",")
            sys.stdout.write(markdown(read_runs(argv[1], corners), corners))
        elif len(argv) == 3 and argv[0] == "wiring":
            path = Path(argv[1])
            if not path.is_file():
                raise ReportError(f"{path}: no such netlist")
            sys.stdout.write(wiring_markdown(read_wiring(path.read_text(), str(path)),
                                             argv[2].split(",")))
        else:
            print(usage, file=sys.stderr)
            return 2
    except ReportError as e:
        print(f"celvo report: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
