"""Known-answer tests of the loop model's parameter measurements."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import paisa_params as params  # noqa: E402

PERIOD = 1 / 64e6
VDD = 1.8


def decades(low, high, per_decade=20):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# ngspice output

def test_log_values_and_end_marker():
    text = "Circuit: x\nop_in1 = -1.25E-05\nNote: fine\nint_done = 1\n"
    values = params.check_log(text, "int_done")
    assert values["op_in1"] == pytest.approx(-1.25e-5)


@pytest.mark.parametrize("text", [
    "op_in1 = 1\n",
    "op_in1 = 1\nint_done = 0\n",
    "Error: no such vector v2\nint_done = 1\n",
    "doAnalyses: TRAN:  Timestep too small; time = 5e-08\nint_done = 1\n",
    "gate_ron_1 = \nint_done = 1\n",
    "gate_ron_1 = nan\nint_done = 1\n",
])
def test_log_failures(text):
    with pytest.raises(params.ParamError):
        params.check_log(text, "int_done")


def test_table_reads_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency h1\n 1.0e3 2.0\n 2.0e3 1.0\n")
    table = params.read_table(str(path))
    assert list(table["h1"]) == [2.0, 1.0]


@pytest.mark.parametrize("body", [
    " frequency h1\n 1.0e3 2.0\n 2.0e3\n",
    " frequency h1\n 1.0e3 2.0\n 2.0e3 abc\n",
    " frequency h1\n 1.0e3 2.0\n",
    "",
])
def test_table_garbled(tmp_path, body):
    path = tmp_path / "t.txt"
    path.write_text(body)
    with pytest.raises(params.ParamError):
        params.read_table(str(path))


def test_table_missing(tmp_path):
    with pytest.raises(params.ParamError):
        params.read_table(str(tmp_path / "none.txt"))


# small-signal figures

@pytest.mark.parametrize("tau", [125e-9, 250e-9])
def test_time_constant(tau):
    frequency = decades(1e5, 1e7)
    gain = 1 / (2 * math.pi * frequency * tau)
    assert params.time_constant(frequency, gain) == pytest.approx(tau, rel=1e-4)


def test_time_constant_rejects_a_flat_response():
    frequency = decades(1e5, 1e7)
    gain = 1 / (2 * math.pi * 1e6 * 125e-9) * np.ones_like(frequency)
    with pytest.raises(params.ParamError):
        params.time_constant(frequency, gain)


def test_time_constant_needs_the_frequency():
    frequency = decades(1e3, 1e5)
    with pytest.raises(params.ParamError):
        params.time_constant(frequency, 1 / (2 * math.pi * frequency * 125e-9))


def test_unity_crossing_of_one_pole():
    frequency = decades(1e5, 3e9, 40)
    loop = 1000 / np.sqrt(1 + (frequency / 1e5) ** 2)
    assert params.unity_crossing(frequency, loop) == pytest.approx(1e8, rel=0.01)


@pytest.mark.parametrize("loop", [np.full(20, 2.0), np.full(20, 0.5)])
def test_unity_crossing_missing(loop):
    with pytest.raises(params.ParamError):
        params.unity_crossing(decades(1e5, 1e8, 6)[:20], loop)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_input_offset_sign(offset):
    gain, output = 1000.0, 0.05
    inside = output / gain - offset
    assert params.input_offset(inside, output, gain) == pytest.approx(offset)


def test_gate_fit_any_order():
    level = np.array([-0.1, 0.001, 0.1])
    resistance = 400 * (1 + 3 * level + 10 * level ** 2)
    for order in ([0, 1, 2], [2, 0, 1]):
        zero, first, second = params.gate_fit(level[order], resistance[order])
        assert (zero, first, second) == pytest.approx((400, 3, 10), rel=1e-6)


def test_gate_fit_needs_three_levels():
    with pytest.raises(params.ParamError):
        params.gate_fit([0.0, 0.0, 0.1], [400, 400, 500])


def test_input_noise_white():
    frequency = decades(10, 1e9)
    noise_frequency = decades(1e3, 1e6)
    density = np.full_like(noise_frequency, 1e-6)
    gain = np.full_like(frequency, 10.0)
    expected = 1e-7 * math.sqrt(250e3 - 1e3)
    assert params.input_noise(noise_frequency, density, frequency, gain) == pytest.approx(expected, rel=1e-6)


def test_input_noise_refers_by_the_gain():
    # an integrator's output noise over its own gain is flat at the input
    frequency = decades(10, 1e9)
    noise_frequency = decades(1e3, 1e6)
    density = 1e-7 / (2 * math.pi * noise_frequency * 125e-9)
    gain = 1 / (2 * math.pi * frequency * 125e-9)
    expected = 1e-7 * math.sqrt(250e3 - 1e3)
    assert params.input_noise(noise_frequency, density, frequency, gain) == pytest.approx(expected, rel=1e-3)


def test_input_noise_short_run():
    frequency = decades(10, 1e9)
    noise_frequency = decades(1e3, 1e5)
    with pytest.raises(params.ParamError):
        params.input_noise(noise_frequency, np.full_like(noise_frequency, 1e-6), frequency, np.ones_like(frequency))


# comparator

def comparator_wave(upper=0.16, lower=-0.14, rise_delay=1.5e-9, fall_delay=1.5e-9, invert=False):
    """Slow triangle then one fast rise and fall, into an ideal comparator with hysteresis and delay."""
    fast = 4.8e6
    corners = [(0, -0.25), (3e-6, -0.25), (8e-6, 0.25), (13e-6, -0.25), (13.3e-6, -0.25)]
    corners += [(13.3e-6 + 0.5 / fast, 0.25), (13.6e-6 + 0.5 / fast, 0.25), (13.6e-6 + 1 / fast, -0.25), (14e-6, -0.25)]
    time = np.arange(0, 14e-6, 0.05e-9)
    v2 = np.interp(time, *zip(*corners))
    state, switch, out = False, None, np.zeros_like(time)
    for index, (moment, value) in enumerate(zip(time, v2)):
        target = value > upper if not state else value > lower
        if target != state and switch is None:
            switch = moment + (rise_delay if target else fall_delay)
        if switch is not None and moment >= switch:
            state, switch = not state, None
        out[index] = VDD * (state != invert)
    return time, v2, out


def test_comparator_known_trips_and_delay():
    width, centre, delay = params.comparator_figures(*comparator_wave(), VDD)
    assert width == pytest.approx(0.30, abs=1e-3)
    assert centre == pytest.approx(0.01, abs=1e-3)
    assert delay == pytest.approx(1.5e-9, rel=0.05)


@pytest.mark.parametrize("rise, fall", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_comparator_delay_is_the_mean(rise, fall):
    _, _, delay = params.comparator_figures(*comparator_wave(rise_delay=rise, fall_delay=fall), VDD)
    assert delay == pytest.approx(1.5e-9, rel=0.05)


def test_comparator_inverted_output_fails():
    with pytest.raises(params.ParamError):
        params.comparator_figures(*comparator_wave(invert=True), VDD)


def test_comparator_chatter_fails():
    time, v2, out = comparator_wave()
    glitch = (time > 6e-6) & (time < 6.001e-6)
    out = out.copy()
    out[glitch] = VDD
    with pytest.raises(params.ParamError):
        params.comparator_figures(time, v2, out, VDD)


# DAC edge

def edge_wave(delay_rise=0.9e-9, delay_fall=1.1e-9, ramp=100e-12):
    time = np.arange(0, 200e-9, 2e-12)
    phase = ((time - PERIOD / 2) / PERIOD) % 1
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[time < PERIOD / 2] = 0.0
    # high output from edge 8 to edge 11
    rise = (8.5 * PERIOD) + delay_rise
    fall = (11.5 * PERIOD) + delay_fall
    step = np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - fall) / ramp + 0.5, 0, 1)
    high = 0.6 + 0.6 * step
    low = 1.2 - 0.6 * step
    return time, clock, high, low


def test_edge_known_delay_and_ramp():
    time, clock, high, low = edge_wave()
    delay, edge = params.edge_figures(time, clock, [high, low], VDD)
    assert delay == pytest.approx(1.0e-9, abs=5e-12)
    assert edge == pytest.approx(80e-12, abs=5e-12)


@pytest.mark.parametrize("rise, fall", [(0.5e-9, 1.5e-9), (1.5e-9, 0.5e-9)])
def test_edge_mean_in_both_orders(rise, fall):
    time, clock, high, low = edge_wave(rise, fall)
    delay, _ = params.edge_figures(time, clock, [high, low], VDD)
    assert delay == pytest.approx(1.0e-9, abs=5e-12)


def test_edge_missing_step_fails():
    time, clock, high, _ = edge_wave()
    with pytest.raises(params.ParamError):
        params.edge_figures(time, clock, [high, np.full_like(time, 0.9)], VDD)


def charge_wave(delay_rise=1.2e-9, delay_fall=0.8e-9, tau=1e-9):
    """Steps from edge 8 to edge 11, each an exponential of tau after its own delay."""
    time = np.arange(0, 200e-9, 2e-12)
    phase = ((time - PERIOD / 2) / PERIOD) % 1
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[time < PERIOD / 2] = 0.0

    def settled(start):
        return np.where(time > start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)

    return time, clock, 1e-6 * (settled(8.5 * PERIOD + delay_rise) - settled(11.5 * PERIOD + delay_fall))


@pytest.mark.parametrize("rise, fall", [(1.2e-9, 0.8e-9), (0.8e-9, 1.2e-9)])
def test_charge_delay_of_each_step(rise, fall):
    # an exponential step carries its charge one time constant after it starts
    time, clock, signal = charge_wave(rise, fall, tau=1e-9)
    rising, falling = params.charge_delays(time, clock, signal, VDD)
    assert rising == pytest.approx(rise + 1e-9, abs=5e-12)
    assert falling == pytest.approx(fall + 1e-9, abs=5e-12)
    rising, falling = params.charge_delays(time, clock, -signal, VDD)
    assert rising == pytest.approx(fall + 1e-9, abs=5e-12)
    assert falling == pytest.approx(rise + 1e-9, abs=5e-12)


def test_charge_delay_needs_one_step_each_way():
    time, clock, signal = charge_wave()
    with pytest.raises(params.ParamError, match="1 rising and 0 falling"):
        params.charge_delays(time, clock, np.where(time < 150e-9, signal, 1e-6), VDD)
    with pytest.raises(params.ParamError, match="does not step"):
        params.charge_delays(time, clock, np.zeros_like(time), VDD)


# DAC gains

def gain_table(dac1=0.98, dac2=0.97, cal=0.5, resistance=1e5, vs=0.6):
    level = np.repeat([-1.0, 0.0, 1.0], 2)
    bit = np.tile([0.0, 1.0], 3)
    y = 2 * bit - 1
    # level 1 is a differential input of Vs/2
    path = level * vs / (2 * resistance)
    return {
        "level": level, "bit": bit,
        "in1": path, "in2": path * 1.01,
        "dac1": -dac1 * y * vs / resistance,
        "dac2": dac2 * y * vs / resistance * 1.01,
        "cal": -cal * dac2 * y * vs / resistance * 1.01,
    }


def test_dac_gains_known():
    assert params.dac_gains(gain_table()) == pytest.approx((0.98, 0.97, 0.5), rel=1e-9)


def test_dac_gains_swapped_dac_fails():
    table = gain_table()
    table["dac1"] = -table["dac1"]
    with pytest.raises(params.ParamError):
        params.dac_gains(table)


def test_dac_gains_missing_row_fails():
    table = {name: values[:5] for name, values in gain_table().items()}
    with pytest.raises(params.ParamError):
        params.dac_gains(table)


# set-up and command line

def test_standard_cells(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__buf_4 A X\nx1 A X r\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_2 A X\nx1 A X r\n.ends\n")
    text = params.standard_cells(str(library), ["buf_2"])
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2 ")
    assert "buf_4" not in text
    with pytest.raises(params.ParamError):
        params.standard_cells(str(library), ["xor2_1"])


def test_measure_all_needs_the_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(params.ParamError):
        params.measure_all(str(tmp_path), header=str(tmp_path / "none.spice"), netlist=str(tmp_path / "none.spice"))


def test_command_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "python", "paisa_params.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
