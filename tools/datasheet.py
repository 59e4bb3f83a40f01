"""Writes doc/datasheet.md from doc/datasheet.in.md, signoff's values of one run and the model plots' summary."""

import argparse
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_model  # noqa: E402
import results_table  # noqa: E402

COMMAND = "make datasheet (tools/datasheet.py)"
MARKER = re.compile(r"<!-- generated: (?P<name>[\w ]+) -->\n.*?<!-- end of generated (?P=name) -->", re.DOTALL)
CORNER_ORDER = ["tt", "slow", "fast"]

# The netlist column says schematic or layout. The model's rows, and the command benches whose column
# says only "configured", take their source from the bench instead.
NETLIST_SOURCES = {"schematic": "schematic", "layout": "extracted"}
BENCH_SOURCES = {"model": "model", "logic": "model", "flow": "extracted"}


class DatasheetError(Exception):
    pass


def load_config(path):
    """Corners and rows of one signoff configuration, with those of the limits file it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    parts = []
    if "include" in config:
        parts.append(load_config(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))),
                                              config["include"])))
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{path}: a row without a name or a figure")
    parts.append({"corners": [corner["name"] for corner in config.get("corner", [])],
                  "rows": {spec["name"]: spec for spec in config.get("spec", [])}})
    corners, rows = [], {}
    for part in parts:
        corners += [name for name in part["corners"] if name not in corners]
        rows.update(part["rows"])
    return {"corners": corners, "rows": rows}


def limit(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"≥ {spec['min']:g}"
    elif "max" in spec:
        text = f"≤ {spec['max']:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def source(spec, netlists):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    unknown = set(netlists) - set(NETLIST_SOURCES)
    if unknown:
        raise DatasheetError(f"row {spec['name']}: no source for netlist {', '.join(sorted(unknown))}")
    return ", ".join(sorted({NETLIST_SOURCES[name] for name in netlists}))


def ordered(corners):
    return [name for name in CORNER_ORDER if name in corners] + [name for name in corners if name not in CORNER_ORDER]


def characteristics(folder, config):
    """Tables of one configuration's rows and their definitions, and the cells that were judged but not measured."""
    order, values, units, netlists = results_table.read_values(folder)
    unknown = [name for name in order if name not in config["rows"]]
    if unknown:
        raise DatasheetError(f"{folder}: rows not in the configuration: {', '.join(unknown)}")
    corners = ordered(config["corners"] + [c for name in order for c in values[name] if c not in config["corners"]])
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    definitions = ["| Row | Definition |", "|---|---|"]
    missing = []
    for name, spec in config["rows"].items():
        if name in units and spec.get("unit", units[name]) != units[name]:
            raise DatasheetError(f"{folder}: row {name} is in {units[name]}, the configuration says {spec['unit']}")
        judged = spec.get("corners", config["corners"])
        cells = []
        for corner in corners:
            text = results_table.cell(values[name].get(corner, [])) if name in values else ""
            if not text and corner in judged:
                text = "not measured"
                missing.append(f"{name} at {corner}")
            cells.append(text)
        lines.append(f"| {name} | {limit(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source(spec, netlists.get(name, set()))} |")
        about = spec.get("about", "").replace("|", "\\|")
        definitions.append(f"| {name} | {about} |")
    return "\n".join(lines) + "\n\n" + "\n".join(definitions), missing


def power_sentence(folder, config, run):
    _, values, units, netlists = results_table.read_values(folder)
    found = values.get("power", {}).get("tt", [])
    if len(found) != 1 or "power" not in config["rows"]:
        raise DatasheetError(f"{folder}: {len(found)} values of the power row at tt, one expected")
    where = source(config["rows"]["power"], netlists["power"])
    return f"At tt the running modulator draws {found[0]:.3g} {units['power']} from VDD ({where}, {run})."


def offsets(params_files):
    lines = ["| Corner | OTA1 offset (mV) | Input offset before calibration (mV) | After calibration (mV) | Source |",
             "|---|---|---|---|---|"]
    for corner, path in params_files:
        params = plot_model.read_params(path)
        if "ota1_offset_mv" not in params:
            raise DatasheetError(f"{path}: no ota1_offset_mv")
        offset = params["ota1_offset_mv"]
        lines.append(f"| {corner} | {offset:.3g} | {2 * offset:.3g} | {2 * offset:.3g} | model, `{path}` |")
    return "\n".join(lines)


