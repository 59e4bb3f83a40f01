"""Block simulations at one corner that give the loop model its parameters."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

import paisa_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
STANDARD_CELLS = ["clkbuf_4", "dfxbp_1", "buf_8", "buf_2", "xor2_1"]

# decks in running order; each echoes NAME_done = 1 as its last line
RUNS = ["int", "gain", "comp", "edge"]

NAMES = [
    "tau1_code0_ns", "tau1_code31_ns", "tau1_half_ns",
    "tau2_code0_ns", "tau2_code31_ns", "tau2_half_ns",
    "dac1_gain", "dac2_gain", "cal_gain",
    "ota1_gain_db", "ota2_gain_db", "ota1_ugbw_mhz", "ota2_ugbw_mhz",
    "ota1_offset_mv", "ota2_offset_mv",
    "comp_delta_mv", "comp_offset_mv", "comp_delay_ns",
    "dac_delay_ns", "dac_edge_ns", "dac_skew_ns", "res_delay_ns",
    "in_ron_ohm", "in_ron_a1_per_v", "in_ron_a2_per_v2", "r1_ohm",
    "noise_uv",
]

# The time constants are read where the integrators roll off at -20 dB/dec, two decades below the
# OTA loops' unity gain. They keep the gain error of the OTAs' finite bandwidth, about 1%, which a
# model with one extra pole at the unity gain does not produce.
TAU_FREQUENCY = 1e6
NOISE_BAND = (1e3, 250e3)

# comparator bench: trip points are read after the bias has settled
COMP_START = 2e-6
# edge bench: clock edges after the supply ramp
EDGE_START = 120e-9


class ParamError(Exception):
    pass


# ngspice output

def read_table(path):
    """Columns of an ngspice wrdata file; a DC sweep's first column may repeat, so it need not rise."""
    try:
        table = measure.read_table(path, monotonic=False)
    except measure.MeasureError as error:
        raise ParamError(str(error)) from None
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise ParamError(f"{path}: a value is not finite")
    return table


def column(table, name):
    if name not in table:
        raise ParamError(f"missing vector {name}")
    return table[name]


def check_log(text, done):
    """Echoed values of a deck's log; any error line or a missing end marker fails."""
    for line in text.splitlines():
        if re.search(r"\berror\b|aborted|timestep too small", line, re.IGNORECASE):
            raise ParamError(f"ngspice: {line.strip()}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S*)\s*$", text, re.MULTILINE):
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ParamError(f"ngspice: {name} = '{field}' is not a number") from None
        if not math.isfinite(value):
            raise ParamError(f"ngspice: {name} is not finite")
        values[name] = value
    if values.get(done) != 1:
        raise ParamError(f"ngspice: the deck stopped before '{done} = 1'")
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamError("missing echoed values: " + ", ".join(missing))
    return [values[name] for name in names]


# small-signal figures

def log_interp(frequency, value, at):
    """Value at a frequency, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(frequency <= 0) or np.any(value <= 0):
        raise ParamError("log interpolation of a non-positive value")
    if np.any(np.diff(frequency) <= 0):
        raise ParamError("frequencies are not increasing")
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise ParamError(f"frequency outside {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(value)))


def time_constant(frequency, gain, at=TAU_FREQUENCY, tolerance=0.05):
    """Integrator time constant from |v_out/v_in| = 1/(2 pi f tau), checked for -20 dB/dec."""
    low, high = log_interp(frequency, gain, [at / 2, at * 2])
    slope = math.log10(high / low) / math.log10(4)
    if abs(slope + 1) > tolerance:
        raise ParamError(f"slope {slope:.3f} decades per decade at {at:.3g} Hz, not an integrator")
    return 1 / (2 * math.pi * at * float(log_interp(frequency, gain, at)))


def unity_crossing(frequency, magnitude):
    """First downward crossing of unity, on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if magnitude[0] < 1:
        raise ParamError("loop gain below unity at the first frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ParamError("loop gain never falls below unity")
    k = below[0]
    x = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return math.exp(math.log(frequency[k - 1]) + x * (math.log(frequency[k]) - math.log(frequency[k - 1])))


def input_offset(input_voltage, output_voltage, gain):
    """Offset of an OTA modelled as v_out = A (v_INP - v_INN + offset), from a closed operating point."""
    if gain <= 1:
        raise ParamError(f"OTA gain {gain:.3g} is too low for an offset")
    return output_voltage / gain - input_voltage


def gate_fit(level, resistance):
    """R0, a1, a2 of R(u) = R0 (1 + a1 u + a2 u^2) through three points."""
    level = np.asarray(level, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if len(level) != 3 or len(resistance) != 3:
        raise ParamError("the gate fit needs three points")
    if np.min(np.abs(np.subtract.outer(level, level)) + np.eye(3)) < 1e-3:
        raise ParamError("gate fit levels closer than 1 mV")
    if np.any(resistance <= 0):
        raise ParamError("non-positive gate resistance")
    second, first, zero = np.polyfit(level, resistance, 2)
    return zero, first / zero, second / zero


def input_noise(noise_frequency, output_density, frequency, gain, band=NOISE_BAND):
    """Integrated input-referred noise over the band from output density and gain."""
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if np.any(output_density <= 0):
        raise ParamError("noise density is not positive")
    inner = noise_frequency[(noise_frequency > band[0]) & (noise_frequency < band[1])]
    f = np.concatenate([[band[0]], inner, [band[1]]])
    density = log_interp(noise_frequency, output_density, f) / log_interp(frequency, gain, f)
    power = density ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))


