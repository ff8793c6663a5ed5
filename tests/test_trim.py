"""Code choice of the production trim."""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
import trim
from trim import TrimError

TARGET_MA = 8.2


def run_trim(tmp_path, base_ma, step_ma, netlist=None):
    """Run the trim command on the stand-in, whose supply current is base + step * code."""
    if netlist is None:
        netlist = tmp_path / "standin.sp"
        netlist.write_text(f".include {CASES / 'trim_standin.sp'}\n.param standin_base={base_ma}m standin_step={step_ma}m\n")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "meas" / "trim.py"), "--netlist", str(netlist), "--top", "--dir", str(tmp_path / "run")]
    print(f"trim with {base_ma} mA + {step_ma} mA per code")
    done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
    print(done.stdout, done.stderr)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.split("\n") if " = " in line}
    return done, figures


# Targets between two codes, in both orders of current against code

@pytest.mark.parametrize("between, expected, step_ma", [
    (6.3, 6, 0.2), (6.7, 7, 0.2),
    (9.3, 9, -0.2), (9.7, 10, -0.2),
])
def test_nearest_code(tmp_path, between, expected, step_ma):
    base_ma = TARGET_MA - between * step_ma
    done, figures = run_trim(tmp_path, base_ma, step_ma)
    assert done.returncode == 0
    assert figures["trim_code"] == expected
    current = base_ma + step_ma * expected
    assert figures["icc_ma"] == pytest.approx(current, rel=1e-5)
    assert figures["trim_err_pct"] == pytest.approx(abs(current - TARGET_MA) / TARGET_MA * 100, abs=1e-3)
    assert figures["trim_drift_pct"] == pytest.approx(0, abs=1e-3)
    assert "out of range" not in done.stdout


# Targets beyond either end

@pytest.mark.parametrize("base_ma, step_ma, expected, side", [
    (8.9, 0.1, 0, "below"), (5.0, 0.1, 15, "above"),
    (10.4, -0.1, 15, "below"), (7.5, -0.1, 0, "above"),
])
def test_target_out_of_range(tmp_path, base_ma, step_ma, expected, side):
    done, figures = run_trim(tmp_path, base_ma, step_ma)
    assert done.returncode == 0
    assert f"out of range: target 8.2 mA is {side} the DAC range" in done.stdout
    assert figures["trim_code"] == expected
    current = base_ma + step_ma * expected
    assert figures["trim_err_pct"] == pytest.approx(abs(current - TARGET_MA) / TARGET_MA * 100, abs=1e-3)


# Failures

def test_missing_netlist_fails(tmp_path):
    done, figures = run_trim(tmp_path, 0, 0, netlist=tmp_path / "absent.sp")
    assert done.returncode != 0
    assert "missing netlist" in done.stderr
    assert "trim_err_pct" not in figures


def test_ngspice_failure_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt lna_core rfin rfout vcc gnd iref trim3 trim2 trim1 trim0 cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2\nxmissing vcc gnd no_such_cell\n.ends lna_core\n.subckt lna_coils rfin rfout gnd cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2\n.ends lna_coils\n")
    done, figures = run_trim(tmp_path, 0, 0, netlist=broken)
    assert done.returncode != 0
    assert "ngspice" in done.stderr
    assert "trim_err_pct" not in figures


def test_dead_supply_fails(tmp_path):
    done, figures = run_trim(tmp_path, 0, 0)
    assert done.returncode != 0
    assert "no supply current" in done.stderr
    assert "trim_err_pct" not in figures


GOOD_LOG = """trim_code = 6.000000e+00
trim_icc_ma = 7.940000e+00
trim_target_ma = 8.000000e+00
corner_ma = 7.950000e+00
room_ma = 7.940000e+00
"""


def test_good_log_parses():
    result = trim.figures(trim.parse(GOOD_LOG))
    assert result["trim_code"] == 6
    assert result["trim_err_pct"] == pytest.approx(0.625)
    assert result["trim_drift_pct"] == pytest.approx((7.95 - 7.94) / 7.94 * 100)


@pytest.mark.parametrize("garbled", [
    GOOD_LOG.replace("trim_code = 6.000000e+00\n", ""),
    GOOD_LOG + "trim_code = 7.000000e+00\n",
    GOOD_LOG.replace("corner_ma = 7.950000e+00", "corner_ma = nan"),
    GOOD_LOG.replace("corner_ma = 7.950000e+00", "corner_ma = 7.9x"),
    GOOD_LOG.replace("trim_code = 6.000000e+00", "trim_code = 1.700000e+01"),
    GOOD_LOG.replace("trim_code = 6.000000e+00", "trim_code = 6.500000e+00"),
    GOOD_LOG.replace("room_ma = 7.940000e+00", "room_ma = -1.000000e-03"),
    "",
])
def test_garbled_log_fails(garbled):
    with pytest.raises(TrimError):
        trim.parse(garbled)
