"""Production trim of one mismatch sample, read at both ends of the temperature range."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import trim  # noqa: E402

TEMPERATURES = {"cold": -20, "room": 27, "hot": 85}

READ_TEXT = """
* Supply current at {temp} C with the trimmed code
reset
option temp={temp}
option method=gear
save i(vsupply)
tran 5n {end} 0 5n uic
meas tran {name}_amps avg i(vsupply) from={begin} to={end}
let {name}_ma = -{name}_amps*1e3
print {name}_ma
"""


def measurement():
    return "".join(READ_TEXT.format(temp=temp, name=name, begin=trim.SETTLE_BEGIN, end=trim.SETTLE_END)
                   for name, temp in TEMPERATURES.items())


def figures(log):
    code = trim.single_value(log, "trim_code")
    if code != round(code) or not 0 <= code <= 15:
        raise trim.TrimError(f"the trim chose code {code:g}, which is not a 4-bit code")
    target = trim.single_value(log, "trim_target_ma")
    result = {"trim_code": int(code)}
    for name in TEMPERATURES:
        current = trim.single_value(log, f"{name}_ma")
        if current <= 0:
            raise trim.TrimError(f"the supply current at {name} is {current:g} mA")
        result[f"error_{name}_pct"] = (current - target) / target * 100
    result["trim_err_pct"] = max(abs(result[f"error_{name}_pct"]) for name in TEMPERATURES)
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", trim.ROOT / "build" / "trim_yield")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise trim.TrimError("the yield run needs SIGNOFF_HEADER and SIGNOFF_NETLIST from signoff sim")
    for path in [header, netlist, *trim.TOP_FILES, trim.FIXTURE, trim.TRIM_PINS, trim.TRIM_CODE]:
        if not pathlib.Path(path).is_file():
            raise trim.TrimError(f"missing netlist, header or bench file: {path}")
    iref_scale = float(os.environ.get("SIGNOFF_IREF_SCALE") or 1.0)

    deck = folder / "trim_yield.sp"
    deck.write_text(trim.deck_text(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(),
                                   [path.resolve() for path in trim.TOP_FILES], iref_scale, measurement()))
    print(f"trim_yield: running ngspice on {deck} (iref_scale {iref_scale:g})", flush=True)
    for name, value in figures(ngspice.run(deck, folder)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, ngspice.SimulationError) as error:
        print(f"trim_yield failed: {error}", file=sys.stderr)
        sys.exit(1)
