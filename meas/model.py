"""LNA model parameters from the extracted core, and the model's gain error."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import noise_post  # noqa: E402
import trim  # noqa: E402
from band import MeasurementError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "lna_model.sv"
MODEL_BENCH = ROOT / "bench" / "model_tb.sv"
BOLTZMANN = 1.380649e-23
SOURCE_NOISE = 4 * BOLTZMANN * 290 * 50
FREQUENCIES = {"low": 3.1e9, "gain": 6.0e9, "high": 10.6e9}

# Code steps of the characterisation run: each powers up at its code and
# writes the next code at CHANGE_AT
CHANGE_AT, RUN_END, SETTLE_WINDOW = 8e-6, 14e-6, 0.5e-6
TOLERANCE = 0.01
STEPS = [("code0", "0", "15"), ("code15", "15", "0"), ("trimmed", "$trim_choice", "$trim_choice")]

# Source at 290 K, noiseless load, as in the noise bench
PORTS = ["vrf rfsource 0 dc 0 ac 1", "rsource rfsource rfin r=50 dtemp={16.85 - corner_temp}", "rload rfout 0 r=50 noisy=0"]

STEP_TEXT = """
* {label}: power up at code {code}, then write code {next}
alterparam trim_code={code}
alterparam trim_next={next}
alterparam trim_change={change:g}
reset
delete all
save i(vsupply)
option method=gear
tran 5n {end:g} 0 5n uic
wrdata current_{label}.txt i(vsupply)
destroy all

* {label}: gain and noise over the band at code {code}
delete all
save v(rfout)
ac lin 76 3.1e9 10.6e9
meas ac {label}_low find vdb(rfout) at=3.1e9
meas ac {label}_gain find vdb(rfout) at=6e9
meas ac {label}_high find vdb(rfout) at=10.6e9
destroy all
delete all
noise v(rfout) vrf lin 76 3.1e9 10.6e9 1
setplot noise1
set filetype=ascii
write noise_{label}.raw
destroy all
"""


def deck_text(header, netlist, top_files, iref_scale):
    steps = "".join(STEP_TEXT.format(label=label, code=code, next=following, end=RUN_END,
                                     change=CHANGE_AT if following != code else 0)
                    for label, code, following in STEPS)
    return trim.deck_text(header, netlist, top_files, iref_scale, steps, "LNA model characterisation", PORTS)


def read_current(path):
    """Time and supply current (A, drawn from VCC) from a wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing supply current data {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if table.shape[0] < 10 or table.shape[1] != 2:
        raise MeasurementError(f"{path}: expected two columns of time and current, found shape {table.shape}")
    time, current = table[:, 0], -table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: times must rise and every value must be finite")
    return time, current


def average(time, current, begin, end):
    points = (time >= begin) & (time <= end)
    if points.sum() < 2 or time[0] > begin or time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"the current does not cover {begin:.4g} to {end:.4g} s")
    return np.trapezoid(current[points], time[points]) / (time[points][-1] - time[points][0])


