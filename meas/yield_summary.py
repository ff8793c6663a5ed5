"""Trim yield from the runs of the yield bench."""

import argparse
import collections
import pathlib
import re
import sys

import numpy as np

LIMIT_PCT = 5.0
FIGURES = ("trim_code", "error_cold_pct", "error_room_pct", "error_hot_pct", "trim_err_pct")
RUN = re.compile(r"^(?P<corner>\w+?)_iref_scale_(?P<iref>[\d.]+)_sample_(?P<sample>\d+)$")


class YieldError(RuntimeError):
    pass


def read_run(folder):
    """The figures that one run printed in its command log."""
    log = folder / "command.log"
    if not log.is_file():
        raise YieldError(f"missing {log}")
    text = log.read_text(errors="replace")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise YieldError(f"{log}: expected one {name}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise YieldError(f"{log}: {name} is not a number: {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise YieldError(f"{log}: {name} is not finite")
    return values


def collect(folder, samples):
    """Every run by part (corner and reference scale), each with exactly the expected samples."""
    parts = collections.defaultdict(dict)
    for run in sorted(path for path in pathlib.Path(folder).iterdir() if path.is_dir()):
        match = RUN.match(run.name)
        if not match:
            raise YieldError(f"unexpected run folder {run.name}")
        parts[(match["corner"], float(match["iref"]))][int(match["sample"])] = read_run(run)
    if not parts:
        raise YieldError(f"no runs in {folder}")
    for part, runs in parts.items():
        if sorted(runs) != list(range(1, samples + 1)):
            raise YieldError(f"{part[0]} at iref_scale {part[1]:g} has samples {sorted(runs)[:3]}..., not 1 to {samples}")
    return parts


def summary(runs):
    errors = np.array([run["trim_err_pct"] for run in runs.values()])
    signed = np.array([[run[f"error_{name}_pct"] for name in ("cold", "room", "hot")] for run in runs.values()])
    codes = collections.Counter(int(run["trim_code"]) for run in runs.values())
    return {
        "samples": len(errors),
        "passing": int(np.sum(errors <= LIMIT_PCT)),
        "worst_pct": float(errors.max()),
        "median_pct": float(np.median(errors)),
        "p95_pct": float(np.percentile(errors, 95)),
        "mean_pct": [float(value) for value in signed.mean(axis=0)],
        "sigma_pct": [float(value) for value in signed.std(axis=0, ddof=1)],
        "codes": dict(sorted(codes.items())),
    }


def table(parts):
    lines = ["| Part | Samples | Within 5 % | Worst error | 95th percentile | Median | Mean at -20, 27, 85 C | Sigma at -20, 27, 85 C | Codes used (samples) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (corner, iref), runs in sorted(parts.items()):
        result = summary(runs)
        means = ", ".join(f"{value:+.2f}" for value in result["mean_pct"])
        sigmas = ", ".join(f"{value:.2f}" for value in result["sigma_pct"])
        codes = ", ".join(f"{code} ({count})" for code, count in result["codes"].items())
        lines.append(f"| {corner}, iref_scale {iref:g} | {result['samples']} | {result['passing']} "
                     f"({100 * result['passing'] / result['samples']:.0f} %) | {result['worst_pct']:.2f} % | "
                     f"{result['p95_pct']:.2f} % | {result['median_pct']:.2f} % | {means} % | {sigmas} % | {codes} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the yield bench's run folders (build/records/yield/spec/yield)")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--output")
    options = parser.parse_args()
    print(f"yield_summary: reading {options.folder}")
    text = table(collect(options.folder, options.samples))
    print(text, end="")
    if options.output:
        pathlib.Path(options.output).write_text(text)
        print(f"yield_summary: wrote {options.output}")


if __name__ == "__main__":
    try:
        main()
    except (YieldError, OSError) as error:
        print(f"yield_summary failed: {error}", file=sys.stderr)
        sys.exit(1)
