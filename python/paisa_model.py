"""The model bench: block runs give the loop model its parameters, then the model's SNDR after its own
calibration, and its idle toggle rate against a transistor idle run at the same code."""

import os
import subprocess
import sys

import numpy as np

import paisa_measure as measure
import paisa_params
import paisa_sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# idle window after CAL_DONE, in sampler cycles
SETTLE_CYCLES = 100
WINDOW_CYCLES = 400

# tone record
SAMPLES = 32768
TONE_BIN = 41
LEVEL = 0.5

MODEL_SOURCES = ["model/paisa_loop.sv", "model/paisa_model_tb.sv", "rtl/paisa_cal.sv"]


class ModelError(Exception):
    pass


def run(command, log, what):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{what} failed with exit code {result.returncode}, see {log}")
    with open(log) as handle:
        text = handle.read()
    return text


def code_at(table, at, threshold):
    """Trim code from the T4 to T0 pins at a time."""
    code = 0
    for name in ("t4", "t3", "t2", "t1", "t0"):
        code = 2 * code + int(measure.sample(table["time"], table[name], at) > threshold)
    return code


def idle_window(table, threshold):
    """Code, state at the window's start and the transistor's bits over the idle window."""
    time, clock, bitstream, done, comparator, v1, v2 = measure.need(
        table, "time", "clk", "bs", "caldone", "comp", "v1", "v2")
    edges = measure.clock_edges(time, clock)
    rises = measure.crossings(time, done, threshold, rising=True)
    if len(rises) == 0:
        raise ModelError("CAL_DONE never rises in the transistor run")
    first = int(np.searchsorted(edges, rises[0])) + SETTLE_CYCLES
    if first + WINDOW_CYCLES > len(edges):
        raise ModelError(f"the transistor run ends {first + WINDOW_CYCLES - len(edges)} cycles before the idle window does")
    period = float(np.median(np.diff(edges)))
    start = edges[first] - 0.5 * period
    bits = measure.bits_after_edges(time, bitstream, edges, threshold)[first:first + WINDOW_CYCLES]
    state = {
        "code": code_at(table, start, threshold),
        "v1": float(measure.sample(time, v1, start)),
        "v2": float(measure.sample(time, v2, start)),
        "comp": int(measure.sample(time, comparator, start) > threshold),
        "bs": int(measure.sample(time, bitstream, start) > threshold),
    }
    return state, bits


def toggle_error_pct(model_rate, transistor_rate):
    if transistor_rate <= 0:
        raise ModelError("the transistor idle run does not toggle")
    return 100 * abs(model_rate / transistor_rate - 1)


def write_state(path, state):
    with open(path, "w") as handle:
        for name in ("code", "v1", "v2", "comp", "bs"):
            value = state[name]
            handle.write(f"{name} = {value:.9g}\n" if isinstance(value, float) else f"{name} = {value}\n")


def transistor_idle(workdir):
    """The modulator from power-up through calibration into 500 idle cycles."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = os.path.join(pdk, KIT_CELLS)
    if not os.path.isfile(cells):
        raise ModelError(f"{cells}: no such file")

    # the modulator level names the co-simulated library under $ROOT, which only signoff's decks expand
    with open(os.path.join(ROOT, "spice/paisa_mod.spice")) as handle:
        modulator = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(workdir, "paisa_mod.spice"), "w") as handle:
        handle.write(modulator)
    with open(os.path.join(ROOT, "model/idle.sp")) as handle:
        deck = handle.read()
    deck = (deck.replace("@HEADER@", os.environ["SIGNOFF_HEADER"])
                .replace("@NETLIST@", os.environ["SIGNOFF_NETLIST"])
                .replace("@CELLS@", cells)
                .replace("@ROOT@/spice/paisa_mod.spice", os.path.join(workdir, "paisa_mod.spice"))
                .replace("@ROOT@", ROOT))
    with open(os.path.join(workdir, "idle.sp"), "w") as handle:
        handle.write(deck)
    log = run(["ngspice", "-b", "idle.sp"], "idle.log", "the transistor idle run")
    if "error" in log.lower() and "no error" not in log.lower():
        bad = [line for line in log.splitlines() if "error" in line.lower()]
        raise ModelError("the transistor idle run reported: " + bad[0])
    return measure.read_table("idle.txt")


def model_run(arguments, log, what):
    text = run(["vvp", "-n", "paisa_model.vvp"] + arguments, log, what)
    if "FATAL" in text or "fatal" in text:
        raise ModelError(f"{what} stopped, see {log}")
    return text


def printed(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise ModelError(f"no '{name} = ' line in the model's output")


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise ModelError("SIGNOFF_DIR is not set")
    os.chdir(workdir)
    vs = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # block runs
    parameters = paisa_params.measure_all(workdir)
    with open("params.txt", "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")

    # model build
    run(["iverilog", "-g2012", "-o", "paisa_model.vvp"] + [os.path.join(ROOT, path) for path in MODEL_SOURCES],
        "iverilog.log", "iverilog")
    common = ["+params=params.txt", f"+vs={vs:.6g}", f"+seed={seed}"]

    # tone after the model's own calibration
    text = model_run(common + ["+mode=tone", "+bitstream=tone.txt", f"+samples={SAMPLES}", f"+bin={TONE_BIN}",
                               f"+level={LEVEL}"], "tone.log", "the model's tone run")
    spectrum = paisa_sndr.sndr(2.0 * paisa_sndr.read_bits("tone.txt") - 1.0)

    # idle agreement at the transistor's code, from its state
    state, bits = idle_window(transistor_idle(workdir), threshold)
    write_state("state.txt", state)
    model_run(common + ["+mode=idle", "+noise=0", "+state=state.txt", "+bitstream=idle_model.txt",
                        f"+samples={WINDOW_CYCLES}"], "idle_model.log", "the model's idle run")
    with open("idle_model.txt") as handle:
        model_bits = [int(line) for line in handle if line.strip()]
    if len(model_bits) != WINDOW_CYCLES:
        raise ModelError(f"the model's idle run wrote {len(model_bits)} bits, {WINDOW_CYCLES} expected")
    transistor_rate = measure.toggle_rate(bits)
    model_rate = measure.toggle_rate(model_bits)

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"cal_cycles = {printed(text, 'cal_cycles'):.0f}")
    print(f"model_code = {printed(text, 'code'):.0f}")
    print(f"sndr_db = {spectrum['sndr_db']:.2f}")
    print(f"idle_code = {state['code']}")
    print(f"transistor_toggle_rate = {transistor_rate:.4f}")
    print(f"model_toggle_rate = {model_rate:.4f}")
    print(f"toggle_error_pct = {toggle_error_pct(model_rate, transistor_rate):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError, paisa_sndr.SpectrumError, paisa_params.ParamError,
            KeyError, OSError) as error:
        print(f"paisa_model: {error}", file=sys.stderr)
        sys.exit(1)
