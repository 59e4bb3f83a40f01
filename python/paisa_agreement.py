"""The agreement bench: a transistor idle run after calibration, and the loop model's idle run from the
transistor state at the window's start, at the same code, compared on the comparator's toggle rate."""

import os
import sys

import numpy as np

import paisa_measure as measure
from paisa_model import ROOT, ModelError, bench, corner_model, model_run, run

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# idle window after CAL_DONE, in sampler cycles
SETTLE_CYCLES = 100
WINDOW_CYCLES = 400

# The deck stops two cycles after the window's last edge, so that its last bit is read inside the run.
AFTER_DONE_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + 2

# v1 and v2 slopes at the window's start, by a centred difference that a comparator's 1 ns kick on v2
# hardly moves
SLOPE_SPAN = 4e-9

STATE_NAMES = ("code", "v1", "v2", "comp", "bs", "v1_slope", "v2_slope")


def code_at(table, at, threshold):
    """Trim code from the T4 to T0 pins at a time."""
    code = 0
    for name in ("t4", "t3", "t2", "t1", "t0"):
        code = 2 * code + int(measure.sample(table["time"], table[name], at) > threshold)
    return code


def slope_at(time, value, at, span=SLOPE_SPAN):
    """Slope in V/ns by the centred difference over span."""
    half = span / 2
    return 1e-9 * float(measure.sample(time, value, at + half) - measure.sample(time, value, at - half)) / span


def idle_window(table, threshold):
    """Code, state at the window's start and the transistor's bits over the idle window."""
    time, clock, bitstream, done, comparator, v1, v2 = measure.need(
        table, "time", "clk", "bs", "caldone", "comp", "v1", "v2")
    edges = measure.clock_edges(time, clock)
    rises = measure.crossings(time, done, threshold, rising=True)
    if len(rises) == 0:
        raise ModelError("CAL_DONE never rises in the transistor run")
    first = int(np.searchsorted(edges, rises[0])) + SETTLE_CYCLES

    # each bit is read half a period after its edge, so the edge after the window must be in the run
    missing = first + WINDOW_CYCLES + 1 - len(edges)
    if missing > 0:
        raise ModelError(f"the transistor run ends {missing} cycles before the idle window does")
    period = float(np.median(np.diff(edges)))
    start = edges[first] - 0.5 * period
    bits = measure.bits_after_edges(time, bitstream, edges, threshold)[first:first + WINDOW_CYCLES]
    state = {
        "code": code_at(table, start, threshold),
        "v1": float(measure.sample(time, v1, start)),
        "v2": float(measure.sample(time, v2, start)),
        "comp": int(measure.sample(time, comparator, start) > threshold),
        "bs": int(measure.sample(time, bitstream, start) > threshold),
        "v1_slope": slope_at(time, v1, start),
        "v2_slope": slope_at(time, v2, start),
    }
    return state, bits


def toggle_error_pct(model_rate, transistor_rate):
    if transistor_rate <= 0:
        raise ModelError("the transistor idle run does not toggle")
    return 100 * abs(model_rate / transistor_rate - 1)


def write_state(path, state):
    with open(path, "w") as handle:
        for name in STATE_NAMES:
            value = state[name]
            handle.write(f"{name} = {value:.9g}\n" if isinstance(value, float) else f"{name} = {value}\n")


def transistor_idle(workdir):
    """The modulator from power-up through calibration to the end of the idle window."""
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
                .replace("@AFTER_DONE@", str(AFTER_DONE_CYCLES))
                .replace("@ROOT@/spice/paisa_mod.spice", os.path.join(workdir, "paisa_mod.spice"))
                .replace("@ROOT@", ROOT))
    with open(os.path.join(workdir, "idle.sp"), "w") as handle:
        handle.write(deck)
    log = run(["ngspice", "-b", "idle.sp"], "idle.log", "the transistor idle run")
    if "error" in log.lower() and "no error" not in log.lower():
        bad = [line for line in log.splitlines() if "error" in line.lower()]
        raise ModelError("the transistor idle run reported: " + bad[0])
    return measure.read_table("idle.txt")


def model_idle(common, state):
    """The model's bits over the window, noiseless, from the transistor state at its code."""
    write_state("state.txt", state)
    model_run(common + ["+mode=idle", "+noise=0", "+state=state.txt", "+bitstream=idle_model.txt",
                        f"+samples={WINDOW_CYCLES}"], "idle_model.log", "the model's idle run")
    with open("idle_model.txt") as handle:
        bits = [int(line) for line in handle if line.strip()]
    if len(bits) != WINDOW_CYCLES:
        raise ModelError(f"the model's idle run wrote {len(bits)} bits, {WINDOW_CYCLES} expected")
    return bits


def main():
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    _, common = corner_model()

    state, bits = idle_window(transistor_idle(os.getcwd()), threshold)
    transistor_rate = measure.toggle_rate(bits)
    model_rate = measure.toggle_rate(model_idle(common, state))

    print(f"idle_code = {state['code']}")
    print(f"transistor_toggle_rate = {transistor_rate:.4f}")
    print(f"model_toggle_rate = {model_rate:.4f}")
    print(f"toggle_error_pct = {toggle_error_pct(model_rate, transistor_rate):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(bench(main, "paisa_agreement"))
