"""The logic bench: the calibration logic around the loop model at each corner's parameters, and its
reset test, in Icarus."""

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCH_SOURCES = ["model/paisa_loop.sv", "model/paisa_logic_tb.sv", "rtl/paisa_cal.sv"]
RESET_SOURCES = ["rtl/paisa_cal.sv", "tests/rtl/paisa_cal_reset_tb.sv"]
DEFAULT_PARAMS = os.path.join(ROOT, "model", "corners", "*.txt")

# A run of the bench takes about 10 s of one core. The wall limit only stops a hung simulator, since
# each testbench also stops itself after a fixed number of cycles.
RUN_LIMIT_S = 300

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class LogicError(Exception):
    pass


def run_failures(text, returncode, timed_out=False):
    """Failed checks of one testbench run, and the reason when the run counts one failure more.

    A run reports its checks in FAIL lines and one summary line ("N passed, M failed"). A run with no
    summary, more than one or a garbled one, a summary that disagrees with its FAIL lines, a non-zero
    exit with no failed check, or a time-out counts one failure more than it printed."""
    lines = [line.strip() for line in text.splitlines()]
    fail_lines = sum(1 for line in lines if line.startswith("FAIL"))
    candidates = [line for line in lines if not line.startswith("FAIL") and re.search(r"passed.*failed", line)]

    if timed_out:
        return fail_lines + 1, "a time-out"
    if not candidates:
        return fail_lines + 1, "no summary line"
    match = SUMMARY.match(candidates[0])
    if len(candidates) > 1 or not match:
        return fail_lines + 1, "a garbled summary"
    failed = int(match.group(2))
    if failed < fail_lines:
        return fail_lines + 1, f"{fail_lines} FAIL lines against {failed} in the summary"
    if returncode != 0 and failed == 0:
        return 1, f"exit code {returncode} with no failed check"
    return failed, None


def compile_bench(sources, output, log):
    if os.path.exists(output):
        os.remove(output)
    command = ["iverilog", "-g2012", "-o", output] + [os.path.join(ROOT, source) for source in sources]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.isfile(output):
        with open(log) as handle:
            sys.stdout.write(handle.read())
        raise LogicError(f"iverilog could not compile {' '.join(sources)}")


def run_bench(name, command, log):
    """Runs one testbench, keeps its output in log and returns its failure count."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=RUN_LIMIT_S)
        text, returncode, timed_out = result.stdout, result.returncode, False
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or b""
        text = output.decode(errors="replace") if isinstance(output, bytes) else output
        returncode, timed_out = None, True
    with open(log, "w") as handle:
        handle.write(text)

    failures, problem = run_failures(text, returncode, timed_out)
    for line in text.splitlines():
        if line.strip() and "$finish called" not in line:
            print(f"{name}: {line.strip()}")
    if problem:
        print(f"{name}: counted as {failures} failed because of {problem}")
    return failures


def parameter_files(patterns):
    files = []
    for pattern in patterns:
        found = sorted(glob.glob(pattern))
        if not found and not any(mark in pattern for mark in "*?["):
            # a named file that is missing still gets its run, which then fails
            found = [pattern]
        files += [os.path.abspath(path) for path in found]
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder when SIGNOFF_DIR is not set")
    parser.add_argument("--params", nargs="+", default=[DEFAULT_PARAMS],
                        help="parameter files of the loop model, one run each (default model/corners/*.txt)")
    args = parser.parse_args(argv)

    out = os.environ.get("SIGNOFF_DIR") or args.out
    if not out:
        print("paisa_logic: set SIGNOFF_DIR or give --out", file=sys.stderr)
        return 2
    os.makedirs(out, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"paisa_logic: {tool} is not installed", file=sys.stderr)
            return 2

    files = parameter_files(args.params)
    if not files:
        print(f"paisa_logic: no parameter files match {' '.join(args.params)}", file=sys.stderr)
        return 2

    bench = os.path.join(out, "paisa_logic_tb.vvp")
    reset = os.path.join(out, "paisa_cal_reset_tb.vvp")
    try:
        compile_bench(BENCH_SOURCES, bench, os.path.join(out, "paisa_logic_tb.compile.log"))
        compile_bench(RESET_SOURCES, reset, os.path.join(out, "paisa_cal_reset_tb.compile.log"))
    except LogicError as error:
        print(f"paisa_logic: {error}", file=sys.stderr)
        return 2

    # one run for each corner's parameters, then the reset test
    failures = 0
    for path in files:
        corner = os.path.splitext(os.path.basename(path))[0]
        command = ["vvp", "-n", bench, f"+params={path}"]
        failures += run_bench(corner, command, os.path.join(out, f"logic_{corner}.log"))
    failures += run_bench("reset", ["vvp", "-n", reset], os.path.join(out, "reset.log"))

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