# large-signal figures

crossings = measure.crossings


def comparator_figures(time, v2, out, supply, start=COMP_START, fast_slope=1e6):
    """Trip width, centre and delay from one slow triangle and one fast rise and fall of v2.

    The first output edge each way gives a static trip point, the second its delay from the
    moment v2 passes that trip point on the fast ramp."""
    time = np.asarray(time, dtype=float)
    late = time >= start
    time, v2, out = time[late], np.asarray(v2)[late], np.asarray(out)[late]
    middle = supply / 2
    rises = crossings(time, out, middle, True)
    falls = crossings(time, out, middle, False)
    if len(rises) != 2 or len(falls) != 2:
        raise ParamError(f"comparator: {len(rises)} rising and {len(falls)} falling output edges, expected 2 and 2")
    if not rises[0] < falls[0] < rises[1] < falls[1]:
        raise ParamError("comparator: output edges out of order")
    upper = float(np.interp(rises[0], time, v2))
    lower = float(np.interp(falls[0], time, v2))
    if upper <= lower:
        raise ParamError(f"comparator: upper trip {upper:.4g} V not above lower trip {lower:.4g} V")
    delays = []
    for edge, level, rising in ((rises[1], upper, True), (falls[1], lower, False)):
        passes = crossings(time, v2, level, rising)
        passes = passes[(passes > (falls[0] if rising else rises[1])) & (passes < edge)]
        if len(passes) == 0:
            raise ParamError("comparator: v2 never passes its trip point before the fast edge")
        moment = passes[-1]
        span = 2e-9
        slope = abs(np.interp(moment + span, time, v2) - np.interp(moment - span, time, v2)) / (2 * span)
        if slope < fast_slope:
            raise ParamError(f"comparator: v2 slope {slope:.3g} V/s at the fast trip is too slow")
        delays.append(edge - moment)
    return upper - lower, (upper + lower) / 2, float(np.mean(delays))


def edge_figures(time, clock, signals, supply, start=EDGE_START, before=4e-9, after=8e-9):
    """Mean delay from the clock's rising edge to the mid level of each DAC output edge, and mean 10-90% time."""
    time = np.asarray(time, dtype=float)
    clock_edges = crossings(time, np.asarray(clock, dtype=float), supply / 2, True)
    clock_edges = clock_edges[clock_edges > start]
    if len(clock_edges) < 3:
        raise ParamError("DAC edge: fewer than three clock edges")
    delays, edges = [], []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        late = time > start
        guess = 0.5 * (np.max(signal[late]) + np.min(signal[late]))
        found = 0
        for rising in (True, False):
            for moment in crossings(time[late], signal[late], guess, rising):
                first = np.interp(moment - before, time, signal)
                final = np.interp(moment + after, time, signal)
                if abs(final - first) < 0.1 * supply:
                    raise ParamError("DAC edge: an output step is smaller than a tenth of the supply")
                window = (time >= moment - before) & (time <= moment + after)
                t, v = time[window], signal[window]

                def passing(fraction):
                    level = first + fraction * (final - first)
                    times = crossings(t, v, level, rising)
                    if len(times) == 0:
                        raise ParamError("DAC edge: output does not pass its 10, 50 or 90% level")
                    return times[0]

                middle = passing(0.5)
                earlier = clock_edges[clock_edges < middle]
                if len(earlier) == 0:
                    raise ParamError("DAC edge: no clock edge before an output edge")
                delays.append(middle - earlier[-1])
                edges.append(passing(0.9) - passing(0.1))
                found += 1
        if found != 2:
            raise ParamError(f"DAC edge: {found} output edges on one side, expected 2")
    return float(np.mean(delays)), float(np.mean(edges))


