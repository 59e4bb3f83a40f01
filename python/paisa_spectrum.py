"""Post-processing of the transistor spectrum run: in-band SNDR of the last 8192 bits and a plot."""

import os
import sys

import numpy as np

import paisa_measure as measure
import paisa_sndr

RECORD = 8192
WINDOW = "hann"


def record_bits(table, threshold, count=RECORD):
    """The last count bits of the run, which must all come after CAL_DONE."""
    time, clock, bitstream, done = measure.need(table, "time", "clk", "bs", "caldone")
    edges = measure.clock_edges(time, clock)
    if len(edges) < count + 1:
        raise measure.MeasureError(f"{len(edges)} clock edges, the record needs {count + 1}")
    edges = edges[-count - 1:-1]
    if measure.sample(time, done, edges[0]) < threshold:
        raise measure.MeasureError("calibration not done when the record starts")
    return measure.bits_after_edges(time, bitstream, edges, threshold), edges


def plot(bits, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # a full-scale sine reads 0 dBFS
    power = 4 * paisa_sndr.spectrum(2.0 * np.asarray(bits) - 1.0, WINDOW)
    frequency = np.arange(len(power)) * paisa_sndr.FS / len(bits)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6)
    axes.axvline(paisa_sndr.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table("spectrum.txt")
    bits, edges = record_bits(table, threshold)
    result = paisa_sndr.sndr(2.0 * bits - 1.0, name=WINDOW)
    code = 0
    for name in ("t4", "t3", "t2", "t1", "t0"):
        code = 2 * code + int(measure.sample(table["time"], table[name], edges[0]) > threshold)
    np.savetxt("spectrum_bits.txt", bits, fmt="%d")
    plot(bits, "spectrum.png", f"transistors at tt, -6 dBFS, code {code}, {RECORD} bits, Hann: "
         f"SNDR {result['sndr_db']:.1f} dB")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"tone_bin = {result['tone_bin']}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, paisa_sndr.SpectrumError) as error:
        print(f"paisa_spectrum: {error}", file=sys.stderr)
        sys.exit(1)
