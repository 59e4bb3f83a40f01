"""Bitstream and calibration measurements for the PAISA testbenches."""

import os
import re
import sys

import numpy as np

# window lengths of the dc testbench, in sampler cycles
SETTLE_CYCLES = 100
WINDOW_CYCLES = 400

# block supplies of the modulator's core in the dc testbench
POWER_BLOCKS = ["bias", "int1", "int2", "comp", "dac", "glue"]
POWER_SUM_TOLERANCE = 1e-3

# offset testbench: the search's start code, and the code that each corner calibrated to in the last
# clean run of the cal testbench; the trim switches only capacitors, so at DC any code serves
START_CODE = 16
CALIBRATED_CODES = {"tt": 11, "slow": 4, "fast": 21}

# largest OTA1 input that still counts as a held summing node, in V
SUMMING_LIMIT = 10e-3

# target time constants
RESIDUAL_TARGET = 250e-9
FMAX_PRODUCT_TARGET = 62.5e-9

# slowest v2 ramp that counts as a trip, in V/s; the seeks ramp at 1.3 V/us or more over the trim
MIN_RAMP = 0.5e6


class MeasureError(Exception):
    pass


def read_table(path, monotonic=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names in the first line")
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if monotonic and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(header)}


def need(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError("missing vectors: " + ", ".join(missing))
    return [table[name] for name in names]


def crossings(time, value, level, rising):
    """Times where value crosses level, rising or falling, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_edges(time, clock):
    """Rising edges of the sampler clock at half its swing."""
    level = 0.5 * (np.min(clock) + np.max(clock))
    edges = crossings(time, clock, level, rising=True)
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges")
    return edges


def sample(time, value, at):
    return np.interp(at, time, value)


def bits_after_edges(time, bitstream, edges, threshold):
    """The flip-flop's output half a period after each rising clock edge."""
    period = np.median(np.diff(edges))
    levels = sample(time, bitstream, edges + 0.5 * period)
    return (levels > threshold).astype(int)


def bitstream_mean(bits):
    """Mean of 2*BS - 1, which equals x/Vs for a working loop."""
    if len(bits) == 0:
        raise MeasureError("empty bit window")
    return float(np.mean(2 * np.asarray(bits) - 1))


def toggle_rate(bits):
    """Bit changes per sampler cycle."""
    bits = np.asarray(bits)
    if len(bits) < 2:
        raise MeasureError("a toggle rate needs two bits at least")
    return float(np.count_nonzero(np.diff(bits))) / (len(bits) - 1)


def plateaus(levels, tolerance):
    """Runs of equal input, as (first, last + 1) indices into the edge list."""
    runs = []
    start = 0
    for index in range(1, len(levels) + 1):
        if index == len(levels) or abs(levels[index] - levels[start]) > tolerance:
            runs.append((start, index))
            start = index
    return runs


def dc_figures(table, threshold):
    """Worst DC error at +-0.4 FS, from the dc testbench's vectors."""
    time, clock, bitstream, signal, reference = need(table, "time", "clk", "bs", "x", "vs")
    edges = clock_edges(time, clock)
    ratio = sample(time, signal, edges) / sample(time, reference, edges)
    runs = plateaus(ratio, tolerance=0.005)

    windows = {}
    for target in (0.4, -0.4):
        found = [run for run in runs
                 if abs(np.mean(ratio[run[0]:run[1]]) - target) < 0.05
                 and run[1] - run[0] >= SETTLE_CYCLES + WINDOW_CYCLES]
        if not found:
            raise MeasureError(f"no input plateau of {SETTLE_CYCLES + WINDOW_CYCLES} cycles at {target:+.1f} FS")
        first = found[-1][0] + SETTLE_CYCLES
        windows[target] = (first, first + WINDOW_CYCLES)

    if "caldone" in table:
        start = edges[windows[0.4][0] - SETTLE_CYCLES]
        if sample(time, table["caldone"], start) < threshold:
            raise MeasureError("calibration not done when the first input plateau starts")

    bits = bits_after_edges(time, bitstream, edges, threshold)
    errors = {}
    for target in (0.4, -0.4):
        first, last = windows[target]
        errors[target] = 100 * abs(bitstream_mean(bits[first:last]) - float(np.mean(ratio[first:last])))
    figures = {
        "error_pct_fs": max(errors.values()),
        "error_pos_pct_fs": errors[0.4],
        "error_neg_pct_fs": errors[-0.4],
    }
    if "supply" in table:
        start = edges[min(window[0] for window in windows.values())]
        stop = edges[max(window[1] for window in windows.values()) - 1]
        figures["power_mw"] = 1e3 * mean_over(time, table["supply"], start, stop)
        figures.update(block_power(table, start, stop, figures["power_mw"]))
    return figures


def block_power(table, start, stop, total_mw):
    """Mean power of each block supply in mW, and the rest of the total, which is the bench's load on BS."""
    present = [block for block in POWER_BLOCKS if f"power_{block}" in table]
    if not present:
        return {}
    if len(present) != len(POWER_BLOCKS):
        missing = [f"power_{block}" for block in POWER_BLOCKS if block not in present]
        raise MeasureError("missing block supplies: " + ", ".join(missing))
    figures = {}
    for block in POWER_BLOCKS:
        power = 1e3 * mean_over(table["time"], table[f"power_{block}"], start, stop)
        if power < 0:
            raise MeasureError(f"the {block} supply delivers {power:.4g} mW back to VDD")
        figures[f"power_{block}_mw"] = power
    rest = total_mw - sum(figures.values())
    if rest < -POWER_SUM_TOLERANCE * total_mw:
        raise MeasureError(f"the block supplies draw {-rest:.4g} mW more than VDD delivers")
    figures["power_load_mw"] = rest
    return figures


def mean_over(time, value, start, stop):
    """Time average of a waveform with uneven steps between two times."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def slope_between(time, value, start, stop):
    """Least-squares slope of value between two times."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"too few points for a slope before {stop * 1e9:.2f} ns")
    return float(np.polyfit(time[mask], value[mask], 1)[0])


def slope_before(time, value, at, span):
    """Least-squares slope of value over the span that ends 0.5 ns before a time."""
    return slope_between(time, value, at - span, at - 0.5e-9)


def settled_edges(time, value, threshold, rising, band=0.5):
    """Mid-level crossings of a logic output that goes on from one rail region to the other.

    The comparator's output can hover at the mid level for a nanosecond while its steered current
    settles, and cross it several times. An edge counts once, at its first crossing, and only if
    the output leaves the band about the threshold (a share of the threshold each side) on the far side.
    """
    low, high = threshold * (1 - band), threshold * (1 + band)
    edges = []
    state = None
    for at in np.sort(np.concatenate((crossings(time, value, threshold, True),
                                      crossings(time, value, threshold, False)))):
        after = value[time > at]
        beyond = np.nonzero((after > high) | (after < low))[0]
        if len(beyond) == 0:
            break
        settled_high = after[beyond[0]] > high
        if settled_high != state:
            if settled_high == rising:
                edges.append(at)
            state = settled_high
    return np.array(edges)


def chatter_count(time, value, threshold, start, spacing=3e-9):
    """Mid-level crossings after a time that follow the previous crossing within the spacing."""
    edges = np.sort(np.concatenate((crossings(time, value, threshold, True),
                                    crossings(time, value, threshold, False))))
    edges = edges[edges > start]
    return int(np.count_nonzero(np.diff(edges) < spacing))


def trip_points(time, v2, comparator, threshold, start, stop, gate=None, span=8e-9):
    """Comparator edges in a time range (and where a gate is high), with v2 and its slope there.

    An edge counts only if v2 ramped steadily up to it, at MIN_RAMP at least and at the same slope
    within half in both halves of the span. Where a seek's fixed count ends as v2 reaches the trip
    point, the comparator can decide after v2 has stopped, or on the step that the calibration
    path puts on v2 when the next phase starts, and v2 there is not a trip level at any slope. A
    seek that starts near a trip point ramps for only about 10 ns before it, so the span is short.
    With a gate, the whole span must lie inside it: the first seek of MEAS starts while v2 still
    moves at the running loop's slope.
    """
    points = []
    for rising in (True, False):
        for at in settled_edges(time, comparator, threshold, rising):
            inside = gate is None or (sample(time, gate, at - span) > threshold and sample(time, gate, at) > threshold)
            if start <= at <= stop and inside:
                slope = slope_before(time, v2, at, span)
                early = slope_between(time, v2, at - span, at - span / 2)
                late = slope_between(time, v2, at - span / 2, at - 0.5e-9)
                steady = abs(early - slope) <= 0.5 * abs(slope) and abs(late - slope) <= 0.5 * abs(slope)
                if abs(slope) >= MIN_RAMP and steady:
                    points.append((rising, float(sample(time, v2, at)), slope))
    return points


def zero_slope_trip(points, rising):
    """Trip level extrapolated to zero slope from edges at two or more slopes."""
    chosen = [(abs(slope), level) for edge, level, slope in points if edge == rising]
    slopes = np.array([slope for slope, _ in chosen])
    if len(chosen) < 2 or np.ptp(slopes) < 0.2 * np.max(slopes):
        raise MeasureError("trip points at two distinct slopes are needed for each direction")
    return float(np.polyfit(slopes, [level for _, level in chosen], 1)[1])


def residual_figures(trips, dac_trips, reference):
    """Residuals of R2C2*Vs/Delta and R2C2*Delta/Vs from trip points and DAC2 ramp slopes."""
    if not dac_trips:
        raise MeasureError("no comparator edges during the DAC2 ramp")
    rising = [abs(slope) for edge, _, slope in dac_trips if edge]
    falling = [abs(slope) for edge, _, slope in dac_trips if not edge]
    if not rising or not falling:
        raise MeasureError("the DAC2 ramp needs both rising and falling edges")
    # the held v1 offset speeds one direction and slows the other, so average them
    slope = 0.5 * (np.mean(rising) + np.mean(falling))
    r2c2 = reference / slope

    points = trips + dac_trips
    delta = zero_slope_trip(points, True) - zero_slope_trip(points, False)
    if delta <= 0:
        raise MeasureError(f"trip width {delta * 1e3:.1f} mV is not positive")
    residual = r2c2 * reference / delta / RESIDUAL_TARGET - 1
    fmax_error = r2c2 * delta / reference / FMAX_PRODUCT_TARGET - 1
    return {
        "residual_pct": 100 * abs(residual),
        "residual_signed_pct": 100 * residual,
        "fmax_error_pct": 100 * fmax_error,
        "delta_mv": 1e3 * delta,
        "r2c2_ns": 1e9 * r2c2,
    }


def first_crossing(time, value, level, rising, after=-np.inf, what="signal"):
    found = [at for at in crossings(time, value, level, rising) if at > after]
    if not found:
        raise MeasureError(f"{what} never {'rose' if rising else 'fell'}")
    return found[0]


def hold_drift(time, value, start, stop):
    """Largest departure of a held signal from its value at the start of a window, in mV."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in the hold window")
    return 1e3 * float(np.max(np.abs(value[inside] - sample(time, value, start))))


def cal_figures(table, threshold):
    """Calibration cycles, code and residuals, from the cal testbench's vectors."""
    time, clock, v2, comparator, reset, done, seek, ramp, reference = need(
        table, "time", "clk", "v2", "comp", "rstn", "caldone", "seek", "measramp", "vs")
    edges = clock_edges(time, clock)
    release = first_crossing(time, reset, threshold, True, what="RST_N")
    finish = first_crossing(time, done, threshold, True, after=release, what="CAL_DONE")
    cycles = int(np.count_nonzero((edges > release) & (edges <= finish)))

    period = np.median(np.diff(edges))
    bits = [sample(time, table[f"t{bit}"], finish + period) > threshold for bit in range(5)]
    code = sum(int(bit) << index for index, bit in enumerate(bits))

    ramp_start = first_crossing(time, ramp, threshold, True, after=finish, what="MEAS_RAMP")
    seek_trips = trip_points(time, v2, comparator, threshold, release, ramp_start, gate=seek)
    dac_trips = trip_points(time, v2, comparator, threshold, ramp_start + 2 * period, time[-1])

    figures = {"cycles": cycles, "code": code, "comp_chatter": chatter_count(time, comparator, threshold, release)}
    figures.update(residual_figures(seek_trips, dac_trips, float(np.mean(reference[time > ramp_start]))))

    # v1 must stay at OTA1's offset while DAC2 ramps, or the DAC2 slope and so R2C2 read wrong
    (v1,) = need(table, "v1")
    figures["v1_drift_mv"] = hold_drift(time, v1, ramp_start, time[-1])
    return figures


def zero_input_offset(table):
    """Input-referred offset of one code from the first integrator's pin currents, and OTA1's own offset.

    With the bit at 0 and at 1 for half the time each, the mean differential current into the
    summing nodes is the mean of the two DAC states. It is linear in the input x, and the input at
    which it vanishes is where the bitstream mean is zero, so the offset is minus that input, the
    bitstream mean at zero input times Vs. The summing nodes' voltage, averaged over both states,
    is minus OTA1's offset.
    """
    x, bit, in_p, in_n, dac_p, dac_n, summing = need(table, "x", "bit", "in_p", "in_n", "dac_p", "dac_n", "summing")
    net = in_p + dac_p - in_n - dac_n
    inputs = sorted(set(np.round(x, 9)))
    if len(inputs) != 2 or inputs[0] != 0:
        raise MeasureError(f"inputs {inputs} V, expected zero and one step")
    step = inputs[1]

    def pick(values, at, state):
        match = (np.abs(x - at) < 1e-9) & (np.round(bit) == state) & (np.abs(bit - state) < 1e-3)
        if np.count_nonzero(match) != 1:
            raise MeasureError(f"no single point at x = {at:g} V with the bit at {state}")
        return float(values[match][0])

    mean_zero = 0.5 * (pick(net, 0, 0) + pick(net, 0, 1))
    mean_step = 0.5 * (pick(net, step, 0) + pick(net, step, 1))
    conductance = (mean_step - mean_zero) / step
    if conductance <= 0:
        raise MeasureError("the net current does not rise with the input; the input is wired with the wrong sign")
    if pick(net, 0, 1) - pick(net, 0, 0) >= 0:
        raise MeasureError("the bit at 1 raises the net current; DAC1 is wired with the wrong sign")
    held = [pick(summing, 0, state) for state in (0, 1)]
    if max(abs(value) for value in held) > SUMMING_LIMIT:
        raise MeasureError(f"OTA1's input reads {1e3 * max(held, key=abs):.3g} mV; it does not hold its summing nodes")
    return mean_zero / conductance, -float(np.mean(held))


def offset_figures(tables, corner):
    """Offsets at the start code and at the corner's calibrated code, from one table per code, in mV."""
    if corner not in CALIBRATED_CODES:
        raise MeasureError(f"no calibrated code for the corner '{corner}'")
    calibrated = CALIBRATED_CODES[corner]
    for code in (START_CODE, calibrated):
        if code not in tables:
            raise MeasureError(f"no table for code {code}")
    offsets, ota = {}, {}
    for code, table in tables.items():
        offsets[code], ota[code] = zero_input_offset(table)
    return {
        "offset_before_mv": 1e3 * offsets[START_CODE],
        "offset_after_mv": 1e3 * offsets[calibrated],
        "ota1_offset_mv": 1e3 * ota[START_CODE],
        "offset_code_span_uv": 1e6 * (max(offsets.values()) - min(offsets.values())),
        "cal_code": calibrated,
    }


def offset_tables(folder):
    """The offset testbench's table of each code, by code."""
    pattern = re.compile(r"offset_code(\d+)\.txt$")
    tables = {}
    for name in sorted(os.listdir(folder)):
        match = pattern.match(name)
        if match:
            tables[int(match.group(1))] = read_table(os.path.join(folder, name), monotonic=False)
    if not tables:
        raise MeasureError(f"{folder}: no offset_code*.txt")
    return tables


def main(argv):
    if len(argv) != 2 or argv[1] not in ("dc", "cal", "offset"):
        print("usage: paisa_measure.py dc|cal|offset  (reads $SIGNOFF_DIR/BENCH.txt or offset_code*.txt)",
              file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if bench == "offset":
            figures = offset_figures(offset_tables(folder), os.environ.get("SIGNOFF_CORNER", ""))
        else:
            table = read_table(os.path.join(folder, f"{bench}.txt"))
            figures = dc_figures(table, supply / 2) if bench == "dc" else cal_figures(table, supply / 2)
    except MeasureError as error:
        print(f"paisa_measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
