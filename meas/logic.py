"""Trim register benches in Icarus, on the RTL and on the synthesised cells."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lna_ctrl.sv"
CELLS = ROOT / "build" / "lna_ctrl.v"
MODEL = ROOT / "model" / "lna_model.sv"
BENCHES = {"logic bench": (ROOT / "bench" / "logic_tb.sv", "failures"),
           "logic reset": (ROOT / "bench" / "logic_reset_tb.sv", "unknown_outputs")}


class LogicError(RuntimeError):
    pass


def cell_library():
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set, so the standard-cell models can't be found")
    folder = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def count(log, name, marker):
    """The one count that a bench printed, after its closing line is found."""
    if marker not in log:
        raise LogicError(f"the bench stopped before '{marker}'")
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if len(found) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def run(label, sources, folder, options=()):
    image = folder / (re.sub(r"\W+", "_", label) + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, sources)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed for {label}: {compiled.stdout.strip()[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / (image.stem + ".log")).write_text(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"vvp exited with code {done.returncode} for {label}")
    for line in done.stdout.splitlines():
        if "FAIL" in line or "TRIM is" in line:
            print(f"  {label}: {line}")
    return done.stdout


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for path in [RTL, CELLS, MODEL, *(bench for bench, _ in BENCHES.values())]:
        if not path.is_file():
            raise LogicError(f"missing {path}{' (make rtl writes it)' if path == CELLS else ''}")
    designs = {"RTL": ([RTL], ()), "cells": ([*cell_library(), CELLS], ("-gno-specify",))}

    totals = {figure: 0 for _, figure in BENCHES.values()}
    for design, (sources, options) in designs.items():
        for name, (bench, figure) in BENCHES.items():
            label = f"{name} on the {design}"
            print(f"logic: running {label}", flush=True)
            extra = [MODEL] if bench.name == "logic_tb.sv" else []
            value = count(run(label, [*sources, *extra, bench], folder, options), figure, f"{name} done")
            print(f"logic: {label}: {figure} {value}")
            totals[figure] += value
    for figure, value in totals.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve())
    except (LogicError, OSError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
