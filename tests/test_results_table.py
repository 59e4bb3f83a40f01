"""Known-answer tests of the README's results table."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

CONFIG = """[library]
cells = ["core", "comp", "dac"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "core"
extracted = "build/merged/core.spice"

[[cell]]
name = "comp"
extracted = "build/merged/comp.spice"

[[cell]]
name = "dac"
layout = "build/layout/dac.gds"
"""


def run_folder(tmp_path, name, lines):
    folder = tmp_path / "build" / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return str(folder)


def test_extracted_blocks_counts_leaf_cells(tmp_path):
    config = tmp_path / "top.toml"
    config.write_text(CONFIG)
    assert results_table.extracted_blocks(str(config)) == "2 of 3"


def test_table_has_a_column_of_extracted_blocks(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "top.toml").write_text(CONFIG.replace('layout = "build/layout/dac.gds"',
                                                                  'extracted = "build/merged/dac.spice"'))
    folder = run_folder(tmp_path, "top", ["power,tt,2.5,mW,schematic",
                                          "delay,tt sample 1,1.0,ns,schematic",
                                          "delay,tt sample 2,2.0,ns,schematic"])
    lines = results_table.table([folder], str(tmp_path / "signoff")).splitlines()
    assert lines[0] == "| Configuration | Row | Unit | tt | Netlist | Extracted blocks |"
    assert lines[2] == "| top | power | mW | 2.5 | schematic | 3 of 3 |"
    assert lines[3] == "| top | delay | ns | 1 to 2 (2) | schematic | 3 of 3 |"


def test_missing_configuration_stops(tmp_path):
    folder = run_folder(tmp_path, "gone", ["power,tt,2.5,mW,schematic"])
    with pytest.raises(SystemExit):
        results_table.table([folder], str(tmp_path / "signoff"))