def settle_time(time, current, start, end, final, tolerance=TOLERANCE):
    """Time from start until the current last leaves final by more than the tolerance, before end."""
    points = (time >= start) & (time <= end)
    outside = np.abs(current[points] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == outside.size - 1 or time[points][last] > end - SETTLE_WINDOW:
        raise MeasurementError(f"the current has not settled within {tolerance:.0%} of {final:.4g} A by {end:.4g} s")
    return time[points][last + 1] - start


def noise_density(vectors, frequency=FREQUENCIES["gain"]):
    """Input-referred noise voltage density (V/rtHz) in series with the 50 ohm source."""
    factor = noise_post.noise_factor(vectors)
    index = int(np.argmin(np.abs(vectors["frequency"] - frequency)))
    if abs(vectors["frequency"][index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"the noise sweep has no point at {frequency:.4g} Hz")
    if factor[index] < 1:
        raise MeasurementError(f"the noise factor at {frequency:.4g} Hz is {factor[index]:.4g}, below 1")
    return math.sqrt((factor[index] - 1) * SOURCE_NOISE)


def characterise(log, folder):
    """Each step's current, settling times, gains and noise from one characterisation run."""
    steps = {}
    for label, code, following in STEPS:
        time, current = read_current(folder / f"current_{label}.txt")
        step = {"icc_a": average(time, current, CHANGE_AT - SETTLE_WINDOW, CHANGE_AT)}
        step["power_settle_s"] = settle_time(time, current, 0.0, CHANGE_AT, step["icc_a"])
        if following != code:
            step["next_icc_a"] = average(time, current, RUN_END - SETTLE_WINDOW, RUN_END)
            step["change_settle_s"] = settle_time(time, current, CHANGE_AT, RUN_END, step["next_icc_a"])
        for name in FREQUENCIES:
            step[f"{name}_db"] = trim.single_value(log, f"{label}_{name}") + 20 * math.log10(2)
        step["noise_v"] = noise_density(noise_post.read_raw(folder / f"noise_{label}.raw"))
        steps[label] = step
    code = trim.single_value(log, "trim_code")
    if code != round(code) or not 0 <= code <= 15:
        raise MeasurementError(f"the trim chose code {code:g}, which is not a 4-bit code")
    steps["trimmed"]["code"] = int(code)
    return steps


def parameters(steps):
    """The model's plusargs from codes 0 and 15."""
    low, high = steps["code0"], steps["code15"]
    for name, value in [("code 0", low["icc_a"]), ("code 15", high["icc_a"])]:
        if value <= 0:
            raise MeasurementError(f"the supply current at {name} is {value:.4g} A")
    if high["icc_a"] <= low["icc_a"]:
        raise MeasurementError("the supply current at code 15 is not above that at code 0")
    changes = [low["change_settle_s"], high["change_settle_s"]]
    powers = [low["power_settle_s"], high["power_settle_s"]]
    return {
        "icc_code0_ma": low["icc_a"] * 1e3,
        "icc_code15_ma": high["icc_a"] * 1e3,
        "gain_code0_db": low["gain_db"],
        "gain_code15_db": high["gain_db"],
        "low_code0_db": low["low_db"],
        "low_code15_db": high["low_db"],
        "high_code0_db": low["high_db"],
        "high_code15_db": high["high_db"],
        "noise_code0_nv": low["noise_v"] * 1e9,
        "noise_code15_nv": high["noise_v"] * 1e9,
        # First-order time constants from the slower 1 % settling of each kind
        "tau_code_ns": max(changes) / math.log(1 / TOLERANCE) * 1e9,
        "tau_power_ns": max(powers) / math.log(1 / TOLERANCE) * 1e9,
    }


def run_model(folder, values, code):
    """The model's figures at one code, from Icarus."""
    image = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(MODEL_BENCH)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on the model: {compiled.stdout.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in values.items()] + [f"+code={code}"]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model.log").write_text(done.stdout)
    if done.returncode != 0 or "model bench done" not in done.stdout:
        raise MeasurementError(f"the model bench did not finish; see {folder / 'model.log'}")
    return {name: trim.single_value(done.stdout, name) for name in ("model_gain_db", "model_icc_ma", "model_noise_nv")}


def figures(steps, model):
    trimmed = steps["trimmed"]
    return {
        "gain_err_db": abs(model["model_gain_db"] - trimmed["gain_db"]),
        "icc_err_pct": abs(model["model_icc_ma"] - trimmed["icc_a"] * 1e3) / (trimmed["icc_a"] * 1e3) * 100,
        "noise_err_db": abs(20 * math.log10(model["model_noise_nv"] / (trimmed["noise_v"] * 1e9))),
        "trim_code": trimmed["code"],
        "transistor_gain_db": trimmed["gain_db"],
        "model_gain_db": model["model_gain_db"],
    }


def arguments():
    parser = argparse.ArgumentParser(description="Fit the LNA model at codes 0 and 15 and compare it at the trimmed code.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", str(ROOT / "netlist" / "lna_core.sp")))
    parser.add_argument("--top", nargs="*", default=[str(path) for path in trim.TOP_FILES])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "model")))
    return parser.parse_args()


def main():
    options = arguments()
    folder = pathlib.Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in [options.netlist, *options.top, trim.FIXTURE, trim.TRIM_PINS, trim.TRIM_CODE, MODEL, MODEL_BENCH]:
        if not pathlib.Path(path).is_file():
            raise MeasurementError(f"missing netlist, bench or model file: {path}")
    iref_scale = float(os.environ.get("SIGNOFF_IREF_SCALE") or 1.0)

    # Characterise the transistors
    header = trim.header_file(options.header, folder, "model")
    deck = folder / "model.sp"
    deck.write_text(deck_text(header, pathlib.Path(options.netlist).resolve(),
                              [pathlib.Path(path).resolve() for path in options.top], iref_scale))
    print(f"model: running ngspice on {deck} (iref_scale {iref_scale:g})", flush=True)
    steps = characterise(ngspice.run(deck, folder), folder)
    values = parameters(steps)
    print("model: parameters from codes 0 and 15")
    for name, value in values.items():
        print(f"  +{name}={value:.6g}")

    # Run the model at the trimmed code
    code = steps["trimmed"]["code"]
    print(f"model: running the model in Icarus at the trimmed code {code}", flush=True)
    model = run_model(folder, values, code)
    trimmed = steps["trimmed"]
    print(f"model: gain {model['model_gain_db']:.3f} dB against {trimmed['gain_db']:.3f} dB on the transistors,"
          f" current {model['model_icc_ma']:.4f} against {trimmed['icc_a'] * 1e3:.4f} mA,"
          f" noise {model['model_noise_nv']:.4f} against {trimmed['noise_v'] * 1e9:.4f} nV/rtHz")
    for name, value in figures(steps, model).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, trim.TrimError, ngspice.SimulationError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
