"""Tests of the logic bench's reading of a testbench run."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import paisa_logic as logic  # noqa: E402

CLEAN = "R2C2 aimed at 119.19 ns for the middle of each code\n" \
        "worst calibration 134 cycles (code 0, v2 from -0.9 V, reset held 4 cycles)\n" \
        "768 passed, 0 failed\n"

FAILING = "FAIL code 3, v2 from +0.9 V, reset held 4 cycles: code 2\n" \
          "FAIL code 7, v2 from -0.9 V, reset released at once: CAL_DONE after 161 cycles\n" \
          "worst calibration 161 cycles (code 7, v2 from -0.9 V, reset released at once)\n" \
          "766 passed, 2 failed\n"


def test_clean_run_counts_nothing():
    assert logic.run_failures(CLEAN, 0) == (0, None)


def test_failed_checks_are_counted():
    assert logic.run_failures(FAILING, 0) == (2, None)
    # the reset test exits non-zero when it has failures, which adds nothing
    assert logic.run_failures(FAILING, 1) == (2, None)


def test_missing_summary_counts_one_more():
    assert logic.run_failures("R2C2 aimed at 119.19 ns\n", 0) == (1, "no summary line")
    assert logic.run_failures("", 0)[0] == 1
    failures, problem = logic.run_failures(FAILING.replace("766 passed, 2 failed\n", ""), 1)
    assert failures == 3 and problem == "no summary line"


def test_garbled_summary_counts_one_more():
    assert logic.run_failures("768 passed, x failed\n", 0) == (1, "a garbled summary")
    assert logic.run_failures("768 passed, 0 failed\n768 passed, 0 failed\n", 0) == (1, "a garbled summary")
    # a summary that claims fewer failures than were printed
    failures, _ = logic.run_failures(FAILING.replace("2 failed", "0 failed"), 0)
    assert failures == 3


def test_crash_after_clean_summary_counts_one():
    assert logic.run_failures(CLEAN, 1)[0] == 1


def test_time_out_counts_one_more():
    assert logic.run_failures(FAILING.replace("766 passed, 2 failed\n", ""), None, timed_out=True) == (3, "a time-out")
    assert logic.run_failures(CLEAN, None, timed_out=True)[0] == 1


def test_parameter_file_that_cannot_be_read_fails_its_run(tmp_path):
    bad = tmp_path / "nokit.txt"
    bad.write_text("tau2_code0_ns = 84.85\ngarbage line\n")
    result = subprocess.run([sys.executable, os.path.join(logic.ROOT, "python", "paisa_logic.py"),
                             "--out", str(tmp_path / "run"), "--params", str(bad), str(tmp_path / "missing.txt")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(figures) == 1
    # one for each parameter run that stops before its summary; the reset test passes
    assert int(figures[0].split("=")[1]) == 2


def test_no_parameter_files_cannot_run(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(logic.ROOT, "python", "paisa_logic.py"),
                             "--out", str(tmp_path / "run"), "--params", str(tmp_path / "*.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
