"""Writes doc/datasheet.md from doc/datasheet.in.md, signoff's values and row table of one run, the pending list
and the model plots' summary."""

import argparse
import fnmatch
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import results_table  # noqa: E402

COMMAND = "make datasheet (tools/datasheet.py)"
MARKER = re.compile(r"<!-- generated: (?P<name>[\w ]+) -->\n(?P<body>.*?)\n?<!-- end of generated (?P=name) -->",
                    re.DOTALL)
CORNER_ORDER = ["tt", "slow", "fast"]

# signoff's netlist column: "layout" in a block's configuration and "configured" in the whole circuit's mean that
# every cell of the bench came from its extraction, and "schematic" that at least one came from a netlist with no
# layout. Where every leaf block of the configuration has its extraction, that one is a kit standard cell.
NETLIST_SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
KIT_CELLS_SOURCE = "extracted + kit cells"
# The model's rows and the flow's take their source from the bench. The agreement bench compares the model with
# a transistor run of the extracted leaf blocks and the kit's standard cells.
BENCH_SOURCES = {"model": "model", "logic": "model", "flow": "extracted",
                 "agreement": "model against extracted + kit cells"}


class DatasheetError(Exception):
    pass


def load_config(path):
    """Corners and rows of one signoff configuration, with those of the limits file it includes.

    The included file holds the specification's rows; a row written in the configuration itself is the
    project's own. all_extracted says whether every leaf block of the library is simulated from its extraction.
    """
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows = [], {}
    if "include" in config:
        included = load_config(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))),
                                            config["include"]))
        corners, rows = included["corners"], dict(included["rows"])
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{path}: a row without a name or a figure")
    corners += [corner["name"] for corner in config.get("corner", []) if corner["name"] not in corners]
    rows.update({spec["name"]: spec for spec in config.get("spec", [])})
    cells = config.get("library", {}).get("cells", [])
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("extracted")}
    return {"corners": corners, "rows": rows, "own": {spec["name"] for spec in config.get("spec", [])},
            "all_extracted": bool(cells) and set(cells) <= extracted}


def limit(spec, own=False):
    """The row's limit, marked where it gates nothing or where it is the project's own, not the specification's."""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"≥ {spec['min']:g}"
    elif "max" in spec:
        text = f"≤ {spec['max']:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "") + (" (own)" if own else "")


def source(spec, netlists, all_extracted=False):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    unknown = set(netlists) - set(NETLIST_SOURCES)
    if unknown:
        raise DatasheetError(f"row {spec['name']}: no source for netlist {', '.join(sorted(unknown))}")
    return ", ".join(sorted({KIT_CELLS_SOURCE if name == "schematic" and all_extracted else NETLIST_SOURCES[name]
                             for name in netlists}))


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def read_pending(path):
    """Keys of the pending list, which may hold *; a line is a key and its reason, and # starts a comment."""
    return [line.split()[0] for line in read_lines(path) if line.strip() and not line.lstrip().startswith("#")]


def statuses(folder, config, name, pending):
    """signoff's status of each row from the run's spec/table.md, with the worst corner of a missed row and
    whether a key of the pending list covers it.

    table.md has one line a row, in the configuration's order, headed by the row's about text or its name.
    """
    path = os.path.join(folder, "spec", "table.md")
    body = [line for line in read_lines(path)[2:] if line.strip()]
    if len(body) != len(config["rows"]):
        raise DatasheetError(f"{path}: {len(body)} rows, the configuration has {len(config['rows'])}")
    found = {}
    for line, (row, spec) in zip(body, config["rows"].items()):
        head = "| " + (spec.get("about") or row).replace("|", "\\|") + " | "
        if not line.startswith(head) or not line.endswith(" |"):
            raise DatasheetError(f"{path}: the line {line[:60]!r} is not row {row}")
        cells = line[len(head):-2].split(" | ")
        if len(cells) != 7:
            raise DatasheetError(f"{path}: row {row} has {len(cells)} cells after its name, 7 expected")
        # "on the schematic" follows the verdict where a cell of the bench had no layout, as Source says
        where, status = cells[3], cells[6].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if status not in ("met", "missed"):
            raise DatasheetError(f"{path}: row {row} is {status!r}")
        if status == "missed":
            status += f", worst at {where.split(' sample ')[0]}"
            if any(fnmatch.fnmatchcase(f"{name}:spec:{row}", key) for key in pending):
                status += ", pending"
        found[row] = status
    return found


