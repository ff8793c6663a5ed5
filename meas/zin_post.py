"""Input impedance of the LNA core with the ladder removed."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from band import BAND, TOLERANCE, MeasurementError, inside  # noqa: E402

# Each file is one AC sweep of v(lg) with 1 A into lg, so it reads in ohms
RUNS = {"": "zin_hold0.data", "held_": "zin_hold1.data"}
COLUMNS = ("frequency", "zin", "zin")
SPOTS = (3.1e9, 5.6e9, 8.1e9, 10.6e9)


def read_sweep(path):
    """Frequency and complex impedance from a wrdata file with its names line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing impedance data {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        found = " ".join(lines[0]) if lines else ""
        raise MeasurementError(f"{path}: expected the columns {' '.join(COLUMNS)}, found '{found}'")
    rows = lines[1:]
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise MeasurementError(f"{path}: expected rows of frequency, real and imaginary part")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not rise")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def figures(frequency, impedance, band=BAND, spots=SPOTS):
    """Real part at the spot frequencies, its band mean and its largest departure from that mean."""
    points = inside(frequency, *band)
    real = impedance.real[points]
    mean = real.mean()
    if mean <= 0:
        raise MeasurementError(f"the real part averages {mean:.3g} ohm over the band, so the probe sees no resistance")
    result = {}
    for spot in spots:
        index = int(np.argmin(np.abs(frequency - spot)))
        if abs(frequency[index] - spot) > TOLERANCE * spot:
            raise MeasurementError(f"the sweep has no point at {spot / 1e9:g} GHz")
        result[f"r_{spot / 1e9:g}".replace(".", "g") + "_ohm"] = impedance.real[index]
        result[f"x_{spot / 1e9:g}".replace(".", "g") + "_ohm"] = impedance.imag[index]
    result["r_mean_ohm"] = mean
    result["r_spread_pct"] = 100 * np.abs(real - mean).max() / mean
    return result


def main(folder):
    for prefix, name in RUNS.items():
        path = pathlib.Path(folder) / name
        print(f"zin_post: reading {path}")
        for figure, value in figures(*read_sweep(path)).items():
            print(f"{prefix}{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"zin_post failed: {error}", file=sys.stderr)
        sys.exit(1)