def model_plots(path):
    try:
        with open(path) as handle:
            summary = json.load(handle)
        images = summary["images"]
        where = f"model, {summary['corner']} parameters from `{summary['params']}`, {summary['run']}"
        lines = [f"![Spectrum of the model at -6 dBFS]({images['spectrum']})", "",
                 f"*Spectrum at -6 dBFS ({where}).*", "",
                 f"![SNDR of the model against input level]({images['level']})", "",
                 f"*SNDR in 250 kHz against input level ({where}).*", "",
                 "| Input level (dBFS) | " + " | ".join(f"{level['dbfs']:.0f}" for level in summary["levels"]) + " |",
                 "|---|" + "---|" * len(summary["levels"]),
                 "| SNDR (dB) | " + " | ".join(f"{level['sndr_db']:.1f}" for level in summary["levels"]) + " |", "",
                 f"![v2 of the model during the calibration]({images['calibration']})", "",
                 f"*v2 and the trim code from reset release, code {summary['cal_code']} after "
                 f"{summary['cal_cycles']} cycles ({where}).*"]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a summary of tools/plot_model.py ({error})") from None
    return "\n".join(lines)


def fill(template, blocks):
    """The template with every marked block filled; a marker without a block, or the reverse, fails."""
    found = [match.group("name") for match in MARKER.finditer(template)]
    if sorted(found) != sorted(blocks):
        raise DatasheetError(f"the template marks {sorted(found)}, the script writes {sorted(blocks)}")

    def replace(match):
        name = match.group("name")
        return f"<!-- generated: {name} -->\n{blocks[name]}\n<!-- end of generated {name} -->"

    return MARKER.sub(replace, template)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="label of the run that made the values")
    parser.add_argument("--template", default=os.path.join(ROOT, "doc", "datasheet.in.md"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--configs", default=os.path.join(ROOT, "signoff"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "model_plots.json"))
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=FILE",
                        help="the model's parameter file of a corner, for the offset")
    parser.add_argument("--power", default="paisa", help="the configuration whose power row is quoted")
    parser.add_argument("--allow-unmeasured", action="store_true",
                        help="write 'not measured' where a judged row has no value, and exit 0")
    parser.add_argument("folders", nargs="+", help="signoff's output folder of each configuration")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        raise DatasheetError("the run label is empty")
    params_files = []
    for item in arguments.params:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise DatasheetError(f"--params {item}: CORNER=FILE expected")
        params_files.append((corner, path))

    blocks = {"run": f"The values below come from {arguments.run}.", "offset": offsets(params_files),
              "model plots": model_plots(arguments.plots)}
    missing = []
    for folder in arguments.folders:
        name = os.path.basename(os.path.normpath(folder))
        config = load_config(os.path.join(arguments.configs, name + ".toml"))
        blocks[f"characteristics {name}"], unmeasured = characteristics(folder, config)
        missing += [f"{name}: {item}" for item in unmeasured]
        if name == arguments.power:
            blocks["power"] = power_sentence(folder, config, arguments.run)

    if "power" not in blocks:
        raise DatasheetError(f"no folder of the configuration {arguments.power}, whose power row is quoted")

    # nothing is written when a judged value is missing, unless asked for
    for item in missing:
        print(f"datasheet: not measured: {item}", file=sys.stderr)
    if missing and not arguments.allow_unmeasured:
        raise DatasheetError(f"{len(missing)} judged values are missing")

    try:
        with open(arguments.template) as handle:
            template = handle.read()
    except OSError as error:
        raise DatasheetError(f"{arguments.template}: {error.strerror}") from None
    text = fill(template, blocks)
    with open(arguments.out, "w") as handle:
        handle.write(f"<!-- Generated by {COMMAND} from {os.path.relpath(arguments.template, ROOT)}; "
                     "edit the template. -->\n" + text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, plot_model.PlotError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
