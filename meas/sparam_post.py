"""S-parameter figures and stability of the LNA."""

import os
import pathlib
import sys

import numpy as np
import skrf

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from band import BAND, MeasurementError, inside  # noqa: E402

STABILITY_SPAN = (0.1e9, 20e9)
# Coil settings of the bench's sweeps: as drawn, then each coil's Q of 7 placed
# at either band edge and at the interstage loop resonance
RUNS = {"nominal": "sparam_nominal.s2p", "band_low": "sparam_band_low.s2p",
        "band_high": "sparam_band_high.s2p", "loop": "sparam_loop.s2p"}
WORST = {"s21_min_db": min, "ripple_db": max, "s11_max_db": max}


def check_touchstone(path):
    """Reject a file that is not a complete two-port touchstone table of real numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing touchstone file {path}")
    rows, option = [], None
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            option = text.upper().split()
            continue
        fields = text.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}:{number}: expected 9 numbers of a two-port row, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{text}'") from None
    if option is None or "S" not in option:
        raise MeasurementError(f"{path}: no option line for S-parameters")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the table holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not rise")


def load(path):
    check_touchstone(path)
    network = skrf.Network(str(path))
    if network.nports != 2 or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: scikit-rf did not read a finite two-port")
    return network


def mu(s):
    """Edwards-Sinsky mu of a stack of 2x2 S matrices (load side)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def band_figures(network, band=BAND):
    points = inside(network.f, *band)
    s21_db = 20 * np.log10(np.abs(network.s[points, 1, 0]))
    s11_db = 20 * np.log10(np.abs(network.s[points, 0, 0]))
    return {"s21_min_db": s21_db.min(), "ripple_db": s21_db.max() - s21_db.min(), "s11_max_db": s11_db.max()}


def worst_band_figures(networks):
    """Each in-band figure at its worst over every run, and the run where it falls."""
    per_run = {name: band_figures(network) for name, network in networks.items()}
    result, where = {}, {}
    for figure, pick in WORST.items():
        where[figure] = pick(per_run, key=lambda name: per_run[name][figure])
        result[figure] = per_run[where[figure]][figure]
    return result, where


def least_mu(network, span=STABILITY_SPAN):
    """The least mu over the span and the frequency where it falls."""
    points = inside(network.f, *span)
    values = mu(network.s[points])
    worst = int(np.argmin(values))
    return values[worst], network.f[points][worst]


def stability_figures(networks):
    """mu_min over every run, and each run's own least mu."""
    result, where = {}, {}
    for name, network in networks.items():
        result[f"mu_min_{name}"], where[name] = least_mu(network)
    worst = min(networks, key=lambda name: result[f"mu_min_{name}"])
    result["mu_min"] = result[f"mu_min_{worst}"]
    return result, worst, where[worst]


def main(folder):
    folder = pathlib.Path(folder)
    print(f"sparam_post: reading {', '.join(RUNS.values())} in {folder}")
    networks = {name: load(folder / file) for name, file in RUNS.items()}

    # In-band figures over every coil setting
    figures, where = worst_band_figures(networks)
    for figure, run in where.items():
        print(f"sparam_post: {figure} is worst in the {run} run")

    # Stability over every coil setting
    stability, worst, frequency = stability_figures(networks)
    figures |= stability
    print(f"sparam_post: mu is least in the {worst} run at {frequency / 1e9:.2f} GHz")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"sparam_post failed: {error}", file=sys.stderr)
        sys.exit(1)