def ordered(corners):
    return [name for name in CORNER_ORDER if name in corners] + [name for name in corners if name not in CORNER_ORDER]


def characteristics(folder, config, status=None):
    """Tables of one configuration's rows and their definitions, and the cells that were judged but not measured.

    status, signoff's word for each row (see statuses), adds a Status column.
    """
    order, values, units, netlists = results_table.read_values(folder)
    unknown = [name for name in order if name not in config["rows"]]
    if unknown:
        raise DatasheetError(f"{folder}: rows not in the configuration: {', '.join(unknown)}")
    corners = ordered(config["corners"] + [c for name in order for c in values[name] if c not in config["corners"]])
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |" + " Status |" * (status is not None) + " Source |",
             "|---|---|---|" + "---|" * len(corners) + "---|" * (status is not None) + "---|"]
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
        if status is not None:
            cells.append(status[name])
        lines.append(f"| {name} | {limit(spec, name in config.get('own', ()))} | {spec.get('unit', '')} | "
                     + " | ".join(cells)
                     + f" | {source(spec, netlists.get(name, set()), config.get('all_extracted', False))} |")
        about = spec.get("about", "").replace("|", "\\|")
        definitions.append(f"| {name} | {about} |")
    return "\n".join(lines) + "\n\n" + "\n".join(definitions), missing


# figures that a bench's script prints, in the folder of each run
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+)_sample_(?P<index>\d+)$")
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)\s*$")
RUN_LOGS = ["post.log", "command.log"]

POWER_BLOCKS = [("bias", "bias"), ("int1", "first integrator"),
                ("int2", "second integrator and calibration path"), ("comp", "comparator"),
                ("dac", "DAC drivers (three DACs and the bit driver)"),
                ("glue", "sampler and glue (clock buffer, flip-flop, logic buffers and gates, output buffer)")]


def printed_figures(path, names):
    """The named figures that a run printed as 'name = number'; other lines are left alone."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group("name") in names:
            try:
                found[match.group("name")] = float(match.group("value"))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group('name')} = {match.group('value')!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def run_log(folder):
    for name in RUN_LOGS:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise DatasheetError(f"{folder}: no {' or '.join(RUN_LOGS)}")


def sample_figures(folder, bench, names):
    """Figures of every mismatch sample of a bench, by corner, from the log of each sample's run."""
    base = os.path.join(folder, "spec", bench)
    try:
        entries = sorted(os.listdir(base))
    except OSError as error:
        raise DatasheetError(f"{base}: {error.strerror}") from None
    samples = {}
    for entry in entries:
        match = SAMPLE_FOLDER.match(entry)
        if match:
            figures = printed_figures(run_log(os.path.join(base, entry)), names)
            samples.setdefault(match.group("corner"), {})[int(match.group("index"))] = figures
    if not samples:
        raise DatasheetError(f"{base}: no sample runs")
    return samples


