"""The model bench: block runs give the loop model its parameters, then the model's SNDR after its own
calibration. The corner set-up and the model's build are shared with the agreement bench."""

import os
import subprocess
import sys

import paisa_measure as measure
import paisa_params
import paisa_sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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


def corner_model():
    """Block runs at the corner in $SIGNOFF_DIR, then the model built there.

    Returns the parameters and the arguments that every model run takes."""
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise ModelError("SIGNOFF_DIR is not set")
    os.chdir(workdir)
    vs = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # block runs
    parameters = paisa_params.measure_all(workdir)
    with open("params.txt", "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")

    # model build
    run(["iverilog", "-g2012", "-o", "paisa_model.vvp"] + [os.path.join(ROOT, path) for path in MODEL_SOURCES],
        "iverilog.log", "iverilog")
    return parameters, ["+params=params.txt", f"+vs={vs:.6g}", f"+seed={seed}"]


def bench(main, name):
    """Exit code of a bench's main, with its errors on stderr."""
    try:
        return main()
    except (ModelError, measure.MeasureError, paisa_sndr.SpectrumError, paisa_params.ParamError,
            KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def main():
    parameters, common = corner_model()

    # tone after the model's own calibration
    text = model_run(common + ["+mode=tone", "+bitstream=tone.txt", f"+samples={SAMPLES}", f"+bin={TONE_BIN}",
                               f"+level={LEVEL}"], "tone.log", "the model's tone run")
    spectrum = paisa_sndr.sndr(2.0 * paisa_sndr.read_bits("tone.txt") - 1.0)

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"cal_cycles = {printed(text, 'cal_cycles'):.0f}")
    print(f"model_code = {printed(text, 'code'):.0f}")
    print(f"sndr_db = {spectrum['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(bench(main, "paisa_model"))