def charge_delays(time, clock, signal, supply, start=EDGE_START, before=2e-9, after=12e-9):
    """Delays of the rising and the falling step of a signal after the clock edges that start them.

    Each delay is the area between the step and an ideal step at its clock edge, over the step's
    height. It is the delay of the charge that the step carries, which is what an integrator sees."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    clock_edges = crossings(time, np.asarray(clock, dtype=float), supply / 2, True)
    clock_edges = clock_edges[(clock_edges > start + before) & (clock_edges < time[-1] - after)]
    late = time > start
    if not np.any(late):
        raise ParamError("DAC charge: no samples after the supply ramp")
    largest = np.ptp(signal[late])
    if largest <= 0:
        raise ParamError("DAC charge: the signal does not step")
    delays = {True: [], False: []}
    for edge in clock_edges:
        first = np.interp(edge - before, time, signal)
        final = np.interp(edge + after, time, signal)
        if abs(final - first) < 0.5 * largest:
            continue
        window = (time > edge - before) & (time < edge + after)
        t = np.concatenate([[edge - before], time[window], [edge + after]])
        fraction = (np.interp(t, time, signal) - first) / (final - first)
        lag = np.where(t >= edge, 1.0 - fraction, -fraction)
        delays[final > first].append(float(np.sum(0.5 * (lag[1:] + lag[:-1]) * np.diff(t))))
    if len(delays[True]) != 1 or len(delays[False]) != 1:
        raise ParamError(f"DAC charge: {len(delays[True])} rising and {len(delays[False])} falling steps, "
                         "expected 1 and 1")
    return delays[True][0], delays[False][0]


def dac_gains(table):
    """DAC1, DAC2 and Rcal gains from the swept operating points of the gain deck.

    Currents are differential (SN side minus SP side); level is the input in units of Vs/2."""
    level = np.round(column(table, "level")).astype(int)
    bit = np.round(column(table, "bit")).astype(int)

    def pick(name, at_level, at_bit):
        match = (level == at_level) & (bit == at_bit)
        if np.count_nonzero(match) != 1:
            raise ParamError(f"gain table: no single row at level {at_level}, bit {at_bit}")
        return float(column(table, name)[match][0])

    def input_step(name):
        return np.mean([pick(name, 1, b) - pick(name, -1, b) for b in (0, 1)])

    def dac_step(name):
        return (pick(name, 0, 1) - pick(name, 0, 0)) / 2

    input1, input2 = input_step("in1"), input_step("in2")
    if input1 <= 0 or input2 <= 0:
        raise ParamError("gain table: an input path current has the wrong sign")
    # DAC1 subtracts y, DAC2 adds it, and the Rcal path ramps against DAC2
    dac1 = -dac_step("dac1") / input1
    dac2 = dac_step("dac2") / input2
    cal = -dac_step("cal") / dac_step("dac2")
    for name, value in (("dac1_gain", dac1), ("dac2_gain", dac2), ("cal_gain", cal)):
        if value <= 0:
            raise ParamError(f"gain table: {name} = {value:.4g}, the DAC is wired with the wrong sign")
    return dac1, dac2, cal


# runs

def standard_cells(library, names=STANDARD_CELLS):
    """The named sky130_fd_sc_hd subcircuits, copied from the kit's library."""
    if not os.path.isfile(library):
        raise ParamError(f"{library}: no such file")
    with open(library) as handle:
        text = handle.read()
    parts = []
    for name in names:
        match = re.search(rf"^\.subckt sky130_fd_sc_hd__{name} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise ParamError(f"{library}: no subcircuit sky130_fd_sc_hd__{name}")
        parts.append(match.group(0))
    return "\n".join(parts) + "\n"


def prepare(workdir, header, netlist):
    for path in (header, netlist):
        if not path or not os.path.isfile(path):
            raise ParamError(f"missing simulation include '{path}' (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    # tables of an earlier run in the same folder must not stand in for missing ones
    for name in os.listdir(workdir):
        if name.startswith("params_") and name.endswith((".txt", ".log")):
            os.remove(os.path.join(workdir, name))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    with open(os.path.join(workdir, "params_cells.spice"), "w") as handle:
        handle.write(standard_cells(library))
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
    paths = {"@HEADER@": os.path.abspath(header), "@NETLIST@": os.path.abspath(netlist),
             "@STDCELLS@": "params_cells.spice", "@ROOT@": ROOT}
    for name in RUNS:
        with open(os.path.join(DECKS, f"{name}.sp")) as handle:
            text = handle.read()
        for key, value in paths.items():
            text = text.replace(key, value)
        if re.search(r"@[A-Z]+@", text):
            raise ParamError(f"{name}.sp: an include placeholder is left")
        with open(os.path.join(workdir, f"params_{name}.sp"), "w") as handle:
            handle.write(text)


def run_deck(workdir, name):
    deck = f"params_{name}.sp"
    log = os.path.join(workdir, f"params_{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ParamError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    try:
        return check_log(text, f"{name}_done")
    except ParamError as error:
        raise ParamError(f"{deck}: {error}") from None


def integrator_figures(workdir, values):
    def table(name):
        return read_table(os.path.join(workdir, f"params_{name}.txt"))

    typical = table("code16")
    frequency = column(typical, "frequency")
    code0, code31, half = table("code0"), table("code31"), table("code0half")
    figures = {}
    for stage in (1, 2):
        gain = f"h{stage}"
        tau0 = time_constant(column(code0, "frequency"), column(code0, gain))
        figures[f"tau{stage}_code0_ns"] = 1e9 * tau0
        figures[f"tau{stage}_code31_ns"] = 1e9 * time_constant(column(code31, "frequency"), column(code31, gain))
        figures[f"tau{stage}_half_ns"] = 1e9 * (time_constant(column(half, "frequency"), column(half, gain)) - tau0)

        open_loop = column(typical, f"a{stage}")
        sign = column(typical, f"s{stage}")
        if sign[0] <= 0:
            raise ParamError(f"OTA{stage}: output is not in phase with INP - INN at {frequency[0]:.3g} Hz")
        figures[f"ota{stage}_gain_db"] = 20 * math.log10(open_loop[0])
        loop = table(f"loop{stage}")
        figures[f"ota{stage}_ugbw_mhz"] = 1e-6 * unity_crossing(column(loop, "frequency"), column(loop, "loop"))
        inside, outside = need(values, f"op_in{stage}", f"op_out{stage}")
        figures[f"ota{stage}_offset_mv"] = 1e3 * input_offset(inside, outside, open_loop[0])

    levels = need(values, "gate_u_1", "gate_u_0", "gate_u_2")
    lower, upper = need(values, "gate_ron_1", "gate_ron_2")
    resistances = [lower, float(column(typical, "ron")[0]), upper]
    figures["in_ron_ohm"], figures["in_ron_a1_per_v"], figures["in_ron_a2_per_v2"] = gate_fit(levels, resistances)
    figures["r1_ohm"] = float(column(typical, "r1")[0])

    noise = table("noise16")
    figures["noise_uv"] = 1e6 * input_noise(column(noise, "frequency"), column(noise, "onoise_spectrum"),
                                            frequency, column(typical, "h1"))
    return figures


def measure_all(workdir, header=None, netlist=None):
    """Run every deck in workdir, one ngspice at a time, and return the parameters by name."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply) or supply <= 0:
        raise ParamError("SIGNOFF_VDD is not set")
    prepare(workdir, header, netlist)
    values = {}
    for name in RUNS:
        values.update(run_deck(workdir, name))

    figures = integrator_figures(workdir, values)
    figures["dac1_gain"], figures["dac2_gain"], figures["cal_gain"] = dac_gains(
        read_table(os.path.join(workdir, "params_gain.txt")))
    comp = read_table(os.path.join(workdir, "params_comp.txt"))
    width, centre, delay = comparator_figures(column(comp, "time"), column(comp, "v2"), column(comp, "out"), supply)
    figures["comp_delta_mv"], figures["comp_offset_mv"], figures["comp_delay_ns"] = 1e3 * width, 1e3 * centre, 1e9 * delay
    edge = read_table(os.path.join(workdir, "params_edge.txt"))
    delay, rise = edge_figures(column(edge, "time"), column(edge, "clk"),
                               [column(edge, "farp"), column(edge, "farn")], supply)
    figures["dac_delay_ns"], figures["dac_edge_ns"] = 1e9 * delay, 1e9 * rise

    # BS = 1 puts VREFP on DAC1's far end on the INN side
    far = charge_delays(column(edge, "time"), column(edge, "clk"),
                        column(edge, "farn") - column(edge, "farp"), supply)
    held = charge_delays(column(edge, "time"), column(edge, "clk"),
                         column(edge, "heldn") - column(edge, "heldp"), supply)
    figures["dac_skew_ns"] = 1e9 * (held[0] - held[1])
    figures["res_delay_ns"] = 1e9 * (np.mean(held) - np.mean(far))

    for name in NAMES:
        if name not in figures or not math.isfinite(figures[name]):
            raise ParamError(f"no value for {name}")
    return {name: float(figures[name]) for name in NAMES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model parameters from block simulations at one corner.")
    parser.add_argument("--out", default="params.txt", help="parameter file, relative to $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        print("paisa_params: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        figures = measure_all(workdir)
    except ParamError as error:
        print(f"paisa_params: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    with open(os.path.join(workdir, options.out), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
