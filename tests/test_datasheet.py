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
    folder, config = write_case(str(tmp_path / "other"), ["gain,tt,45,dB,configured"])
    with pytest.raises(datasheet.DatasheetError, match="configured"):
        datasheet.characteristics(folder, config)


def test_limits():
    assert datasheet.limit({"name": "a", "min": 240, "max": 360}) == "240 to 360"
    assert datasheet.limit({"name": "a", "max": 1, "stretch": True}) == "≤ 1 (stretch)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit({"name": "a"})


def test_offset_is_twice_ota1(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("ota1_offset_mv = 1.25\nota2_offset_mv = -3\n")
    row = datasheet.offsets([("tt", str(path))]).splitlines()[2]
    assert row.startswith("| tt | 1.25 | 2.5 | 2.5 |")
    path.write_text("ota2_offset_mv = -3\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offsets([("tt", str(path))])


def test_fill_needs_every_marker():
    template = "a\n<!-- generated: run -->\nold\n<!-- end of generated run -->\nb\n"
    assert datasheet.fill(template, {"run": "new"}) == ("a\n<!-- generated: run -->\nnew\n"
                                                        "<!-- end of generated run -->\nb\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(template, {"run": "new", "power": "1 mW"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(template, {})


def test_whole_datasheet(tmp_path):
    root = str(tmp_path)
    folder, _ = write_case(root, TT_FIRST + ["power,tt,2.5,mW,schematic"], name="paisa")
    with open(os.path.join(root, "signoff", "paisa.limits.toml"), "a") as handle:
        handle.write('[[spec]]\nname = "power"\nfigure = "dc.power_mw"\nmax = 7\nunit = "mW"\ncorners = ["tt"]\n')
    params = tmp_path / "tt.txt"
    params.write_text("ota1_offset_mv = 0.5\n")
    plots = tmp_path / "plots.json"
    plots.write_text(json.dumps({
        "run": "run X", "corner": "tt", "params": "tt.txt", "cal_code": 11, "cal_cycles": 117,
        "images": {"spectrum": "s.png", "level": "l.png", "calibration": "c.png"},
        "levels": [{"dbfs": -60, "sndr_db": 8.4}, {"dbfs": -6.02, "sndr_db": 65.8}]}))
    names = ["run", "offset", "power", "model plots", "characteristics paisa"]
    template = tmp_path / "in.md"
    template.write_text("# T\n" + "".join(f"<!-- generated: {name} -->\n<!-- end of generated {name} -->\n"
                                          for name in names))
    out = tmp_path / "out.md"
    arguments = ["--run", "run Y", "--template", str(template), "--out", str(out), "--configs",
                 os.path.join(root, "signoff"), "--plots", str(plots), "--params", f"tt={params}", folder]
    assert datasheet.main(arguments) == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by make datasheet")
    assert "draws 2.5 mW from VDD (schematic, run Y)." in text
    assert "| SNDR (dB) | 8.4 | 65.8 |" in text
    assert "| -60 | -6 |" in text

    plots.write_text("{}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(arguments)


def test_readme_case():
    # the README's results table of the last whole run, typed into values.csv; the mismatch rows keep
    # only their least and greatest sample, and the rows of release 0.3 have no values yet
    config = datasheet.load_config(os.path.join(os.path.dirname(__file__), "..", "signoff", "paisa.toml"))
    table, missing = datasheet.characteristics(os.path.join(CASES, "paisa"), config)
    assert rows_of(table)["hysteresis"][3:7] == ["295.7 to 300.6 (2)", "295 to 300.4 (2)", "296.6 to 300.9 (2)",
                                                 "schematic"]
    assert "model_sndr at tt" in missing
    assert not [item for item in missing if item.startswith(("dc_error", "hysteresis", "power"))]
