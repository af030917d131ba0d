"""Time of celvo budget a corner and of celvo size, each against the root-finding path."""
import math
import os
import platform
import sys
import time
from pathlib import Path

from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import budget, size, tables  # noqa: E402

DESIGN = ROOT / "designs" / "scia" / "design.toml"
SIZING = ROOT / "designs" / "scia" / "sizing.json"
CORNERS = ["tt", "ss_hot", "ff_cold"]
REPEATS = 3


# brentq over scalar look-ups, the product's path before the inverted tables, kept here only
def root_finding(self, l_um, w_um, nf, id_a, vds, vsb, diode=False):
    def excess(vgs):
        return self.current(l_um, w_um, nf, vgs if diode else vds, vsb, vgs) - id_a
    low, high = float(tables.VGS[0]), float(tables.VGS[-1])
    if excess(high) < 0:
        raise tables.TableError(f"{self.device} cannot carry {id_a * 1e6:.3g} uA")
    return brentq(excess, low, high, xtol=1e-9)


def timed(run):
    best = math.inf
    for _ in range(REPEATS):
        start = time.perf_counter()
        result = run()
        best = min(best, time.perf_counter() - start)
    return best, result


def largest_difference(fast, slow):
    worst = 0.0
    for corner, figures in fast.items():
        for name, value in figures.items():
            other = slow[corner][name]
            if isinstance(value, float) and value != other:
                worst = max(worst, abs(value - other) / max(abs(other), 1e-300))
    return worst


def main():
    inverted = tables.Table.vgs_for_current
    budget.budget(DESIGN, SIZING, CORNERS)
    print(f"machine = {platform.machine()}, {len(os.sched_getaffinity(0))} cores, "
          f"python {platform.python_version()}")

    for corner in CORNERS:
        fast_s, fast = timed(lambda: budget.budget(DESIGN, SIZING, [corner]))
        tables.Table.vgs_for_current = root_finding
        slow_s, slow = timed(lambda: budget.budget(DESIGN, SIZING, [corner]))
        tables.Table.vgs_for_current = inverted
        print(f"budget_{corner}_ms = {fast_s * 1e3:.1f}")
        print(f"budget_{corner}_root_finding_ms = {slow_s * 1e3:.1f}")
        print(f"budget_{corner}_ratio = {slow_s / fast_s:.1f}")
        print(f"budget_{corner}_largest_difference = {largest_difference(fast, slow):.2e}")

    def sized():
        return size.size(DESIGN, studies=True)["document"]
    start = time.perf_counter()
    fast = sized()
    fast_s = time.perf_counter() - start
    tables.Table.vgs_for_current = root_finding
    start = time.perf_counter()
    slow = sized()
    slow_s = time.perf_counter() - start
    tables.Table.vgs_for_current = inverted
    print(f"size_s = {fast_s:.1f}")
    print(f"size_root_finding_s = {slow_s:.1f}")
    print(f"size_ratio = {slow_s / fast_s:.1f}")
    print(f"size_same_sizing = {int(fast == slow)}")


if __name__ == "__main__":
    main()
