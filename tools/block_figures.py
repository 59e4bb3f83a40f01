"""The block figures that the loop model reads, from the schematics and from the extraction.

Generated file: doc/block_figures.json, by `make block-figures`, which runs the model's block testbenches
(the params command) and the bias start-up testbench at tt, slow and fast once with --schematic and once
on the configurations' extracted cells. tools/datasheet.py turns it into the datasheet's table.
"""

import argparse
import json
import os
import re
import sys

CORNERS = ["tt", "slow", "fast"]
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")

# block, source file, figure, label, unit
FIGURES = [
    ("comparator", "params", "comp_delta_mv", "trip width Δ", "mV"),
    ("comparator", "params", "comp_offset_mv", "offset", "mV"),
    ("comparator", "params", "comp_delay_ns", "delay", "ns"),
    ("DAC", "params", "dac_delay_ns", "delay", "ns"),
    ("DAC", "params", "dac_edge_ns", "edge", "ns"),
    ("DAC", "params", "dac_skew_ns", "rise/fall skew", "ns"),
    ("DAC", "params", "res_delay_ns", "delay of the 100 kΩ resistor", "ns"),
    ("bias", "startup", "ibias_ua", "reference current", "µA"),
    ("bias", "startup", "ihyst_ua", "hysteresis current", "µA"),
]

SOURCES = {"params": ("params", "params.txt"), "startup": ("startup", "run.log")}


class FiguresError(Exception):
    pass


def printed(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FiguresError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                found[match.group("name")] = float(match.group("value"))
            except ValueError:
                continue
    return found


def figures(folders):
    """Every figure at every corner from the run folders of one netlist, by figure name."""
    values = {}
    for source, (bench, log) in SOURCES.items():
        for corner in CORNERS:
            path = os.path.join(folders[source], "spec", bench, corner, log)
            found = printed(path)
            for _, wanted, name, _, _ in FIGURES:
                if wanted != source:
                    continue
                if name not in found:
                    raise FiguresError(f"{path}: no {name}")
                values.setdefault(name, {})[corner] = found[name]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="label of the runs that left the folders")
    parser.add_argument("--schematic", nargs=2, required=True, metavar=("PARAMS", "STARTUP"),
                        help="signoff's output folders of the schematic runs")
    parser.add_argument("--extracted", nargs=2, required=True, metavar=("PARAMS", "STARTUP"),
                        help="signoff's output folders of the runs on the extracted cells")
    parser.add_argument("out", help="the summary to write")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        raise FiguresError("--run needs the label of the runs")
    schematic = figures(dict(zip(("params", "startup"), arguments.schematic)))
    extracted = figures(dict(zip(("params", "startup"), arguments.extracted)))
    rows = [{"block": block, "figure": name, "label": label, "unit": unit,
             "schematic": schematic[name], "extracted": extracted[name]}
            for block, _, name, label, unit in FIGURES]
    with open(arguments.out, "w") as handle:
        json.dump({"run": arguments.run, "corners": CORNERS, "rows": rows}, handle, indent=1)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FiguresError as error:
        print(f"block_figures: {error}", file=sys.stderr)
        sys.exit(1)
