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


def powered_table(blocks_mw):
    """The dc table with each block supply steady over the windows and ten times as much during calibration."""
    table = dc_table([(0.4, 0.7, 500), (-0.4, 0.3, 500)])
    running = table["time"] > 200 * PERIOD
    for block, power in blocks_mw.items():
        table[f"power_{block}"] = np.where(running, power, 10 * power) * 1e-3
    table["supply"] = sum(table[f"power_{block}"] for block in blocks_mw) + np.where(running, 0.01e-3, 0.0)
    return table


BLOCKS_MW = {"bias": 0.25, "int1": 0.9, "int2": 0.8, "comp": 0.35, "dac": 0.12, "glue": 0.06}


def test_dc_power_by_block():
    figures = measure.dc_figures(powered_table(BLOCKS_MW), VDD / 2)
    for block, power in BLOCKS_MW.items():
        assert figures[f"power_{block}_mw"] == pytest.approx(power, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(2.49, rel=1e-3)
    assert figures["power_load_mw"] == pytest.approx(0.01, abs=1e-4)


def test_dc_power_by_block_fails_on_a_missing_or_reversed_supply():
    table = powered_table(BLOCKS_MW)
    del table["power_comp"]
    with pytest.raises(measure.MeasureError, match="power_comp"):
        measure.dc_figures(table, VDD / 2)

    table = powered_table(BLOCKS_MW)
    table["power_int1"] = -table["power_int1"]
    with pytest.raises(measure.MeasureError, match="int1"):
        measure.dc_figures(table, VDD / 2)

    # blocks that add up to more than the total: a probe counted twice
    table = powered_table(BLOCKS_MW)
    table["power_dac"] = 2 * table["power_dac"]
    with pytest.raises(measure.MeasureError, match="more than VDD"):
        measure.dc_figures(table, VDD / 2)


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


def offset_table(vos=0.0, dac_ron=(0.0, 0.0), r1=(100e3, 100e3), rd=(100e3, 100e3), common=0.0, step=0.02):
    """Pin currents of the first integrator with OTA1's offset, unequal DAC gates and resistors.

    Voltages are taken about VCM. OTA1 holds SP - SN at -vos, and the summing nodes sit at common.
    dac_ron is the extra resistance of each side's VREFP gate, on the SN and the SP side."""
    rows = {name: [] for name in ("x", "bit", "in_p", "in_n", "dac_p", "dac_n", "summing")}
    sn, sp = common + vos / 2, common - vos / 2
    for bit in (0, 1):
        for x in (0.0, step):
            # BS = 1 puts VREFP on the SP side
            high_on_sp = bit == 1
            level_p = -VS / 2 if high_on_sp else VS / 2
            level_n = VS / 2 if high_on_sp else -VS / 2
            extra_p = 0.0 if high_on_sp else dac_ron[0]
            extra_n = dac_ron[1] if high_on_sp else 0.0
            rows["x"].append(x)
            rows["bit"].append(bit)
            rows["in_p"].append((x / 2 - sn) / r1[0])
            rows["in_n"].append((-x / 2 - sp) / r1[1])
            rows["dac_p"].append((level_p - sn) / (rd[0] + extra_p))
            rows["dac_n"].append((level_n - sp) / (rd[1] + extra_n))
            rows["summing"].append(sp - sn)
    return {name: np.array(values) for name, values in rows.items()}


@pytest.mark.parametrize("vos", [1e-3, -2.5e-3])
def test_offset_is_minus_twice_ota1(vos):
    offset, ota = measure.zero_input_offset(offset_table(vos=vos))
    assert offset == pytest.approx(-2 * vos, rel=1e-6)
    assert ota == pytest.approx(vos, rel=1e-9)


def test_offset_of_unequal_dac_gates():
    # 100 Ohm more on the SN side's VREFP gate: that side's high level falls by 0.3 V * 100 Ohm / 100 kOhm,
    # which is half of the mean DAC level's error, so the input-referred offset is -150 uV
    offset, _ = measure.zero_input_offset(offset_table(dac_ron=(100.0, 0.0)))
    assert offset == pytest.approx(-0.5 * 0.3 * 100 / 100e3, rel=2e-3)
    offset, _ = measure.zero_input_offset(offset_table(dac_ron=(0.0, 100.0)))
    assert offset == pytest.approx(0.5 * 0.3 * 100 / 100e3, rel=2e-3)


def test_offset_of_unequal_resistors_needs_a_common_mode():
    # R1 and R1d mismatch alone is a gain error; it makes offset only where the summing nodes
    # sit away from the paths' common mode
    offset, _ = measure.zero_input_offset(offset_table(r1=(101e3, 100e3), rd=(100e3, 99e3)))
    assert abs(offset) < 1e-9
    offset, _ = measure.zero_input_offset(offset_table(r1=(101e3, 100e3), common=0.01))
    conductance_p, conductance_n = 1 / 101e3, 1 / 100e3
    expected = 0.01 * (conductance_n - conductance_p) / ((conductance_p + conductance_n) / 2)
    assert expected == pytest.approx(99.5e-6, rel=1e-3)
    assert offset == pytest.approx(expected, rel=1e-6)


def test_offset_wiring_errors_fail():
    table = offset_table(vos=1e-3)
    with pytest.raises(measure.MeasureError, match="DAC1"):
        measure.zero_input_offset(dict(table, dac_p=table["dac_p"][[2, 3, 0, 1]], dac_n=table["dac_n"][[2, 3, 0, 1]]))
    with pytest.raises(measure.MeasureError, match="input"):
        measure.zero_input_offset(dict(table, in_p=table["in_p"][[1, 0, 3, 2]], in_n=table["in_n"][[1, 0, 3, 2]]))
    with pytest.raises(measure.MeasureError, match="summing"):
        measure.zero_input_offset(dict(table, summing=table["summing"] + 0.05))


def test_offset_before_and_after_calibration():
    tables = {16: offset_table(vos=1e-3), 11: offset_table(vos=1.001e-3), 4: offset_table(vos=0.999e-3)}
    figures = measure.offset_figures(tables, "tt")
    assert figures["offset_before_mv"] == pytest.approx(-2.0, rel=1e-6)
    assert figures["offset_after_mv"] == pytest.approx(-2.002, rel=1e-6)
    assert figures["offset_code_span_uv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["cal_code"] == 11
    assert measure.offset_figures(tables, "slow")["offset_after_mv"] == pytest.approx(-1.998, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="code 21"):
        measure.offset_figures(tables, "fast")
    with pytest.raises(measure.MeasureError, match="corner"):
        measure.offset_figures(tables, "")


def test_offset_tables_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="no offset_code"):
        measure.offset_tables(str(tmp_path))
    table = offset_table(vos=1e-3)
    names = ["x", "bit", "in_p", "in_n", "dac_p", "dac_n", "summing"]
    lines = [" ".join(["v-sweep"] + names)]
    for row in range(4):
        lines.append(" ".join(f"{value:.10e}" for value in [table["x"][row]] + [table[name][row] for name in names]))
    (tmp_path / "offset_code16.txt").write_text("\n".join(lines) + "\n")
    tables = measure.offset_tables(str(tmp_path))
    assert measure.zero_input_offset(tables[16])[0] == pytest.approx(-2e-3, rel=1e-6)
    (tmp_path / "offset_code11.txt").write_text("\n".join(lines[:3]) + "\n1e-2 zz\n")
    with pytest.raises(measure.MeasureError):
        measure.offset_tables(str(tmp_path))
    (tmp_path / "offset_code11.txt").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.offset_tables(str(tmp_path))
