"""Figures and a plot of the main PAISA run (make sim)."""

import os
import sys

import numpy as np

import paisa_measure as measure

TONE_HZ = 125e3


def tone_amplitude(values, times):
    """Amplitude of the test tone in a sequence, by least squares over whole periods."""
    phase = 2 * np.pi * TONE_HZ * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    try:
        table = measure.read_table(os.path.join(folder, "sim.txt"))
        time, clock, bitstream, signal, reference, done = measure.need(
            table, "time", "clk", "bs", "x", "vs", "caldone")
        edges = measure.clock_edges(time, clock)
        bits = measure.bits_after_edges(time, bitstream, edges, threshold)
        ratio = measure.sample(time, signal, edges) / measure.sample(time, reference, edges)
        finish = measure.first_crossing(time, done, threshold, True, what="CAL_DONE")
        step = measure.first_crossing(time, signal / reference, 0.2, True, after=finish, what="the +0.4 FS step")
    except measure.MeasureError as error:
        print(f"paisa_sim: {error}", file=sys.stderr)
        return 1

    first = int(np.searchsorted(edges, step)) + measure.SETTLE_CYCLES
    window = slice(first, first + measure.WINDOW_CYCLES)
    error = 100 * abs(measure.bitstream_mean(bits[window]) - float(np.mean(ratio[window])))
    tone_start = first + measure.WINDOW_CYCLES + measure.SETTLE_CYCLES
    periods = int((edges[-1] - edges[tone_start]) * TONE_HZ)
    period = float(np.median(np.diff(edges)))
    tone = slice(tone_start, tone_start + int(round(periods / TONE_HZ / period)))
    gain = tone_amplitude(2.0 * bits[tone] - 1, edges[tone]) / tone_amplitude(ratio[tone], edges[tone])
    code = sum(int(measure.sample(time, table[f"t{bit}"], finish + 20e-9) > threshold) << bit for bit in range(5))

    print(f"cal_done_us = {finish * 1e6:.4g}")
    print(f"code = {code}")
    print(f"dc_error_pct_fs = {error:.4g}")
    print(f"tone_gain = {gain:.4g}")
    plot(table, edges, bits, os.path.join(folder, "paisa_sim.png"))
    return 0


def plot(table, edges, bits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"]
    start = edges[-1] - 3e-6
    shown = time >= start
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(1e6 * time[shown], table["v1"][shown], lw=0.8)
    axes[0].set_ylabel("v1 (V)")
    axes[1].plot(1e6 * time[shown], table["v2"][shown], lw=0.8)
    axes[1].set_ylabel("v2 (V)")
    picked = edges >= start
    axes[2].step(1e6 * edges[picked], bits[picked], where="post", lw=0.8)
    axes[2].set_ylabel("BS")
    axes[2].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
