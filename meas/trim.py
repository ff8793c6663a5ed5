"""Production trim of the LNA bias."""

import argparse
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP_FILES = [ROOT / "netlist" / "coil.sp", ROOT / "netlist" / "lna_top.sp"]
FIXTURE = ROOT / "bench" / "fixture.sp"
TRIM_PINS = ROOT / "bench" / "trim_pins.sp"
TRIM_CODE = ROOT / "bench" / "trim.sp"
SETTLE_BEGIN, SETTLE_END = "5.5u", "6u"

# Steps of 50 ns, a tenth of the bias filter's 550 ns, give ten points in the
# averaging window. At tt they read the current within 0.002 % of 5 ns steps,
# in half the run time.
SETTLE_STEP = "50n"

MEASUREMENT = f"""
* Supply current at the corner
save i(vsupply)
option method=gear
tran {SETTLE_STEP} {SETTLE_END} 0 {SETTLE_STEP} uic
meas tran corner_amps avg i(vsupply) from={SETTLE_BEGIN} to={SETTLE_END}
let corner_ma = -corner_amps*1e3
print corner_ma

* Supply current at 27 C with the same code and VCC
reset
option temp=27
option method=gear
tran {SETTLE_STEP} {SETTLE_END} 0 {SETTLE_STEP} uic
meas tran room_amps avg i(vsupply) from={SETTLE_BEGIN} to={SETTLE_END}
let room_ma = -room_amps*1e3
print room_ma
"""


class TrimError(RuntimeError):
    pass


PORTS = ["rsource rfin 0 r=50", "rload rfout 0 r=50"]


def deck_text(header, netlist, top_files, iref_scale, measurement=MEASUREMENT, title="LNA production trim", ports=PORTS):
    """A deck that trims the amplifier as production does and then runs the measurement."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in top_files]
    lines += [f".include {FIXTURE}", f".include {TRIM_PINS}", *ports, f".param iref_scale={iref_scale:g}"]
    lines += [".control", f".include {TRIM_CODE}", measurement, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_file(header, folder, program):
    """The corner's header from signoff, or one for the typical corner written into the folder."""
    if not header:
        header = pathlib.Path(folder) / "header.spice"
        header.write_text(ngspice.tt_header())
        print(f"{program}: no SIGNOFF_HEADER, so the typical corner at 27 C and 2.5 V is used ({header})")
    elif not pathlib.Path(header).is_file():
        raise TrimError(f"missing header: {header}")
    return pathlib.Path(header).resolve()


def single_value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise TrimError(f"expected one value of {name} in the ngspice log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"{name} is not a number in the ngspice log: {found[0]!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite in the ngspice log: {found[0]!r}")
    return value


def parse(log):
    """The trim's results from the ngspice log, checked."""
    result = {name: single_value(log, name) for name in ("trim_code", "trim_icc_ma", "trim_target_ma", "corner_ma", "room_ma")}
    code = result["trim_code"]
    if code != round(code) or not 0 <= code <= 15:
        raise TrimError(f"the trim chose code {code:g}, which is not a 4-bit code")
    result["trim_code"] = int(code)
    for name in ("trim_icc_ma", "trim_target_ma", "corner_ma", "room_ma"):
        if result[name] <= 0:
            raise TrimError(f"{name} is {result[name]:g} mA, so the amplifier drew no supply current")
    result["out_of_range"] = re.findall(r"(?m)^trim out of range: .*$", log)
    return result


def figures(result):
    target = result["trim_target_ma"]
    return {
        "trim_code": result["trim_code"],
        "icc_ma": result["corner_ma"],
        "trim_err_pct": abs(result["corner_ma"] - target) / target * 100,
        "trim_drift_pct": (result["corner_ma"] - result["room_ma"]) / result["room_ma"] * 100,
    }


def arguments():
    parser = argparse.ArgumentParser(description="Trim the LNA bias at 27 C and measure the supply current at the corner.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", str(ROOT / "netlist" / "lna_core.sp")),
                        help="the cells (default $SIGNOFF_NETLIST, else netlist/lna_core.sp)")
    parser.add_argument("--top", nargs="*", default=[str(path) for path in TOP_FILES],
                        help="the files that define lna_top around the cells")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and conditions (default $SIGNOFF_HEADER, else the typical corner at 27 C)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "trim")),
                        help="the work folder (default $SIGNOFF_DIR, else build/trim)")
    return parser.parse_args()


def main():
    options = arguments()
    folder = pathlib.Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check the inputs
    for path in [options.netlist, *options.top, FIXTURE, TRIM_PINS, TRIM_CODE]:
        if not pathlib.Path(path).is_file():
            raise TrimError(f"missing netlist or bench file: {path}")
    iref_scale = float(os.environ.get("SIGNOFF_IREF_SCALE") or 1.0)

    # Trim and measure
    header = header_file(options.header, folder, "trim")
    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, pathlib.Path(options.netlist).resolve(),
                              [pathlib.Path(path).resolve() for path in options.top], iref_scale))
    print(f"trim: running ngspice on {deck} (iref_scale {iref_scale:g})", flush=True)
    result = parse(ngspice.run(deck, folder))

    # Report
    for line in result["out_of_range"]:
        print(line)
    print(f"trim: code {result['trim_code']} draws {result['trim_icc_ma']:.4f} mA at 27 C and 2.5 V"
          f" against a target of {result['trim_target_ma']:.4f} mA")
    print(f"trim: {result['corner_ma']:.4f} mA at the corner, {result['room_ma']:.4f} mA at 27 C with the same code and VCC")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, ngspice.SimulationError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
