"""The DC error of every 400-cycle window inside each level of the dc testbench's records.

The dc row reads one window a level, placed SETTLE_CYCLES after the level starts. This script slides the
window over the whole level of the same records, so that the documents can say how far the figure moves
with the window's place, and which windows read above the row's limit. It judges nothing in CI. Run after `make check` as `python3 tools/dc_windows.py build/signoff/paisa`.
"""
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import paisa_measure as measure  # noqa: E402

TARGETS = (0.4, -0.4)


def window_errors(table, threshold):
    """For each level, the error in % FS of every window that lies inside it, by its start in cycles after
    the level's first edge; the dc row's window is the one at SETTLE_CYCLES."""
    time, clock, bitstream, signal, reference = measure.need(table, "time", "clk", "bs", "x", "vs")
    edges = measure.clock_edges(time, clock)
    ratio = measure.sample(time, signal, edges) / measure.sample(time, reference, edges)
    bits = measure.bits_after_edges(time, bitstream, edges, threshold)
    length = measure.SETTLE_CYCLES + measure.WINDOW_CYCLES
    errors = {}
    for target in TARGETS:
        found = [run for run in measure.plateaus(ratio, tolerance=0.005)
                 if abs(np.mean(ratio[run[0]:run[1]]) - target) < 0.05 and run[1] - run[0] >= length]
        if not found:
            raise measure.MeasureError(f"no input plateau of {length} cycles at {target:+.1f} FS")
        first, last = found[-1]
        errors[target] = [100 * abs(measure.bitstream_mean(bits[start:start + measure.WINDOW_CYCLES])
                                    - float(np.mean(ratio[start:start + measure.WINDOW_CYCLES])))
                          for start in range(first, last - measure.WINDOW_CYCLES + 1)]
    return errors


def read_limits(config):
    """The supply of each corner and the dc_error row's limit."""
    with open(config, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "dc_error"]
    if len(rows) != 1 or "max" not in rows[0]:
        sys.exit(f"{config}: no dc_error row with a max")
    return {corner["name"]: corner["vdd"] for corner in limits.get("corner", [])}, rows[0]["max"]


def main(folder, config=os.path.join(ROOT, "signoff", "paisa.limits.toml")):
    supplies, limit = read_limits(config)
    base = os.path.join(folder, "spec", "dc")
    corners = sorted(os.listdir(base)) if os.path.isdir(base) else []
    if not corners:
        sys.exit(f"{base}: no dc runs")
    print("| Corner | Level (FS) | Windows | Row's window (% FS) | Least (% FS) | Greatest (% FS) | Greatest at (cycles) "
          f"| Starts above {limit:g}% FS (cycles) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in corners:
        if corner not in supplies:
            sys.exit(f"{config}: no corner {corner}")
        try:
            table = measure.read_table(os.path.join(base, corner, "dc.txt"))
            errors = window_errors(table, supplies[corner] / 2)
        except (OSError, measure.MeasureError) as error:
            sys.exit(f"{corner}: {error}")
        for target, values in errors.items():
            above = ", ".join(str(start) for start, value in enumerate(values) if value > limit) or "none"
            print(f"| {corner} | {target:+.1f} | {len(values)} | {values[measure.SETTLE_CYCLES]:.3f} | "
                  f"{min(values):.3f} | {max(values):.3f} | {int(np.argmax(values))} | {above} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dc_windows.py build/signoff/paisa")
    main(sys.argv[1])
