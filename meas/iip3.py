"""Two-tone IIP3 of the LNA at 6 GHz."""

import os
import pathlib
import sys

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from band import MeasurementError  # noqa: E402

TONES = (5.98e9, 6.02e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
# No mixing product of the tones below order 298 reaches these bins, so they
# hold only start-up residue and numerical noise
EMPTY = (5.96e9, 6.00e9, 6.04e9)
WINDOW = 50e-9
POWERS_DBM = (-45, -40, -35)
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
COLUMNS = ("time", "v(rfout)", "v(rfsource)")

# Uniform grid over the window, about 1.5 ps a sample
SAMPLES = 32768
RECORD_MARGIN = 1e-9

# Limits of a trusted measurement
# A cubic 18 dB below its IIP3 compresses by 0.4 dB, which lowers the fitted
# slope of the fundamental by about 0.04 over the three levels, 10 dB apart. The slope
# tolerances pass that and a fifth-order share in IM3, and fail a product that
# grows by 2 dB/dB or a level read with the wrong logarithm. The crossing of
# the fitted lines moves from the lowest-power IIP3 by about half their
# distance times the error in slope, 0.5 dB for that cubic.
POWER_TOLERANCE_DB = 0.05
SOURCE_LEAKAGE_DBC = -100
FLOOR_MARGIN_DB = 30
SLOPE_FUNDAMENTAL = (1.0, 0.1)
SLOPE_IM3 = (3.0, 0.3)
CROSSING_TOLERANCE_DB = 1.0


def file_name(power_dbm):
    return f"iip3_minus{-power_dbm:g}.data"


def read_window(path):
    """Time, output and source voltage from a wrdata file with its names line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing two-tone data {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        found = " ".join(lines[0]) if lines else ""
        raise MeasurementError(f"{path}: expected the columns {' '.join(COLUMNS)}, found '{found}'")
    rows = lines[1:]
    if any(len(row) != len(COLUMNS) for row in rows):
        raise MeasurementError(f"{path}: a row does not hold {len(COLUMNS)} numbers")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if table.shape[0] < SAMPLES // 8:
        raise MeasurementError(f"{path}: only {table.shape[0]} time points")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: the time points do not rise")
    span = time[-1] - time[0]
    if not WINDOW * (1 - 1e-9) <= span <= WINDOW + RECORD_MARGIN:
        raise MeasurementError(f"{path}: the record spans {span * 1e9:.6g} ns, not the {WINDOW * 1e9:g} ns window")
    return time, table[:, 1], table[:, 2]


def amplitudes(time, voltage, frequencies):
    """Peak amplitude at each frequency over the record's last window, which spans whole cycles of each."""
    for frequency in frequencies:
        cycles = frequency * WINDOW
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{frequency / 1e9:.6g} GHz does not fit whole cycles in {WINDOW * 1e9:g} ns")

    # Resample onto a uniform grid before the transform
    # The simulator's points crowd after every pacing breakpoint, and a sum
    # over them would leak the tones into the product bins.
    begin = max(time[-1] - WINDOW, time[0])
    grid = begin + np.arange(SAMPLES) * (WINDOW / SAMPLES)
    uniform = CubicSpline(time, voltage)(grid)
    phase = 2j * np.pi * np.outer(frequencies, grid - begin)
    return 2 * np.abs(np.exp(-phase) @ uniform) / SAMPLES


def dbm(amplitude, ohms):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * ohms) / 1e-3)


