"""Plots of the loop model for the datasheet: spectrum, SNDR against level, and v2 during calibration."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import paisa_model  # noqa: E402
import paisa_sndr  # noqa: E402

# tone amplitudes as a fraction of full scale, about -60 to 0 dBFS; -6 dBFS is the model bench's own level
LEVELS = (0.001, 0.004, 0.016, 0.063, 0.25, paisa_model.LEVEL, 0.71, 1.0)
SEED = 1
JOBS = 2

TRACE_SOURCE = "tools/model_trace.sv"
IMAGES = {
    "spectrum": "model_spectrum.png",
    "level": "model_sndr_level.png",
    "calibration": "model_calibration.png",
}


class PlotError(Exception):
    pass


def read_params(path):
    """A parameter file of 'name = number' lines and # comments, as the model reads it."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("=")
        try:
            if len(fields) != 2:
                raise ValueError
            name, value = fields[0].strip(), float(fields[1])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a 'name = number' line: {line!r}") from None
        if name in values:
            raise PlotError(f"{path}:{number}: {name} is given twice")
        values[name] = value
    if not values:
        raise PlotError(f"{path}: no parameters")
    return values


def dbfs(level):
    return 20 * math.log10(level)


def read_trace(path):
    """Columns of the calibration trace that tools/model_trace.sv writes."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if header != ["time_ns", "v1", "v2", "code", "busy", "done"]:
        raise PlotError(f"{path}: unexpected header {header}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise PlotError(f"{path}: a value that is not a number") from None
    if table.ndim != 2 or len(table) < 16 or table.shape[1] != len(header):
        raise PlotError(f"{path}: {len(rows)} lines, too short or ragged")
    return dict(zip(header, table.T))


# model runs

def build():
    sources = [os.path.join(ROOT, path) for path in paisa_model.MODEL_SOURCES + [TRACE_SOURCE]]
    paisa_model.run(["iverilog", "-g2012", "-o", "paisa_model.vvp"] + sources, "iverilog.log", "iverilog")


def tone_run(params, vs, level):
    name = f"tone_{level:g}"
    text = paisa_model.model_run([f"+params={params}", f"+vs={vs:g}", f"+seed={SEED}", "+mode=tone",
                                  f"+bitstream={name}.txt", f"+samples={paisa_model.SAMPLES}",
                                  f"+bin={paisa_model.TONE_BIN}", f"+level={level:g}"],
                                 f"{name}.log", f"the model's tone run at level {level:g}")
    bits = paisa_sndr.read_bits(f"{name}.txt")
    if len(bits) != paisa_model.SAMPLES:
        raise PlotError(f"{name}.txt holds {len(bits)} bits, {paisa_model.SAMPLES} expected")
    return {
        "level": level,
        "bits": bits,
        "code": int(paisa_model.printed(text, "code")),
        "sndr_db": paisa_sndr.sndr(2.0 * bits - 1.0)["sndr_db"],
    }


def trace_run(params, vs):
    text = paisa_model.model_run([f"+params={params}", f"+vs={vs:g}", f"+seed={SEED}", "+mode=tone",
                                  "+bitstream=trace_bits.txt", "+trace=trace.txt"],
                                 "trace.log", "the model's calibration trace")
    if paisa_model.printed(text, "trace_done") != 1:
        raise PlotError("the calibration trace did not finish")
    trace = read_trace("trace.txt")
    if not np.any(trace["done"] > 0.5):
        raise PlotError("trace.txt ends before CAL_DONE")
    return {
        "cycles": int(paisa_model.printed(text, "cal_cycles")),
        "code": int(paisa_model.printed(text, "code")),
        "trace": trace,
    }


# plots

def axes_for(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "written by tools/plot_model.py"})
    plt.close(figure)


def spectrum_dbfs(signal):
    """Frequency and power of a record of -1 to +1 values, in dB of a full-scale sine."""
    # the windowed peak bin of a sine holds its amplitude squared over 4
    power = 4 * paisa_sndr.spectrum(signal)
    frequency = np.arange(len(power)) * paisa_sndr.FS / len(signal)
    return frequency, 10 * np.log10(power + 1e-20)


def plot_spectrum(run, path, title):
    frequency, power = spectrum_dbfs(2.0 * run["bits"] - 1.0)
    plt, figure, axes = axes_for(title)
    axes.semilogx(frequency[1:], power[1:], linewidth=0.6)
    axes.axvline(paisa_sndr.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], paisa_sndr.FS / 2)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    save(plt, figure, path)


def plot_level(runs, path, title):
    plt, figure, axes = axes_for(title)
    axes.plot([dbfs(run["level"]) for run in runs], [run["sndr_db"] for run in runs], marker="o", markersize=4)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 250 kHz (dB)")
    save(plt, figure, path)


def plot_calibration(run, params, path, title):
    trace = run["trace"]
    time = (trace["time_ns"] - trace["time_ns"][0]) * 1e-3
    delta = params["comp_delta_mv"]
    offset = params["comp_offset_mv"]
    plt, figure, axes = axes_for(title)
    axes.plot(time, 1e3 * trace["v2"], linewidth=0.7, label="v2")
    for trip in (offset + delta / 2, offset - delta / 2):
        axes.axhline(trip, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time from reset release (us)")
    axes.set_ylabel("v2 (mV)")
    code_axes = axes.twinx()
    code_axes.step(time, trace["code"], where="post", color="tab:red", linewidth=0.8)
    code_axes.set_ylim(-1, 32)
    code_axes.set_ylabel("trim code", color="tab:red")
    axes.axvline(time[np.flatnonzero(trace["done"] > 0.5)[0]], color="tab:green", linewidth=0.8)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the model's parameter file of the corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="label of this run, for the datasheet's captions")
    parser.add_argument("--vs", type=float, default=0.6)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "plots"))
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        raise PlotError("the run label is empty")

    params_path = os.path.abspath(arguments.params)
    params = read_params(params_path)
    for name in ("comp_delta_mv", "comp_offset_mv"):
        if name not in params:
            raise PlotError(f"{arguments.params}: no {name}")
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)
    os.makedirs(arguments.work, exist_ok=True)
    os.chdir(arguments.work)

    build()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        trace = pool.submit(trace_run, params_path, arguments.vs)
        tones = list(pool.map(lambda level: tone_run(params_path, arguments.vs, level), LEVELS))
        calibration = trace.result()

    where = f"model, {arguments.corner} parameters"
    main_tone = tones[LEVELS.index(paisa_model.LEVEL)]
    plot_spectrum(main_tone, os.path.join(out, IMAGES["spectrum"]),
                  f"{where}, -6 dBFS in bin {paisa_model.TONE_BIN}, code {main_tone['code']}: "
                  f"SNDR {main_tone['sndr_db']:.1f} dB")
    plot_level(tones, os.path.join(out, IMAGES["level"]), f"{where}, SNDR against input level")
    plot_calibration(calibration, params, os.path.join(out, IMAGES["calibration"]),
                     f"{where}: v2 and the trim code, code {calibration['code']} "
                     f"after {calibration['cycles']} cycles")

    summary = {
        "generator": "tools/plot_model.py",
        "run": arguments.run,
        "corner": arguments.corner,
        "params": arguments.params,
        "images": IMAGES,
        "seed": SEED,
        "samples": paisa_model.SAMPLES,
        "cal_cycles": calibration["cycles"],
        "cal_code": calibration["code"],
        "levels": [{"dbfs": round(dbfs(run["level"]), 2), "sndr_db": round(run["sndr_db"], 2), "code": run["code"]}
                   for run in tones],
    }
    with open(os.path.join(out, "model_plots.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
        handle.write("\n")
    for run in tones:
        print(f"level {dbfs(run['level']):6.1f} dBFS: sndr_db = {run['sndr_db']:.2f}, code {run['code']}")
    print(f"calibration: {calibration['cycles']} cycles, code {calibration['code']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, paisa_model.ModelError, paisa_sndr.SpectrumError, OSError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        sys.exit(1)
