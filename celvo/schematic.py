"""Read the `.subckt` that xschem writes for a cell and compare its devices with sizing.json.

SPICE syntax as in the ngspice User's Manual: a line starting with '+' continues the line
before it and '*' starts a comment line (section 2.1, "Circuit elements (device and model
lines)"); `.subckt NAME NODES ...` to `.ends` defines a subcircuit (section 2.4.3).
The sky130 fets are subcircuits, so each device line reads
`X<name> D G S B sky130_fd_pr__<model> L=.. W=.. nf=.. ...` (W is the total width, in um).
"""
import re
from dataclasses import dataclass

KIT_PREFIX = "sky130_fd_pr__"
_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\S+)")


@dataclass(frozen=True)
class Device:
    name: str       # instance name as in sizing.json ("M1"; the netlist's "X" prefix removed)
    nodes: tuple
    model: str      # "nfet_01v8" (kit prefix removed)
    w_um: float
    l_um: float
    nf: int


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """One X line -> Device; ValueError if the line has no model or no numeric L, W or nf."""
    m = re.search(r"\s\w+\s*=", line)
    head = (line[: m.start()] if m else line).split()
    params = {k.lower(): v for k, v in _PARAM.findall(line[m.start():] if m else "")}
    if len(head) < 3 or not head[-1].startswith(KIT_PREFIX):
        raise ValueError(f"no {KIT_PREFIX}* model on device line: {line!r}")
    try:
        w_um, l_um, nf = float(params["w"]), float(params["l"]), int(params["nf"])
    except (KeyError, ValueError) as e:
        raise ValueError(f"no numeric L, W and nf on device line: {line!r}") from e
    name = head[0][1:] if head[0][:1].upper() == "X" else head[0]
    return Device(name, tuple(head[1:-1]), head[-1][len(KIT_PREFIX):], w_um, l_um, nf)


def read_subckt(text, cell):
    """Ports (in order) and {name: Device} of `.subckt cell` in a netlist text."""
    ports, devices, inside = None, {}, False
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            return ports, devices
        elif inside and key.startswith("x"):
            dev = parse_device(line)
            devices[dev.name] = dev
    raise ValueError(f"no complete .subckt {cell} ... .ends in the netlist")


def size_mismatches(devices, sized, tol_um=1e-9):
    """Differences between netlist devices and sizing.json's "devices" table ([] when equal)."""
    out = [f"{n}: in sizing.json, not in the netlist" for n in sorted(set(sized) - set(devices))]
    out += [f"{n}: in the netlist, not in sizing.json" for n in sorted(set(devices) - set(sized))]
    for name in sorted(set(devices) & set(sized)):
        d, s = devices[name], sized[name]
        if d.model != s["type"]:
            out.append(f"{name}: model {d.model} != {s['type']}")
        if abs(d.w_um - s["w_um"]) > tol_um:
            out.append(f"{name}: W {d.w_um} um != {s['w_um']} um")
        if abs(d.l_um - s["l_um"]) > tol_um:
            out.append(f"{name}: L {d.l_um} um != {s['l_um']} um")
        if d.nf != s["nf"]:
            out.append(f"{name}: nf {d.nf} != {s['nf']}")
    return out
