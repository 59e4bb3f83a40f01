import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import run_costs  # noqa: E402


def make_run(root, bench, run, start, end, log="", extra=None, name="run.log"):
    folder = os.path.join(root, "spec", bench, run)
    os.makedirs(folder)
    command = os.path.join(folder, f"{name}.cmd")
    with open(command, "w") as handle:
        handle.write("ngspice -b run.sp\n")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(log)
    for name, text in (extra or {}).items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    os.utime(command, (start, start))
    os.utime(path, (end, end))
    return folder


def test_costs_of_decks_and_samples(tmp_path):
    root = str(tmp_path / "paisa")
    make_run(root, "cal", "tt", 1000, 1600,
             "x = 1\nTotal analysis time (seconds) = 540.5\nTransient timepoints = 90000\n")
    make_run(root, "cal", "tt_sample_2", 1000, 2200,
             "Total analysis time (seconds) = 1080\nTransient timepoints = 180000\n")
    runs = {(run["bench"], run["corner"], run["sample"]): run for run in run_costs.collect(root)}
    assert runs[("cal", "tt", 0)]["analysis"] == pytest.approx(540.5)
    assert runs[("cal", "tt", 0)]["wall"] == pytest.approx(600)
    assert runs[("cal", "tt", 2)]["points"] == 180000
    assert runs[("cal", "tt", 2)]["phase"] == "spec"


def test_command_bench_sums_its_ngspice_logs(tmp_path):
    root = str(tmp_path / "paisa")
    make_run(root, "agreement", "slow", 0, 60, "toggle_error_pct = 1\n", name="command.log", extra=
             {"idle.log": "Total analysis time (seconds) = 30\nTransient timepoints = 100\n",
              "comp.log": "Total analysis time (seconds) = 12\nTransient timepoints = 50\n"})
    (run,) = run_costs.collect(root)
    assert run["analysis"] == pytest.approx(42)
    assert run["points"] == 150


def test_untimed_run_stays_blank(tmp_path):
    root = str(tmp_path / "paisa")
    make_run(root, "flow", "tt", 0, 90, "violations = 0\n")
    (run,) = run_costs.collect(root)
    assert run["analysis"] is None
    line = [line for line in run_costs.by_bench([run]) if "| flow |" in line][0]
    assert "|  |" in line


def test_longest_run_either_order(tmp_path):
    for order in ((300, 900), (900, 300)):
        root = str(tmp_path / f"paisa_{order[0]}")
        make_run(root, "dc", "tt", 0, order[0])
        make_run(root, "dc", "slow", 0, order[1])
        (line,) = [line for line in run_costs.by_phase(run_costs.collect(root)) if "| spec |" in line]
        assert "| 15.0 |" in line
        assert ("dc slow" if order[1] > order[0] else "dc tt") in line


def test_fault_phase_is_apart(tmp_path):
    root = str(tmp_path / "paisa")
    make_run(root, "model", "tt", 0, 60)
    fault = os.path.join(root, "faults", "rcal_stub")
    make_run(os.path.join(fault, "run"), "model", "tt", 100, 160)
    for name in ("run.log", "run.log.cmd"):
        with open(os.path.join(fault, name), "w") as handle:
            handle.write("fault\n")
    phases = {run["phase"] for run in run_costs.collect(root)}
    assert phases == {"spec", "faults/rcal_stub"}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_costs.CostError):
        run_costs.collect(str(tmp_path / "nothing"))


def test_stray_log_fails(tmp_path):
    root = str(tmp_path / "paisa")
    make_run(root, "cal", "tt", 0, 1)
    os.makedirs(os.path.join(root, "cells", "x"))
    for name in ("run.log", "run.log.cmd"):
        with open(os.path.join(root, "cells", "x", name), "w") as handle:
            handle.write("x\n")
    with pytest.raises(run_costs.CostError):
        run_costs.collect(root)


def test_garbled_sample_fails(tmp_path):
    root = str(tmp_path / "paisa")
    make_run(root, "cal", "tt_sample_x", 0, 1)
    with pytest.raises(run_costs.CostError):
        run_costs.collect(root)


def test_markers_needed():
    with pytest.raises(run_costs.CostError):
        run_costs.replace_between("no markers here", ["a"])
    text = f"head\n{run_costs.BEGIN}\nold\n{run_costs.END}\ntail\n"
    assert run_costs.replace_between(text, ["new"]) == f"head\n{run_costs.BEGIN}\nnew\n{run_costs.END}\ntail\n"