def levels(time, output, source):
    """Power levels of one window in dBm.

    The input is the available power of one tone, the fundamental the mean
    output power of the two tones, and im3 the larger of the two products.
    """
    tones_in = amplitudes(time, source, TONES)
    if np.any(tones_in <= 0):
        raise MeasurementError("the source carries no tone")

    # Check that the source holds its two tones and nothing else
    leakage_dbc = dbm(amplitudes(time, source, PRODUCTS + EMPTY).max(), 1) - dbm(tones_in.min(), 1)
    if leakage_dbc > SOURCE_LEAKAGE_DBC:
        raise MeasurementError(f"the source shows {leakage_dbc:.1f} dBc outside its tones, so the window is not whole cycles")
    available = dbm(tones_in / 2, SOURCE_OHMS)
    if abs(available[0] - available[1]) > POWER_TOLERANCE_DB:
        raise MeasurementError(f"the tones are unequal, {available[0]:.3f} and {available[1]:.3f} dBm")

    # Read the output tones, products and floor
    tones_out = amplitudes(time, output, TONES)
    if np.any(tones_out <= 0):
        raise MeasurementError("the output carries no tone")
    fundamental = dbm(tones_out, LOAD_OHMS)
    products = dbm(amplitudes(time, output, PRODUCTS), LOAD_OHMS)
    floor = dbm(amplitudes(time, output, EMPTY), LOAD_OHMS).max()
    return {"input": available.mean(), "fundamental": 10 * np.log10(np.mean(10 ** (fundamental / 10))),
            "im3": products.max(), "im3_low": products[0], "im3_high": products[1], "floor": floor}


def intercept(measured):
    """IIP3, gain at the lowest power and both slopes from the levels at three or more powers."""
    if len(measured) < 3:
        raise MeasurementError(f"the slopes need three powers or more, found {len(measured)}")
    inputs = np.array([level["input"] for level in measured])
    fundamental = np.array([level["fundamental"] for level in measured])
    im3 = np.array([level["im3"] for level in measured])
    for level in measured:
        if not level["im3"] >= level["floor"] + FLOOR_MARGIN_DB:
            raise MeasurementError(f"at {level['input']:.2f} dBm the IM3 product ({level['im3']:.1f} dBm) is within "
                                   f"{FLOOR_MARGIN_DB} dB of the noise floor ({level['floor']:.1f} dBm)")

    # Fit both lines and check their slopes
    slope_fundamental, offset_fundamental = np.polyfit(inputs, fundamental, 1)
    slope_im3, offset_im3 = np.polyfit(inputs, im3, 1)
    for name, slope, (ideal, tolerance) in (("fundamental", slope_fundamental, SLOPE_FUNDAMENTAL),
                                            ("IM3", slope_im3, SLOPE_IM3)):
        if not abs(slope - ideal) <= tolerance:
            raise MeasurementError(f"the {name} rises {slope:.3f} dB/dB, not {ideal:g} within {tolerance:g}")

    # Take IIP3 at the lowest power and check it against the crossing of the lines
    lowest = int(np.argmin(inputs))
    iip3 = inputs[lowest] + (fundamental[lowest] - im3[lowest]) / 2
    crossing = (offset_fundamental - offset_im3) / (slope_im3 - slope_fundamental)
    if not abs(crossing - iip3) <= CROSSING_TOLERANCE_DB:
        raise MeasurementError(f"the fitted lines cross at {crossing:.2f} dBm, more than {CROSSING_TOLERANCE_DB:g} dB "
                               f"from {iip3:.2f} dBm at the lowest power")
    return {"iip3_dbm": iip3, "gain_db": fundamental[lowest] - inputs[lowest], "slope_fundamental": slope_fundamental,
            "slope_im3": slope_im3, "crossing_dbm": crossing}


def main(folder):
    measured = []
    for power in POWERS_DBM:
        path = pathlib.Path(folder) / file_name(power)
        print(f"iip3: reading {path}")
        level = levels(*read_window(path))
        if abs(level["input"] - power) > POWER_TOLERANCE_DB:
            raise MeasurementError(f"{path}: the tones are {level['input']:.3f} dBm, not {power} dBm")
        print(f"iip3: {level['input']:.2f} dBm a tone in, {level['fundamental']:.2f} dBm out, IM3 "
              f"{level['im3_low']:.2f} and {level['im3_high']:.2f} dBm, floor {level['floor']:.2f} dBm")
        measured.append(level)

    figures = intercept(measured)
    print(f"iip3: the fitted lines cross at {figures.pop('crossing_dbm'):.2f} dBm")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"iip3 failed: {error}", file=sys.stderr)
        sys.exit(1)
