"""Known-answer tests of the bitstream and calibration measurements."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import paisa_measure as measure  # noqa: E402

PERIOD = 1 / 64e6
VDD = 1.8
VS = 0.6


def clock_wave(cycles, step=PERIOD / 16):
    time = np.arange(0, cycles * PERIOD, step)
    phase = (time / PERIOD) % 1
    # edges of 100 ps, rising at the start of each cycle
    clock = np.clip(phase / (100e-12 / PERIOD), 0, 1) * VDD
    clock[phase > 0.5] = np.clip(1 - (phase[phase > 0.5] - 0.5) / (100e-12 / PERIOD), 0, 1) * VDD
    return time, clock


def flipflop_wave(time, bits, clock_to_q=0.4e-9):
    """A flip-flop output that takes bit k 0.4 ns after rising edge k."""
    index = np.floor((time - clock_to_q) / PERIOD).astype(int)
    value = np.zeros_like(time)
    valid = index >= 0
    value[valid] = np.asarray(bits)[np.minimum(index[valid], len(bits) - 1)] * VDD
    return value


def density_bits(count, ones):
    """A first-order pattern with the given density of ones."""
    bits, acc = [], 0.0
    for _ in range(count):
        acc += ones
        bit = int(acc >= 1)
        acc -= bit
        bits.append(bit)
    return bits


def dc_table(segments):
    """Input plateaus of (x/Vs, ones density, cycles), after 200 cycles of calibration at zero."""
    plan = [(0.0, 0.5, 200)] + segments
    cycles = sum(length for _, _, length in plan)
    time, clock = clock_wave(cycles)
    bits, inputs = [], []
    for ratio, ones, length in plan:
        bits += density_bits(length, ones)
        inputs += [ratio] * length
    x = np.asarray(inputs)[np.minimum((time / PERIOD).astype(int), cycles - 1)] * VS
    return {"time": time, "clk": clock, "bs": flipflop_wave(time, bits), "x": x,
            "vs": np.full_like(time, VS), "caldone": np.where(time > 150 * PERIOD, VDD, 0.0)}


def test_dc_exact_loop():
    table = dc_table([(0.4, 0.7, 500), (-0.4, 0.3, 500)])
    figures = measure.dc_figures(table, VDD / 2)
    assert figures["error_pct_fs"] < 0.3


def test_dc_known_error_and_worst_in_both_orders():
    # +0.4 FS reads 0.42 (2% FS), -0.4 FS reads -0.39 (1% FS)
    table = dc_table([(0.4, 0.71, 500), (-0.4, 0.305, 500)])
    figures = measure.dc_figures(table, VDD / 2)
    assert figures["error_pos_pct_fs"] == pytest.approx(2.0, abs=0.3)
    assert figures["error_neg_pct_fs"] == pytest.approx(1.0, abs=0.3)
    assert figures["error_pct_fs"] == pytest.approx(2.0, abs=0.3)

    swapped = dc_table([(0.4, 0.705, 500), (-0.4, 0.29, 500)])
    figures = measure.dc_figures(swapped, VDD / 2)
    assert figures["error_pct_fs"] == pytest.approx(2.0, abs=0.3)
    assert figures["error_neg_pct_fs"] > figures["error_pos_pct_fs"]


def test_dc_sign_of_input():
    # the loop answering -0.4 FS to +0.4 FS is an error of 80% FS
    table = dc_table([(0.4, 0.3, 500), (-0.4, 0.7, 500)])
    assert measure.dc_figures(table, VDD / 2)["error_pct_fs"] == pytest.approx(80, abs=1)


def test_dc_short_plateau_and_toggle_rate():
    table = dc_table([(0.4, 0.7, 500), (-0.4, 0.3, 200)])
    with pytest.raises(measure.MeasureError, match="plateau"):
        measure.dc_figures(table, VDD / 2)

    # an idle pattern of 1 1 1 0 0 0 toggles twice in six cycles
    idle = ([1, 1, 1, 0, 0, 0] * 100)[:400]
    assert measure.toggle_rate(idle) == pytest.approx(133 / 399)
    assert measure.toggle_rate([0, 1] * 200) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.toggle_rate([1])


def test_dc_power_over_the_windows():
    table = dc_table([(0.4, 0.7, 500), (-0.4, 0.3, 500)])
    time = table["time"]
    # 4 mW while the modulator runs, 40 mW during calibration, on uneven time steps
    table["supply"] = np.where(time > 200 * PERIOD, 4e-3, 40e-3)
    figures = measure.dc_figures(table, VDD / 2)
    assert figures["power_mw"] == pytest.approx(4.0, rel=1e-3)
    assert measure.mean_over(np.array([0, 1, 3.0]), np.array([0, 2, 2.0]), 0, 3) == pytest.approx(5 / 3)


def test_dc_calibration_late():
    table = dc_table([(0.4, 0.7, 500), (-0.4, 0.3, 500)])
    table["caldone"] = np.where(table["time"] > 250 * PERIOD, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="calibration"):
        measure.dc_figures(table, VDD / 2)


def comparator_run(upper, lower, delay, slopes):
    """v2 ramps up and down once at each slope between a synthetic comparator's trip points.

    The comparator switches a delay after v2 crosses a trip point, and the ramp turns 5 ns after
    the comparator, so the apparent width grows by 2*slope*delay."""
    step = 0.05e-9
    time, v2, comp = [0.0], [0.0], [0.0]
    level, state = 0.0, 0
    for slope in slopes:
        for direction in (1, -1):
            crossed = None
            while True:
                level += direction * slope * step
                time.append(time[-1] + step)
                v2.append(level)
                if crossed is None and ((direction > 0 and level >= upper) or (direction < 0 and level <= lower)):
                    crossed = time[-1]
                if crossed is not None and time[-1] >= crossed + delay:
                    state = 1 if direction > 0 else 0
                comp.append(state * VDD)
                if crossed is not None and time[-1] >= crossed + delay + 5e-9:
                    break
    return np.array(time), np.array(v2), np.array(comp)


def split_by_slope(points, slow, fast):
    slow_points = [p for p in points if abs(abs(p[2]) - slow) < 0.1 * slow]
    fast_points = [p for p in points if abs(abs(p[2]) - fast) < 0.1 * fast]
    return slow_points, fast_points


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_residual_known_comparator(order):
    slow, fast, delay = 2.4e6, 4.8e6, 2e-9
    slopes = [slow, slow, fast, fast] if order == "slow first" else [fast, fast, slow, slow]
    time, v2, comp = comparator_run(0.16, -0.14, delay, slopes)
    points = measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1])
    slow_points, fast_points = split_by_slope(points, slow, fast)
    assert len(slow_points) >= 2 and len(fast_points) >= 2

    # apparent width at the fast slope is 300 mV + 2 * 4.8 V/us * 2 ns
    fast_width = max(p[1] for p in fast_points if p[0]) - min(p[1] for p in fast_points if not p[0])
    assert fast_width == pytest.approx(0.3 + 2 * fast * delay, abs=2e-3)

    figures = measure.residual_figures(slow_points, fast_points, VS)
    assert figures["delta_mv"] == pytest.approx(300, abs=1)
    assert figures["r2c2_ns"] == pytest.approx(VS / fast * 1e9, rel=1e-3)
    # R2C2 = 125 ns and Delta = Vs/2 put both products on target
    assert figures["residual_pct"] == pytest.approx(0, abs=0.5)
    assert figures["fmax_error_pct"] == pytest.approx(0, abs=0.5)


def test_residual_signs():
    # a short RC (fast slope 5.28 V/us, R2C2 = 113.6 ns) and a wide Delta of 330 mV
    slow, fast, delay = 2.64e6, 5.28e6, 1e-9
    time, v2, comp = comparator_run(0.17, -0.16, delay, [slow, slow, fast, fast])
    slow_points, fast_points = split_by_slope(measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1]), slow, fast)
    figures = measure.residual_figures(slow_points, fast_points, VS)
    r2c2 = VS / fast
    assert figures["delta_mv"] == pytest.approx(330, abs=1)
    assert figures["residual_signed_pct"] == pytest.approx(100 * (r2c2 * VS / 0.33 / 250e-9 - 1), abs=0.3)
    assert figures["fmax_error_pct"] == pytest.approx(100 * (r2c2 * 0.33 / VS / 62.5e-9 - 1), abs=0.3)
    assert figures["residual_signed_pct"] < 0


def test_trip_points_skip_an_edge_after_v2_stopped():
    # v2 ramps at 2.4 V/us, stops 3 mV past the upper trip, and the comparator flips 10 ns later
    step, slope = 0.05e-9, 2.4e6
    time = np.arange(0, 200e-9, step)
    stop = 0.153 / slope
    v2 = np.minimum(slope * time, 0.153)
    comp = np.where(time >= stop + 10e-9, VDD, 0.0)
    assert measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1]) == []

    # and 30 ns later, when the whole span before the edge is flat
    comp = np.where(time >= stop + 30e-9, VDD, 0.0)
    assert measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1]) == []

    # or on a 10 mV step that the next phase puts on v2 after it stopped 5 mV short of the trip
    v2 = np.minimum(slope * time, 0.145) + np.where(time >= stop + 40e-9, 0.01, 0.0)
    comp = np.where(time >= stop + 41e-9, VDD, 0.0)
    assert measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1]) == []

    # the same comparator flipping 2 ns after the trip while v2 still ramps is kept
    v2 = slope * time
    comp = np.where(time >= 0.15 / slope + 2e-9, VDD, 0.0)
    (point,) = measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1])
    assert point[0] and point[1] == pytest.approx(0.15 + slope * 2e-9, abs=1e-4)
    assert point[2] == pytest.approx(slope, rel=1e-3)


def test_trip_points_keep_a_short_ramp_with_its_own_slope():
    # a seek that starts 12 ns below the upper trip, at 2.4 V/us, after v2 sat still for 100 ns
    step, slope = 0.05e-9, 2.4e6
    time = np.arange(0, 150e-9, step)
    v2 = 0.15 - slope * 12e-9 + slope * np.clip(time - 100e-9, 0, None)
    comp = np.where(time >= 112e-9 + 1.5e-9, VDD, 0.0)
    (point,) = measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1])
    assert point[1] == pytest.approx(0.15 + slope * 1.5e-9, abs=1e-4)
    assert point[2] == pytest.approx(slope, rel=1e-3)


def test_trip_points_need_the_gate_over_the_whole_span():
    step, slope = 0.05e-9, 2.4e6
    time = np.arange(0, 100e-9, step)
    v2 = slope * (time - 50e-9) + 0.15
    comp = np.where(time >= 52e-9, VDD, 0.0)
    for opens, kept in ((40e-9, 1), (47e-9, 0)):
        gate = np.where(time >= opens, VDD, 0.0)
        assert len(measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1], gate=gate)) == kept


def test_residual_needs_two_slopes():
    time, v2, comp = comparator_run(0.15, -0.15, 2e-9, [4.8e6, 4.8e6])
    points = measure.trip_points(time, v2, comp, VDD / 2, 0, time[-1])
    with pytest.raises(measure.MeasureError, match="two distinct slopes"):
        measure.residual_figures(points, points, VS)


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(str(tmp_path / "dc.txt"))


def test_garbled_file(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("time clk bs x vs\n0 0 0 0 0.6\n1e-9 1.8 zz 0 0.6\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(str(path))
    path.write_text("time clk bs x vs\n0 0 0 0 0.6\n1e-9 1.8 0 0\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(str(path))


def test_missing_vector():
    table = dc_table([(0.4, 0.7, 500), (-0.4, 0.3, 500)])
    del table["vs"]
    with pytest.raises(measure.MeasureError, match="missing vectors: vs"):
        measure.dc_figures(table, VDD / 2)


def test_command_fails_clearly(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "python", "paisa_measure.py")
    result = subprocess.run([sys.executable, script, "dc"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_drift_known_ramp(sign):
    time = np.linspace(0, 1e-6, 1001)
    held = 2e-3 + sign * 4e-3 * np.clip((time - 0.5e-6) / 0.25e-6, 0, 1)
    assert measure.hold_drift(time, held, 0.2e-6, 1e-6) == pytest.approx(4.0, rel=1e-3)
    assert measure.hold_drift(time, held, 0.2e-6, 0.6e-6) == pytest.approx(1.6, rel=1e-3)


def test_hold_drift_empty_window():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.hold_drift(time, np.zeros(11), 2e-6, 3e-6)


def hovering_output():
    """Logic output that rises at 10 ns, hovers about the mid level until 12 ns, falls at 30 ns."""
    time = np.linspace(0, 40e-9, 4001)
    out = np.zeros_like(time)
    hover = (time >= 10e-9) & (time < 12e-9)
    out[hover] = VDD / 2 + 0.05 * np.sin(2 * np.pi * (time[hover] - 10e-9) / 0.5e-9)
    out[(time >= 12e-9) & (time < 30e-9)] = VDD
    return time, out


@pytest.mark.parametrize("rising, expected", [(True, [10e-9]), (False, [30e-9])])
def test_settled_edges_count_a_hovering_edge_once(rising, expected):
    time, out = hovering_output()
    edges = measure.settled_edges(time, out, VDD / 2, rising)
    assert len(edges) == len(expected)
    assert edges == pytest.approx(expected, abs=0.02e-9)


def test_settled_edges_ignore_a_glitch_that_returns():
    time = np.linspace(0, 40e-9, 4001)
    out = np.where((time > 10e-9) & (time < 10.2e-9), 0.6 * VDD, 0.0)
    assert len(measure.settled_edges(time, out, VDD / 2, True)) == 0


def test_chatter_counts_close_crossings_only():
    time, out = hovering_output()
    # the hover crosses the mid level every 0.25 ns from 10 to 12 ns (nine times), and the fall
    # comes 18 ns after the last of them
    assert measure.chatter_count(time, out, VDD / 2, 0) == 8
    assert measure.chatter_count(time, out, VDD / 2, 20e-9) == 0
    assert measure.chatter_count(time, out, VDD / 2, 0, spacing=0.1e-9) == 0
