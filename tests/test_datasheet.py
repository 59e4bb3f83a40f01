"""Tests of the datasheet generator on small signoff folders and configurations."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow"

[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 40
unit = "dB"
about = "|a - b| over one window"

[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 2
unit = "ns"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"
corners = ["tt"]
"""

HEADER = "row,where,value,unit,netlist\n"

# signoff's row table of the same run, in the configuration's order: about or name, limits, worst, unit,
# where, least, greatest, status
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \\|a - b\\| over one window | at least 40 | 45 | dB | tt | 45 | 52 | met |
| delay | at most 2 | 1.5 | ns | tt sample 1 | 0.25 | 1.5 | met |
| sndr | at least 58 | 61 | dB | tt | 61 | 61 | met |
"""
TT_FIRST = [
    "gain,tt,45,dB,schematic",
    "gain,slow,52,dB,schematic",
    "delay,tt sample 1,1.5,ns,layout",
    "delay,tt sample 2,0.5,ns,layout",
    "delay,tt sample 3,1,ns,layout",
    "delay,slow,0.25,ns,layout",
    "sndr,tt,61,dB,schematic",
]


def write_case(root, lines, name="demo"):
    os.makedirs(os.path.join(root, "signoff"), exist_ok=True)
    with open(os.path.join(root, "signoff", f"{name}.limits.toml"), "w") as handle:
        handle.write(LIMITS)
    with open(os.path.join(root, "signoff", f"{name}.toml"), "w") as handle:
        handle.write(f'include = "signoff/{name}.limits.toml"\n')
    folder = os.path.join(root, "build", name)
    os.makedirs(os.path.join(folder, "spec"))
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write(HEADER + "\n".join(lines) + "\n")
    with open(os.path.join(folder, "spec", "table.md"), "w") as handle:
        handle.write(TABLE)
    return folder, datasheet.load_config(os.path.join(root, "signoff", f"{name}.toml"))


def rows_of(table):
    lines = table.split("\n\n")[0].splitlines()
    return {line.split(" | ")[0].lstrip("| "): [cell.strip() for cell in line.strip("|").split("|")]
            for line in lines[2:]}


@pytest.mark.parametrize("lines", [TT_FIRST, list(reversed(TT_FIRST))], ids=["tt first", "slow first"])
def test_values_land_under_their_corner(tmp_path, lines):
    folder, config = write_case(str(tmp_path), lines)
    table, missing = datasheet.characteristics(folder, config)
    assert table.splitlines()[0] == "| Row | Limit | Unit | tt | slow | Source |"
    rows = rows_of(table)
    assert rows["gain"] == ["gain", "≥ 40", "dB", "45", "52", "schematic"]
    assert rows["delay"] == ["delay", "≤ 2", "ns", "0.5 to 1.5 (3)", "0.25", "extracted"]
    assert rows["sndr"] == ["sndr", "≥ 58", "dB", "61", "", "model"]
    assert missing == []
    assert "\\|a - b\\|" in table


def test_judged_value_missing_is_listed(tmp_path):
    folder, config = write_case(str(tmp_path), TT_FIRST[:-1])
    table, missing = datasheet.characteristics(folder, config)
    assert missing == ["sndr at tt"]
    assert rows_of(table)["sndr"][3] == "not measured"


def test_garbled_value_fails(tmp_path):
    folder, config = write_case(str(tmp_path), TT_FIRST[:1] + ["gain,slow,5x2,dB,schematic"])
    with pytest.raises(SystemExit):
        datasheet.characteristics(folder, config)


def test_missing_values_file_fails(tmp_path):
    _, config = write_case(str(tmp_path), TT_FIRST)
    with pytest.raises(SystemExit):
        datasheet.characteristics(str(tmp_path / "build" / "absent"), config)


def test_unknown_row_and_netlist_fail(tmp_path):
    folder, config = write_case(str(tmp_path), TT_FIRST + ["noise,tt,3,uV,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="noise"):
        datasheet.characteristics(folder, config)
    folder, config = write_case(str(tmp_path / "other"), ["gain,tt,45,dB,sketched"])
    with pytest.raises(datasheet.DatasheetError, match="sketched"):
        datasheet.characteristics(folder, config)


def test_sources_of_the_netlist_column(tmp_path):
    # "configured", the whole circuit's word for a bench whose cells all came from their extractions, is
    # extracted; "schematic" is a kit cell where every leaf block of the library has its extraction
    folder, config = write_case(str(tmp_path), ["gain,tt,45,dB,configured", "gain,slow,52,dB,configured",
                                                "delay,tt,1,ns,schematic", "delay,slow,1,ns,schematic"])
    assert rows_of(datasheet.characteristics(folder, config)[0])["gain"][-1] == "extracted"
    assert rows_of(datasheet.characteristics(folder, config)[0])["delay"][-1] == "schematic"
    config = dict(config, all_extracted=True)
    assert rows_of(datasheet.characteristics(folder, config)[0])["delay"][-1] == "extracted + kit cells"
    spec = {"name": "agree", "figure": "agreement.rate_pct"}
    assert datasheet.source(spec, {"configured"}, True) == "model against extracted + kit cells"


def test_extraction_coverage_and_own_rows(tmp_path):
    root = str(tmp_path)
    write_case(root, TT_FIRST)
    with open(os.path.join(root, "signoff", "demo.toml"), "a") as handle:
        handle.write('[library]\ncells = ["a", "b"]\n[[cell]]\nname = "a"\nextracted = "a.spice"\n'
                     '[[spec]]\nname = "own_row"\nfigure = "bench.x"\nmin = 45\nunit = "deg"\n')
    config = datasheet.load_config(os.path.join(root, "signoff", "demo.toml"))
    assert config["own"] == {"own_row"} and not config["all_extracted"]
    assert datasheet.limit(config["rows"]["own_row"], True) == "≥ 45 (own)"
    with open(os.path.join(root, "signoff", "demo.toml"), "a") as handle:
        handle.write('[[cell]]\nname = "b"\nextracted = "b.spice"\n')
    assert datasheet.load_config(os.path.join(root, "signoff", "demo.toml"))["all_extracted"]


def test_statuses_from_the_row_table(tmp_path):
    folder, config = write_case(str(tmp_path), TT_FIRST)
    assert datasheet.statuses(folder, config, "demo", []) == {"gain": "met", "delay": "met", "sndr": "met"}
    table = tmp_path / "build" / "demo" / "spec" / "table.md"
    missed = TABLE.replace("| 1.5 | met |", "| 2.5 | missed |").replace("| tt sample 1 |", "| slow sample 4 |")
    table.write_text(missed)
    assert datasheet.statuses(folder, config, "demo", [])["delay"] == "missed, worst at slow"
    assert datasheet.statuses(folder, config, "demo", ["demo:spec:del*"])["delay"] == "missed, worst at slow, pending"
    assert datasheet.statuses(folder, config, "other", ["demo:spec:delay"])["delay"] == "missed, worst at slow"
    table.write_text(missed.replace("| missed |", "| missed on the schematic |").replace("| 61 | met |", "| 61 | met on the schematic |"))
    assert datasheet.statuses(folder, config, "demo", []) == {"gain": "met", "delay": "missed, worst at slow", "sndr": "met"}
    table.write_text(missed)
    rows = rows_of(datasheet.characteristics(folder, config, datasheet.statuses(folder, config, "demo", []))[0])
    assert rows["delay"] == ["delay", "≤ 2", "ns", "0.5 to 1.5 (3)", "0.25", "missed, worst at slow", "extracted"]

    # a row out of place, a row short, a status that is not a verdict, and no table at all
    lines = TABLE.splitlines()
    table.write_text("\n".join(lines[:2] + [lines[3], lines[2], lines[4]]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="is not row gain"):
        datasheet.statuses(folder, config, "demo", [])
    table.write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="2 rows"):
        datasheet.statuses(folder, config, "demo", [])
    table.write_text(TABLE.replace("| 61 | met |", "| 61 | not measured |"))
    with pytest.raises(datasheet.DatasheetError, match="not measured"):
        datasheet.statuses(folder, config, "demo", [])
    table.unlink()
    with pytest.raises(datasheet.DatasheetError, match="table.md"):
        datasheet.statuses(folder, config, "demo", [])


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ndemo:spec:delay   1.2 at slow; attempt 1\npaisa:spec:*_agreement  reason\n")
    assert datasheet.read_pending(str(path)) == ["demo:spec:delay", "paisa:spec:*_agreement"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(str(tmp_path / "none"))


def test_limits():
    assert datasheet.limit({"name": "a", "min": 240, "max": 360}) == "240 to 360"
    assert datasheet.limit({"name": "a", "max": 1, "stretch": True}) == "≤ 1 (stretch)"
    assert datasheet.limit({"name": "a", "max": 1, "stretch": True}, own=True) == "≤ 1 (stretch) (own)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit({"name": "a"})


def test_fill_needs_every_marker():
    template = "a\n<!-- generated: run -->\nold\n<!-- end of generated run -->\nb\n"
    assert datasheet.fill(template, {"run": "new"}) == ("a\n<!-- generated: run -->\nnew\n"
                                                        "<!-- end of generated run -->\nb\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(template, {"run": "new", "power": "1 mW"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(template, {})


OFFSET_ROW = """
[[spec]]
name = "input_offset"
figure = "offset.offset_after_mv"
min = -9
max = 9
unit = "mV"
corners = ["tt", "slow"]
samples = 3
"""

POWER_ROW = """
[[spec]]
name = "power"
figure = "dc.power_mw"
max = 7
unit = "mW"
corners = ["tt"]
"""

# three samples at each corner: before, after, OTA1, span across codes in uV
OFFSET_SAMPLES = {
    "tt": [(1.0, 1.0, -0.5, 0.001), (2.0, 2.0, -1.0, 0.002), (3.0, 3.0, -1.5, 0.004)],
    "slow": [(-1.0, -1.0, 0.5, 0.001), (1.0, 1.0, -0.5, 0.001), (0.0, 0.0, 0.0, 0.003)],
}

DC_PRINT = """error_pct_fs = 0.4
power_mw = 2.5
power_bias_mw = 0.25
power_int1_mw = 0.9
power_int2_mw = 0.85
power_comp_mw = 0.4
power_dac_mw = 0.05
power_glue_mw = 0.04
power_load_mw = 0.01
"""


def write_runs(root, offset_samples=OFFSET_SAMPLES, dc_print=DC_PRINT, extra_values=()):
    """A paisa configuration with an offset and a power row, and the folders of their runs."""
    folder, _ = write_case(root, TT_FIRST, name="paisa")
    with open(os.path.join(root, "signoff", "paisa.limits.toml"), "a") as handle:
        handle.write(OFFSET_ROW + POWER_ROW)
    values = ["power,tt,2.5,mW,schematic"] + list(extra_values)
    for corner, samples in offset_samples.items():
        for index, (before, after, ota, span) in enumerate(samples, 1):
            run = os.path.join(folder, "spec", "offset", f"{corner}_sample_{index}")
            os.makedirs(run)
            with open(os.path.join(run, "post.log"), "w") as handle:
                handle.write(f"offset_before_mv = {before}\noffset_after_mv = {after}\nota1_offset_mv = {ota}\n"
                             f"offset_code_span_uv = {span}\ncal_code = {11 if corner == 'tt' else 4}\n")
            values.append(f"input_offset,{corner} sample {index},{after},mV,schematic")
    with open(os.path.join(folder, "spec", "values.csv"), "a") as handle:
        handle.write("\n".join(values) + "\n")
    with open(os.path.join(folder, "spec", "table.md"), "a") as handle:
        handle.write("| input_offset | at least -9, at most 9 | 3 | mV | tt sample 3 | -1 | 3 | met |\n"
                     "| power | at most 7 | 2.5 | mW | tt | 2.5 | 2.5 | met |\n")
    os.makedirs(os.path.join(folder, "spec", "dc", "tt"))
    with open(os.path.join(folder, "spec", "dc", "tt", "post.log"), "w") as handle:
        handle.write(dc_print)
    os.makedirs(os.path.join(folder, "spec", "flow", "tt"))
    with open(os.path.join(folder, "spec", "flow", "tt", "command.log"), "w") as handle:
        handle.write("routing DRC 0, antenna nets 0\nviolations = 0\nlogic_power_uw = 316.6\n")
    return folder, datasheet.load_config(os.path.join(root, "signoff", "paisa.toml"))


def test_offset_mean_and_sigma(tmp_path):
    folder, config = write_runs(str(tmp_path))
    rows = [line.split(" | ") for line in datasheet.offsets(folder, config, "run Y").splitlines()[2:4]]
    # tt: mean 2, sample sigma 1; OTA1 sigma 0.5 and exactly minus half of each offset, so no rest;
    # slow: mean 0, sigma 1
    assert rows[0] == ["| tt", "3", "2.000", "1.000", "11", "2.000", "1.000", "0.500", "0.0 |"]
    assert rows[1] == ["| slow", "3", "0.000", "1.000", "4", "0.000", "1.000", "0.500", "0.0 |"]
    assert "differ by at most 0.004 µV (schematic, run Y)" in datasheet.offsets(folder, config, "run Y")

    # the largest span, wherever it is
    reordered = {"tt": OFFSET_SAMPLES["slow"], "slow": list(reversed(OFFSET_SAMPLES["tt"]))}
    folder, config = write_runs(str(tmp_path / "reordered"), offset_samples=reordered)
    assert "differ by at most 0.004 µV" in datasheet.offsets(folder, config, "run Y")


def test_offset_rest_after_ota1(tmp_path):
    # offsets of 1, 2 and 3 mV against OTA1 offsets that leave +10, -10 and 0 uV
    samples = dict(OFFSET_SAMPLES, tt=[(1.0, 1.0, -0.505, 0.0), (2.0, 2.0, -0.995, 0.0), (3.0, 3.0, -1.5, 0.0)])
    folder, config = write_runs(str(tmp_path), offset_samples=samples)
    row = datasheet.offsets(folder, config, "run Y").splitlines()[2]
    assert row.endswith("| 10.0 |")


def test_offset_needs_every_sample_and_the_judged_values(tmp_path):
    short = dict(OFFSET_SAMPLES, slow=OFFSET_SAMPLES["slow"][:2])
    folder, config = write_runs(str(tmp_path / "short"), offset_samples=short)
    with pytest.raises(datasheet.DatasheetError, match="2 offset runs at slow"):
        datasheet.offsets(folder, config, "run Y")

    folder, config = write_runs(str(tmp_path / "other"), extra_values=["input_offset,tt sample 4,9,mV,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="not the ones judged"):
        datasheet.offsets(folder, config, "run Y")

    folder, config = write_runs(str(tmp_path / "garbled"))
    with open(os.path.join(folder, "spec", "offset", "tt_sample_2", "post.log"), "w") as handle:
        handle.write("offset_before_mv = 2.0\noffset_after_mv = 2.O\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.offsets(folder, config, "run Y")
    os.remove(os.path.join(folder, "spec", "offset", "tt_sample_2", "post.log"))
    with pytest.raises(datasheet.DatasheetError, match="no post.log"):
        datasheet.offsets(folder, config, "run Y")


def test_power_by_block(tmp_path):
    folder, config = write_runs(str(tmp_path))
    text = datasheet.power(folder, config, folder, "run Y", "run Z")
    assert text.startswith("At tt the running modulator draws 2.5 mW from VDD (schematic, run Y).")
    assert "| first integrator | 0.900 | 36.0% |" in text
    assert "| comparator | 0.400 | 16.0% |" in text
    assert "| total, the power row | 2.500 | 100% |" in text
    assert "adds an estimated 0.317 mW at 64 MHz" in text and "(extracted, run Z)" in text
    config = dict(config, all_extracted=True)
    assert "draws 2.5 mW from VDD (extracted + kit cells, run Y)." in datasheet.power(folder, config, folder, "run Y", "run Z")

    folder, config = write_runs(str(tmp_path / "other"), dc_print=DC_PRINT.replace("power_mw = 2.5", "power_mw = 2.6"))
    with pytest.raises(datasheet.DatasheetError, match="power row judged"):
        datasheet.power(folder, config, folder, "run Y", "run Z")
    folder, config = write_runs(str(tmp_path / "missing"), dc_print=DC_PRINT.replace("power_dac_mw = 0.05\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="power_dac_mw"):
        datasheet.power(folder, config, folder, "run Y", "run Z")


BLOCK_FIGURES = {"run": "run Z", "corners": ["tt", "slow"], "rows": [
    {"block": "comparator", "figure": "comp_delay_ns", "label": "delay", "unit": "ns",
     "schematic": {"tt": 1.5, "slow": 2.25}, "extracted": {"tt": 1.75, "slow": 2.5}}]}

FLOORPLAN = {"plan": "layout/floorplan.toml", "blocks": [
    {"name": "int1", "cell": "core", "about": "first core", "x": 0, "y": 0, "width": 200.0, "height": 100.0, "drawn": True},
    {"name": "int2", "cell": "core", "about": "second core", "x": 0, "y": 0, "width": 200.0, "height": 100.0, "drawn": True},
    {"name": "logic", "cell": "", "about": "logic", "x": 0, "y": 0, "width": 80.0, "height": 80.0, "drawn": False}],
    "wires": [{"net": "v1p", "pins": ["int1.OUTP", "int2.XP"], "layer": "metal3", "width_um": 0.3,
               "length_um": 140.0, "load_ff": 12.0}]}


def test_block_figures_side_by_side(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(BLOCK_FIGURES))
    text = datasheet.block_figures(str(path))
    assert "| tt schematic | tt extracted | slow schematic | slow extracted |" in text
    assert "| comparator | delay (`comp_delay_ns`) | ns | 1.5 | 1.75 | 2.25 | 2.5 |" in text
    assert "*From run Z.*" in text
    path.write_text(json.dumps({"run": "run Z", "corners": ["tt"], "rows": [{"block": "x"}]}))
    with pytest.raises(datasheet.DatasheetError, match="not a summary"):
        datasheet.block_figures(str(path))


def test_floorplan_areas_once_per_cell(tmp_path):
    path = tmp_path / "floorplan.json"
    path.write_text(json.dumps(FLOORPLAN))
    text = datasheet.floorplan(str(path))
    assert text.count("| core |") == 1
    assert "| first core | core | 200.0 | 100.0 | 20000 | GDS |" in text
    assert "| logic | (not drawn) | 80.0 | 80.0 | 6400 | estimate |" in text
    assert "| v1p | int1.OUTP, int2.XP | 140 | 12.0 |" in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.floorplan(str(tmp_path / "none.json"))


def test_whole_datasheet(tmp_path):
    root = str(tmp_path)
    folder, _ = write_runs(root)
    plots = tmp_path / "plots.json"
    plots.write_text(json.dumps({
        "run": "run X", "corner": "tt", "params": "tt.txt", "cal_code": 11, "cal_cycles": 117,
        "images": {"spectrum": "s.png", "level": "l.png", "calibration": "c.png"},
        "levels": [{"dbfs": -60, "sndr_db": 8.4}, {"dbfs": -6.02, "sndr_db": 65.8}]}))
    blocks = tmp_path / "blocks.json"
    blocks.write_text(json.dumps(BLOCK_FIGURES))
    plan = tmp_path / "floorplan.json"
    plan.write_text(json.dumps(FLOORPLAN))
    names = ["run", "offset", "power", "model plots", "characteristics paisa", "block figures", "floorplan"]
    template = tmp_path / "in.md"
    template.write_text("# T\n" + "".join(f"<!-- generated: {name} -->\n<!-- end of generated {name} -->\n"
                                          for name in names))
    out = tmp_path / "out.md"
    pending = tmp_path / "pending"
    pending.write_text("paisa:spec:power   a deliberate entry of this test, under which nothing fails\n")
    arguments = ["--run", "run Y", "--template", str(template), "--out", str(out), "--configs",
                 os.path.join(root, "signoff"), "--plots", str(plots), "--blocks", str(blocks),
                 "--floorplan", str(plan), "--pending", str(pending), folder]
    assert datasheet.main(arguments) == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by make datasheet")
    assert "draws 2.5 mW from VDD (schematic, run Y)." in text
    assert "| tt | 3 | 2.000 | 1.000 | 11 |" in text
    assert "| SNDR (dB) | 8.4 | 65.8 |" in text
    assert "| -60 | -6 |" in text
    assert "| gain | ≥ 40 | dB | 45 | 52 | met | schematic |" in text

    # the offset and power from runs of their own, the rest kept from the datasheet just written
    other, _ = write_runs(str(tmp_path / "other"), offset_samples={
        "tt": [(0.0, 0.0, 0.0, 0.0), (2.0, 2.0, -1.0, 0.0), (4.0, 4.0, -2.0, 0.0)],
        "slow": OFFSET_SAMPLES["slow"]})
    kept = tmp_path / "kept.md"
    assert datasheet.main(["--template", str(template), "--out", str(kept), "--configs", os.path.join(root, "signoff"),
                           "--plots", str(plots), "--blocks", str(blocks), "--floorplan", str(plan), "--keep", str(out), "--bench", f"offset={other}=run W",
                           "--bench", f"dc={other}=run W", "--bench", f"flow={other}=run V"]) == 0
    text = kept.read_text()
    assert "| tt | 3 | 2.000 | 2.000 | 11 |" in text
    assert "(schematic, run W)" in text and "(extracted, run V)" in text
    assert "The values below come from run Y." in text
    assert "| gain | ≥ 40 | dB | 45 | 52 | met | schematic |" in text
    with pytest.raises(datasheet.DatasheetError, match="all be given"):
        datasheet.main(["--template", str(template), "--out", str(kept), "--configs", os.path.join(root, "signoff"),
                        "--plots", str(plots), "--blocks", str(blocks), "--floorplan", str(plan), "--keep", str(out),
                        "--bench", f"offset={other}=run W"])

    plots.write_text("{}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(arguments)


def test_readme_case():
    # the README's results table of the last whole run, typed into values.csv; the mismatch rows keep
    # only their least and greatest sample, and the rows of release 0.3 have no values yet
    # that run simulated the comparator, the bias block and the DAC from their schematics, so its netlist
    # column's "schematic" means leaf blocks, whatever the configuration extracts now
    config = datasheet.load_config(os.path.join(os.path.dirname(__file__), "..", "signoff", "paisa.toml"))
    config["all_extracted"] = False
    table, missing = datasheet.characteristics(os.path.join(CASES, "paisa"), config)
    assert rows_of(table)["hysteresis"][3:7] == ["295.7 to 300.6 (2)", "295 to 300.4 (2)", "296.6 to 300.9 (2)",
                                                 "schematic"]
    assert "model_sndr at tt" in missing
    assert not [item for item in missing if item.startswith(("dc_error", "hysteresis", "power"))]