def mean_and_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise DatasheetError("a spread needs two samples at least")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def offsets(folder, config, run):
    """Mean and sigma of the input-referred offset before and after calibration at each corner."""
    spec = config["rows"].get("input_offset")
    if spec is None:
        raise DatasheetError("the configuration has no input_offset row")
    names = ["offset_before_mv", "offset_after_mv", "ota1_offset_mv", "offset_code_span_uv", "cal_code"]
    samples = sample_figures(folder, "offset", names)
    _, values, _, netlists = results_table.read_values(folder)
    judged = values.get("input_offset", {})
    lines = ["| Corner | Runs | Before calibration, mean (mV) | Before, σ (mV) | Code after | "
             "After calibration, mean (mV) | After, σ (mV) | OTA1 offset, σ (mV) | Rest, σ (µV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    span = 0.0
    for corner in spec.get("corners", config["corners"]):
        runs = samples.get(corner, {})
        if len(runs) < spec.get("samples", 2):
            raise DatasheetError(f"{folder}: {len(runs)} offset runs at {corner}, the row asks for {spec.get('samples')}")
        after = [runs[index]["offset_after_mv"] for index in sorted(runs)]
        if sorted(judged.get(corner, [])) != sorted(after):
            raise DatasheetError(f"{folder}: the offsets printed at {corner} are not the ones judged in spec/values.csv")
        codes = {runs[index]["cal_code"] for index in runs}
        if len(codes) != 1:
            raise DatasheetError(f"{folder}: more than one calibrated code at {corner}")
        before = mean_and_sigma([runs[index]["offset_before_mv"] for index in sorted(runs)])
        calibrated = mean_and_sigma(after)
        ota = mean_and_sigma([runs[index]["ota1_offset_mv"] for index in sorted(runs)])
        # what OTA1's offset, at a noise gain of -2, leaves to R1, R1d and the DAC gates
        rest = mean_and_sigma([1e3 * (runs[index]["offset_before_mv"] + 2 * runs[index]["ota1_offset_mv"])
                               for index in sorted(runs)])
        span = max([span] + [runs[index]["offset_code_span_uv"] for index in runs])
        lines.append(f"| {corner} | {len(runs)} | {before[0]:.3f} | {before[1]:.3f} | {codes.pop():.0f} | "
                     f"{calibrated[0]:.3f} | {calibrated[1]:.3f} | {ota[1]:.3f} | {rest[1]:.1f} |")
    where = source(spec, netlists.get("input_offset", set()), config.get("all_extracted", False))
    return ("\n".join(lines) + f"\n\nIn every run the offsets at codes 16, 11, 4 and 21 differ by at most "
            f"{span:.2g} µV ({where}, {run}).")


def power(folder, config, flow_folder, run, flow_run):
    """Power by block at tt from the dc run, with the calibration logic's power from the flow."""
    names = ["power_mw", "power_load_mw"] + [f"power_{block}_mw" for block, _ in POWER_BLOCKS]
    figures = printed_figures(run_log(os.path.join(folder, "spec", "dc", "tt")), names)
    _, values, units, netlists = results_table.read_values(folder)
    judged = values.get("power", {}).get("tt", [])
    if len(judged) != 1 or "power" not in config["rows"]:
        raise DatasheetError(f"{folder}: {len(judged)} values of the power row at tt, one expected")
    if not math.isclose(judged[0], figures["power_mw"], rel_tol=1e-5):
        raise DatasheetError(f"{folder}: the dc run printed {figures['power_mw']} mW, the power row judged {judged[0]}")
    logic = printed_figures(run_log(os.path.join(flow_folder, "spec", "flow", "tt")), ["logic_power_uw"])
    where = source(config["rows"]["power"], netlists["power"], config.get("all_extracted", False))
    total = figures["power_mw"]
    lines = ["| Block | Power (mW) | Share of the total |", "|---|---|---|"]
    for block, label in POWER_BLOCKS:
        value = figures[f"power_{block}_mw"]
        lines.append(f"| {label} | {value:.3f} | {100 * value / total:.1f}% |")
    lines.append(f"| the testbench's flip-flop on BS | {figures['power_load_mw']:.3f} | "
                 f"{100 * figures['power_load_mw'] / total:.1f}% |")
    lines.append(f"| total, the power row | {total:.3f} | 100% |")
    return (f"At tt the running modulator draws {total:.3g} {units['power']} from VDD ({where}, {run}).\n\n"
            + "\n".join(lines)
            + f"\n\nThe calibration logic, which is co-simulated and draws nothing in ngspice, adds an estimated "
            f"{logic['logic_power_uw'] / 1e3:.3f} mW at 64 MHz from OpenROAD's report_power on the routed design "
            f"(extracted, {flow_run}).")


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


def block_figures(path):
    """Schematic against extracted figures of the drawn blocks, from tools/block_figures.py's summary."""
    try:
        with open(path) as handle:
            summary = json.load(handle)
        corners = summary["corners"]
        lines = ["| Block | Figure | Unit | " + " | ".join(f"{corner} schematic | {corner} extracted" for corner in corners) + " |",
                 "|---|---|---|" + "---|---|" * len(corners)]
        for row in summary["rows"]:
            cells = " | ".join(f"{row['schematic'][corner]:.4g} | {row['extracted'][corner]:.4g}" for corner in corners)
            lines.append(f"| {row['block']} | {row['label']} (`{row['figure']}`) | {row['unit']} | {cells} |")
        lines += ["", f"*From {summary['run']}.*"]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a summary of tools/block_figures.py ({error})") from None
    return "\n".join(lines)


def floorplan(path):
    """Block areas and the wires between blocks, from tools/floorplan.py's summary."""
    try:
        with open(path) as handle:
            summary = json.load(handle)
        lines = ["| Block | Cell | Width (µm) | Height (µm) | Area (µm²) | Size from |",
                 "|---|---|---|---|---|---|"]
        seen = set()
        for block in summary["blocks"]:
            key = block["cell"] or block["name"]
            if key in seen:
                continue
            seen.add(key)
            lines.append(f"| {block['about']} | {block['cell'] or '(not drawn)'} | {block['width']:.1f} | "
                         f"{block['height']:.1f} | {block['width'] * block['height']:.0f} | "
                         f"{'GDS' if block['drawn'] else 'estimate'} |")
        lines += ["", "| Net | From, to | Length (µm) | Load (fF) |", "|---|---|---|---|"]
        for wire in summary["wires"]:
            lines.append(f"| {wire['net']} | {', '.join(wire['pins'])} | {wire['length_um']:.0f} | {wire['load_ff']:.1f} |")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a summary of tools/floorplan.py ({error})") from None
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


def bench_folders(items, default):
    """BENCH=FOLDER=LABEL overrides of where a bench's runs are and which run made them."""
    folders = {}
    for item in items:
        bench, _, rest = item.partition("=")
        folder, _, label = rest.partition("=")
        if not bench or not folder or not label.strip():
            raise DatasheetError(f"--bench {item}: BENCH=FOLDER=LABEL expected")
        folders[bench] = (folder, label)
    return lambda bench: folders.get(bench, default)


def generated_blocks(path):
    """The generated blocks of an earlier datasheet, by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    return {match.group("name"): match.group("body") for match in MARKER.finditer(text)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="label of the run that left the configurations' folders")
    parser.add_argument("--template", default=os.path.join(ROOT, "doc", "datasheet.in.md"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--configs", default=os.path.join(ROOT, "signoff"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "model_plots.json"))
    parser.add_argument("--blocks", default=os.path.join(ROOT, "doc", "block_figures.json"))
    parser.add_argument("--floorplan", default=os.path.join(ROOT, "doc", "floorplan.json"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"),
                        help="the pending list that the run judged against")
    parser.add_argument("--power", default="paisa", help="the configuration whose power and offset are quoted")
    parser.add_argument("--bench", action="append", default=[], metavar="BENCH=FOLDER=LABEL",
                        help="take the offset, dc or flow runs from another signoff folder, made by the run LABEL")
    parser.add_argument("--keep", metavar="DATASHEET",
                        help="copy the blocks that no folder given here writes from an earlier datasheet")
    parser.add_argument("--allow-unmeasured", action="store_true",
                        help="write 'not measured' where a judged row has no value, and exit 0")
    parser.add_argument("folders", nargs="*", help="signoff's output folder of each configuration")
    arguments = parser.parse_args(argv)
    if arguments.folders and not (arguments.run or "").strip():
        raise DatasheetError("the folders need the label of the run that left them (--run)")

    blocks = {"model plots": model_plots(arguments.plots), "block figures": block_figures(arguments.blocks),
              "floorplan": floorplan(arguments.floorplan)}
    if arguments.folders:
        blocks["run"] = f"The values below come from {arguments.run}."
    missing = []
    main_folder = None
    pending = read_pending(arguments.pending) if arguments.folders else []
    for folder in arguments.folders:
        name = os.path.basename(os.path.normpath(folder))
        config = load_config(os.path.join(arguments.configs, name + ".toml"))
        blocks[f"characteristics {name}"], unmeasured = characteristics(
            folder, config, statuses(folder, config, name, pending))
        missing += [f"{name}: {item}" for item in unmeasured]
        if name == arguments.power:
            main_folder = folder

    where = bench_folders(arguments.bench, (main_folder, arguments.run) if main_folder else None)
    sources = {bench: where(bench) for bench in ("offset", "dc", "flow")}
    if all(sources.values()):
        config = load_config(os.path.join(arguments.configs, arguments.power + ".toml"))
        blocks["offset"] = offsets(sources["offset"][0], config, sources["offset"][1])
        blocks["power"] = power(sources["dc"][0], config, sources["flow"][0], sources["dc"][1], sources["flow"][1])
    elif any(sources.values()):
        raise DatasheetError("the offset, dc and flow runs must all be given, or none of them")

    if arguments.keep:
        for name, text in generated_blocks(arguments.keep).items():
            blocks.setdefault(name, text)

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
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
