"""Drain current and gm of the schematic's instance (nrd = nrs = 0.29/W) against the extracted one.

    python3 doc/gmid/schematic_vs_extracted.py [--corner tt ...]

Prints a markdown table, one row a device, length and region. Both instances sit on the same
gate, source and bulk, each with its own drain source, at W = 1 um per finger for the NMOS and
2.5 um for the PMOS.
"""
import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from celvo import spice, tables  # noqa: E402

DEVICES = {"nfet_01v8": ([0.15, 0.5, 1.0], 1.0), "pfet_01v8": ([0.15, 0.5, 1.0], 2.5),
           "nfet_01v8_lvt": ([0.35, 0.5, 1.0], 5.0)}
# VGS, VDS, VSB magnitudes; in saturation about 0.2 V over the threshold of each type
TRIODE = (1.2, 0.05, 0.0)
SATURATION_VGS_V = {"nfet_01v8": 0.8, "pfet_01v8": 1.2, "nfet_01v8_lvt": 0.6}


def regions(device):
    return {"triode": TRIODE, "saturation": (SATURATION_VGS_V[device], 0.9, 0.0)}
PMOS_SOURCE_V = 1.8


def deck(device, lengths, w_um):
    sign = -1 if device in tables.PMOS else 1
    source_v = PMOS_SOURCE_V if sign < 0 else 0.0
    lines = [f"schematic against extracted instance of {device}", f"Vs s 0 {source_v:g}",
             "Vg g 0 0", "Vb b 0 0"]
    for k, l_um in enumerate(lengths):
        for tag, make in (("sch", tables.schematic_instance), ("ext", tables.extracted_instance)):
            lines.append(f"Vd{tag}{k} d{tag}{k} 0 0")
            lines.append(make(f"{tag}{k}", f"d{tag}{k} g s b", device, l_um, w_um, 1))
    lines.append(".control")
    for region, (vgs, vds, vsb) in regions(device).items():
        lines += [f"alter vg dc = {source_v + sign * vgs:g}", f"alter vb dc = {source_v - sign * vsb:g}"]
        lines += [f"alter vd{tag}{k} dc = {source_v + sign * vds:g}"
                  for k in range(len(lengths)) for tag in ("sch", "ext")]
        lines.append("op")
        for k in range(len(lengths)):
            for tag in ("sch", "ext"):
                name = f"{region}_{tag}{k}"
                probe = f"@m.x{tag}{k}.msky130_fd_pr__{device}[gm]"
                lines += [f"let id_{name} = {-sign}*i(vd{tag}{k})", f"echo id_{name} = $&id_{name}",
                          f"let gm_{name} = {probe}", f"echo gm_{name} = $&gm_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    args = parser.parse_args()
    print("| corner | device | L (µm) | region | id schematic (µA) | id extracted (µA) | "
          "id difference | gm difference |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in args.corner or ["tt"]:
        for device, (lengths, w_um) in DEVICES.items():
            with tempfile.TemporaryDirectory() as folder:
                figures = spice.run(deck(device, lengths, w_um), folder, corner)
            for k, l_um in enumerate(lengths):
                for region in regions(device):
                    sch, ext = (figures[f"id_{region}_{t}{k}"] for t in ("sch", "ext"))
                    gm_sch, gm_ext = (figures[f"gm_{region}_{t}{k}"] for t in ("sch", "ext"))
                    print(f"| {corner} | `{device}` | {l_um:g} | {region} | {sch * 1e6:.3f} | "
                          f"{ext * 1e6:.3f} | {100 * (sch / ext - 1):+.2f} % | "
                          f"{100 * (gm_sch / gm_ext - 1):+.2f} % |")


if __name__ == "__main__":
    main()
