"""Noise figure of the LNA from ngspice noise densities."""

import collections
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from band import BAND, TOLERANCE, MeasurementError, inside  # noqa: E402

SOURCE = "rsource"
NEXT_STAGE = re.compile(r"^[a-z]+\.xnext\.")
RAW_FILE = "noise.raw"
BUDGET_FREQUENCY = 10.6e9


def read_raw(path):
    """The vectors of an ASCII ngspice raw file of one real plot, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing noise data {path}")
    lines = path.read_text(errors="replace").split("\n")
    header, variables_at, values_at = {}, None, None
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            header[key] = value.strip()
        elif key == "Variables":
            variables_at = index + 1
        elif key == "Values":
            values_at = index + 1
            break
    if variables_at is None or values_at is None:
        raise MeasurementError(f"{path}: no Variables or Values section, so it is not an ngspice ASCII raw file")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header lacks its variable or point count") from None
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path}: expected a real plot, found flags '{header.get('Flags')}'")

    # Variable names may hold spaces, so split on tabs
    names = []
    for line in lines[variables_at:variables_at + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3 or not fields[1].strip().isdigit():
            raise MeasurementError(f"{path}: garbled variable line '{line}'")
        names.append(fields[2])

    # Values come as a point index followed by one number per variable
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasurementError(f"{path}: expected {points} points of {count} values, found {len(numbers)} numbers")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: the point indices are out of step")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_totals(vectors):
    """Each device's own output noise density, by device name.

    ngspice lists a device's total as onoise_NAME and its generators as
    onoise_NAME_GENERATOR, so a total is a name that prefixes others.
    """
    names = sorted(name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    found = set(names)
    totals = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in found for cut in range(1, len(parts))):
            continue
        totals[name] = vectors["onoise_" + name]
    return totals


def noise_factor(vectors):
    """Noise factor against frequency, with the next stage's own noise left out."""
    for needed in ("frequency", "onoise_spectrum", "onoise_" + SOURCE):
        if needed not in vectors:
            raise MeasurementError(f"the noise data has no vector {needed}")
    source = vectors["onoise_" + SOURCE] ** 2
    if np.any(source <= 0):
        raise MeasurementError(f"the source resistor {SOURCE} makes no noise at some frequency")
    excluded = sum((density ** 2 for name, density in device_totals(vectors).items() if NEXT_STAGE.match(name)),
                   np.zeros_like(source))
    return (vectors["onoise_spectrum"] ** 2 - excluded) / source


def band_figures(frequency, factor, band=BAND):
    points = inside(frequency, *band)
    steps = np.diff(frequency[points])
    if steps.size and np.ptp(steps) > TOLERANCE * steps.mean():
        raise MeasurementError("the band average needs a linear sweep")
    return {"nf_max_db": 10 * np.log10(factor[points].max()), "nf_avg_db": 10 * np.log10(factor[points].mean())}


def contributions(vectors, frequency_hz, count=12):
    """The largest devices at one frequency, as shares of the amplifier's output noise.

    Three or more repeated units (xq1_3, xqb12) are summed into one group.
    """
    index = int(np.argmin(np.abs(vectors["frequency"] - frequency_hz)))
    powers = {name: density[index] ** 2 for name, density in device_totals(vectors).items() if not NEXT_STAGE.match(name)}
    patterns = {}
    for name in powers:
        parts = name.split(".")
        patterns[name] = ".".join([parts[0], *(re.sub(r"\d+$", "*", part) for part in parts[1:-1]), parts[-1]])
    members = collections.Counter(patterns.values())
    groups = collections.defaultdict(lambda: [0.0, 0])
    for name, power in powers.items():
        group = patterns[name] if members[patterns[name]] >= 3 else name
        groups[group][0] += power
        groups[group][1] += 1
    total = sum(powers.values())
    ranked = sorted(groups.items(), key=lambda item: -item[1][0])[:count]
    return vectors["frequency"][index], [(group, units, power / total) for group, (power, units) in ranked]


def main(folder):
    path = pathlib.Path(folder) / RAW_FILE
    print(f"noise_post: reading {path}")
    vectors = read_raw(path)
    factor = noise_factor(vectors)
    figures = band_figures(vectors["frequency"], factor)

    # Noise budget at the band edge
    frequency, shares = contributions(vectors, BUDGET_FREQUENCY)
    print(f"noise_post: largest contributions at {frequency / 1e9:.2f} GHz, share of output noise power")
    for group, units, share in shares:
        print(f"  {share * 100:6.2f} %  {group} ({units} device{'s' * (units > 1)})")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"noise_post failed: {error}", file=sys.stderr)
        sys.exit(1)
