"""Lumped coil model: its Q at the chosen frequency and its DC resistance."""

import math
import re

import pytest

from conftest import ROOT

CENTRE = 5.73e9


def run_coil(run_case, inductance, frequency, test_at=None):
    """The coil's DC resistance and its Q at test_at (default: where Q = 7 is placed)."""
    folder = run_case("coil_q.sp", f".include {ROOT / 'netlist' / 'coil.sp'}",
                      f".param coil_l={inductance:g} coil_fq={frequency:g} test_at={test_at or frequency:g}")
    log = (folder / "coil_q.log").read_text()
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.MULTILINE)}
    print(f"L {inductance:g} H, Q of 7 at {frequency:g} Hz: {values}")
    return values


@pytest.mark.parametrize("frequency", [3.1e9, CENTRE, 10.6e9, 12.4e9])
@pytest.mark.parametrize("inductance", [0.22e-9, 3.01e-9])
def test_quality_at_chosen_frequency(run_case, inductance, frequency):
    assert run_coil(run_case, inductance, frequency)["quality"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("frequency", [3.1e9, 10.6e9, 12.4e9])
def test_dc_resistance_does_not_move(run_case, frequency):
    inductance = 0.59e-9
    expected = 2 * math.pi * CENTRE * inductance / 14
    assert run_coil(run_case, inductance, CENTRE)["dc_ohms"] == pytest.approx(expected, rel=1e-4)
    assert run_coil(run_case, inductance, frequency)["dc_ohms"] == pytest.approx(expected, rel=1e-4)


def test_quality_elsewhere_differs(run_case):
    # Q = 7 is placed at 10.6 GHz, so at 3.1 GHz the coil is lossier
    assert run_coil(run_case, 1e-9, 10.6e9, test_at=3.1e9)["quality"] < 6.5
    assert run_coil(run_case, 1e-9, 3.1e9, test_at=10.6e9)["quality"] > 7.5
