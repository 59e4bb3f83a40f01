"""Known-answer tests of the agreement bench's transistor window and figure."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import paisa_agreement as agreement  # noqa: E402
from test_measure import PERIOD, VDD, clock_wave, flipflop_wave  # noqa: E402


def idle_table(done_cycle=20, cycles=540, code=11, pattern=(1, 1, 1, 0, 0, 0)):
    time, clock = clock_wave(cycles)
    bits = (list(pattern) * cycles)[:cycles]
    table = {"time": time, "clk": clock, "bs": flipflop_wave(time, bits),
             "caldone": np.where(time > done_cycle * PERIOD + 1e-9, VDD, 0.0),
             "comp": flipflop_wave(time, bits[1:] + [0], clock_to_q=-2e-9),
             "v1": 0.1 * np.sin(2 * np.pi * time / (6 * PERIOD)),
             "v2": time * 1e6}
    for index, name in enumerate(("t4", "t3", "t2", "t1", "t0")):
        table[name] = np.full_like(time, VDD * ((code >> (4 - index)) & 1))
    return table


def test_window_starts_100_cycles_after_done():
    state, bits = agreement.idle_window(idle_table(), VDD / 2)
    assert len(bits) == agreement.WINDOW_CYCLES
    assert state["code"] == 11
    # the first rising edge after CAL_DONE is edge 21, so the window starts at edge 121, half a
    # period before it, where v2 (1 V/us) reads 120.5 periods
    assert state["v2"] == pytest.approx(120.5 * PERIOD * 1e6, rel=1e-3)
    assert agreement.code_at(idle_table(code=26), 1e-6, VDD / 2) == 26


def test_state_slopes():
    state, _ = agreement.idle_window(idle_table(), VDD / 2)
    # v2 rises at 1 V/us; v1 = 0.1 sin(w t) is about 30 degrees into a rising quarter at the window's
    # start, where its slope is w sqrt(0.1^2 - v1^2)
    assert state["v2_slope"] == pytest.approx(1e-3, rel=1e-6)
    omega = 2 * np.pi / (6 * PERIOD)
    assert 0.04 < state["v1"] < 0.06
    assert state["v1_slope"] == pytest.approx(1e-9 * omega * np.sqrt(0.1 ** 2 - state["v1"] ** 2), rel=0.01)


def test_window_bits_and_state_follow_the_pattern():
    table = idle_table(pattern=(1, 0, 0, 0, 0, 0, 0, 0))
    state, bits = agreement.idle_window(table, VDD / 2)
    assert agreement.measure.toggle_rate(bits) == pytest.approx(100 / 399, abs=0.003)
    # the state is taken after bit 120 (pattern index 0, a one) and the window starts with bit 121
    assert state["bs"] == 1 and bits[0] == 0 and bits[7] == 1


def test_run_just_long_enough():
    # window edges 121 to 520, and edge 521 after the last bit
    state, bits = agreement.idle_window(idle_table(cycles=522), VDD / 2)
    assert len(bits) == agreement.WINDOW_CYCLES
    with pytest.raises(agreement.ModelError, match="ends 1 cycles"):
        agreement.idle_window(idle_table(cycles=521), VDD / 2)


def test_run_too_short_or_never_done():
    with pytest.raises(agreement.ModelError, match="ends"):
        agreement.idle_window(idle_table(cycles=500), VDD / 2)
    table = idle_table()
    table["caldone"] = np.zeros_like(table["time"])
    with pytest.raises(agreement.ModelError, match="CAL_DONE"):
        agreement.idle_window(table, VDD / 2)
    del table["comp"]
    with pytest.raises(agreement.measure.MeasureError):
        agreement.idle_window(table, VDD / 2)


def test_deck_runs_to_the_window_end():
    assert agreement.AFTER_DONE_CYCLES >= agreement.SETTLE_CYCLES + agreement.WINDOW_CYCLES + 2
    with open(os.path.join(agreement.ROOT, "model", "idle.sp")) as handle:
        assert "@AFTER_DONE@" in handle.read()


def test_toggle_error_in_both_orders():
    assert agreement.toggle_error_pct(0.16, 0.15) == pytest.approx(6.667, abs=0.01)
    assert agreement.toggle_error_pct(0.15, 0.16) == pytest.approx(6.25, abs=0.01)
    with pytest.raises(agreement.ModelError):
        agreement.toggle_error_pct(0.15, 0.0)


def test_state_file_round_trip(tmp_path):
    path = tmp_path / "state.txt"
    agreement.write_state(path, {"code": 4, "v1": -0.123456789, "v2": 0.25, "comp": 1, "bs": 0,
                                 "v1_slope": 0.004, "v2_slope": -0.0055})
    assert path.read_text() == ("code = 4\nv1 = -0.123456789\nv2 = 0.25\ncomp = 1\nbs = 0\n"
                                "v1_slope = 0.004\nv2_slope = -0.0055\n")
    with pytest.raises(KeyError):
        agreement.write_state(path, {"code": 4, "v1": 0.1, "v2": 0.2, "comp": 1, "bs": 0})
