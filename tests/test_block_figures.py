"""Tests of the schematic against extracted block figures."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import block_figures  # noqa: E402


def write_runs(root, scale):
    params = {"comp_delta_mv": 300, "comp_offset_mv": 0.5, "comp_delay_ns": 1.5, "dac_delay_ns": 0.9,
              "dac_edge_ns": 0.09, "dac_skew_ns": 0.1, "res_delay_ns": 1.0}
    for corner_index, corner in enumerate(block_figures.CORNERS):
        folder = os.path.join(root, "params", "spec", "params", corner)
        os.makedirs(folder)
        with open(os.path.join(folder, "params.txt"), "w") as handle:
            for name, value in params.items():
                handle.write(f"{name} = {value * scale + corner_index}\n")
        folder = os.path.join(root, "startup", "spec", "startup", corner)
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(f"Note: a log line\nibias_ua = {13 * scale}\nihyst_ua = {4.5 * scale + corner_index}\n")
    return os.path.join(root, "params"), os.path.join(root, "startup")


def test_each_figure_from_its_own_netlist_and_corner(tmp_path):
    schematic = write_runs(str(tmp_path / "s"), 1.0)
    extracted = write_runs(str(tmp_path / "e"), 2.0)
    out = tmp_path / "out.json"
    assert block_figures.main(["--run", "run X", "--schematic", *schematic, "--extracted", *extracted, str(out)]) == 0
    summary = json.loads(out.read_text())
    rows = {row["figure"]: row for row in summary["rows"]}
    assert rows["comp_delay_ns"]["schematic"] == {"tt": 1.5, "slow": 2.5, "fast": 3.5}
    assert rows["comp_delay_ns"]["extracted"] == {"tt": 3.0, "slow": 4.0, "fast": 5.0}
    assert rows["ihyst_ua"]["extracted"]["fast"] == pytest.approx(11.0)
    assert rows["ibias_ua"]["schematic"]["tt"] == pytest.approx(13.0)
    assert summary["run"] == "run X"


def test_a_missing_figure_or_run_fails(tmp_path):
    schematic = write_runs(str(tmp_path / "s"), 1.0)
    path = os.path.join(schematic[1], "spec", "startup", "slow", "run.log")
    with open(path, "w") as handle:
        handle.write("ibias_ua = 13\n")
    with pytest.raises(block_figures.FiguresError, match="no ihyst_ua"):
        block_figures.figures({"params": schematic[0], "startup": schematic[1]})
    os.remove(path)
    with pytest.raises(block_figures.FiguresError, match="No such file"):
        block_figures.figures({"params": schematic[0], "startup": schematic[1]})
