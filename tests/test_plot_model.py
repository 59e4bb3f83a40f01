"""Tests of the model plots' readers and spectrum scale."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plot_model  # noqa: E402


def test_params_known_and_garbled(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# parameters at tt\ncomp_delta_mv = 300\n\ncomp_offset_mv = -1.5e0\n")
    assert plot_model.read_params(str(path)) == {"comp_delta_mv": 300.0, "comp_offset_mv": -1.5}
    for text in ("comp_delta_mv = 3o0\n", "comp_delta_mv 300\n", "a = 1\na = 2\n", "\n", "# only a comment\n"):
        path.write_text(text)
        with pytest.raises(plot_model.PlotError):
            plot_model.read_params(str(path))
    with pytest.raises(plot_model.PlotError):
        plot_model.read_params(str(tmp_path / "absent.txt"))


def test_full_scale_sine_reads_zero_dbfs():
    count = 32768
    for amplitude, expected in ((1.0, 0.0), (0.5, -6.02)):
        signal = amplitude * np.sin(2 * np.pi * 41 * np.arange(count) / count + 0.3)
        frequency, power = plot_model.spectrum_dbfs(signal)
        assert np.argmax(power) == 41
        assert frequency[41] == pytest.approx(41 * 64e6 / count)
        assert power[41] == pytest.approx(expected, abs=0.01)


def test_trace_reader(tmp_path):
    path = tmp_path / "trace.txt"
    lines = [f"{2.0 * index:.4f} 0.0 {0.01 * index:.6f} 16 1 0" for index in range(20)]
    path.write_text("time_ns v1 v2 code busy done\n" + "\n".join(lines) + "\n")
    trace = plot_model.read_trace(str(path))
    assert trace["v2"][10] == pytest.approx(0.1)
    assert trace["time_ns"][19] == pytest.approx(38.0)
    path.write_text("time_ns v1 v2 code busy done\n" + "\n".join(lines[:-1] + ["38.0 0.0 0.19 x 1 0"]) + "\n")
    with pytest.raises(plot_model.PlotError):
        plot_model.read_trace(str(path))
    path.write_text("time v2\n" + "\n".join(lines) + "\n")
    with pytest.raises(plot_model.PlotError):
        plot_model.read_trace(str(path))
