"""Known-answer tests of the DC error over every window of a level."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import dc_windows  # noqa: E402
from test_measure import VDD, dc_table, density_bits, measure  # noqa: E402


def test_exact_loop_every_window():
    # 600 cycles a level: 201 windows, each of them exact
    table = dc_table([(0.4, 0.7, 600), (-0.4, 0.3, 600)])
    errors = dc_windows.window_errors(table, VDD / 2)
    assert [len(errors[target]) for target in (0.4, -0.4)] == [201, 201]
    assert max(max(values) for values in errors.values()) < 0.6


def test_row_window_and_a_burst():
    # the +0.4 FS level starts with 40 cycles of ones, so the windows that hold them read high and the
    # row's window, 100 cycles in, reads what dc_figures reads
    table = dc_table([(0.4, 0.7, 600), (-0.4, 0.3, 600)])
    period = 1 / 64e6
    bits = density_bits(200, 0.5) + [1] * 40 + density_bits(560, 0.7) + density_bits(600, 0.3)
    index = np.floor((table["time"] - 0.4e-9) / period).astype(int)
    table["bs"] = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)] * VDD, 0.0)
    errors = dc_windows.window_errors(table, VDD / 2)[0.4]
    # 40 ones where the level's density has 28 move the mean of 2*BS - 1 by 2*12/400
    assert errors[0] == pytest.approx(100 * 2 * 12 / 400, abs=0.6)
    assert int(np.argmax(errors)) < 5
    assert errors[measure.SETTLE_CYCLES] == pytest.approx(measure.dc_figures(table, VDD / 2)["error_pos_pct_fs"])


def test_short_level_fails():
    table = dc_table([(0.4, 0.7, 450), (-0.4, 0.3, 600)])
    with pytest.raises(measure.MeasureError, match="plateau"):
        dc_windows.window_errors(table, VDD / 2)


def test_main_needs_runs(tmp_path, capsys):
    with pytest.raises(SystemExit):
        dc_windows.main(str(tmp_path))
    no_row = tmp_path / "no_row.toml"
    no_row.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(SystemExit):
        dc_windows.read_limits(str(no_row))
    config = tmp_path / "limits.toml"
    config.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n[[spec]]\nname = "dc_error"\nmax = 2\n')
    table = dc_table([(0.4, 0.7, 600), (-0.4, 0.3, 600)])
    names = ["time", "clk", "bs", "x", "vs"]
    run = tmp_path / "spec" / "dc" / "tt"
    run.mkdir(parents=True)
    np.savetxt(run / "dc.txt", np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    dc_windows.main(str(tmp_path), str(config))
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| tt | +0.4 | 201 |") and lines[3].startswith("| tt | -0.4 | 201 |")
    assert lines[2].endswith("| none |")
    (run.parent / "slow").mkdir()
    with pytest.raises(SystemExit):
        dc_windows.main(str(tmp_path), str(config))
