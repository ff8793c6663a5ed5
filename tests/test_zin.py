"""Input impedance from the probe's AC sweep."""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
import zin_post
from zin_post import MeasurementError

FREQUENCY = np.linspace(3.1e9, 10.6e9, 76)


def run_post(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "zin_post.py"), str(folder)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def parallel_rc(frequency, ohms=50.0, farads=0.3e-12):
    return ohms / (1 + 1j * 2 * np.pi * frequency * ohms * farads)


# Known answers through ngspice

def test_series_and_parallel_rc(run_case):
    folder = run_case("zin_known.sp")
    done = run_post(folder)
    assert done.returncode == 0
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.split("\n") if " = " in line}

    # Series 25 ohm and 1 pF: flat real part, reactance -1/(w C)
    assert figures["r_3g1_ohm"] == pytest.approx(25.0, abs=1e-3)
    assert figures["r_10g6_ohm"] == pytest.approx(25.0, abs=1e-3)
    assert figures["x_5g6_ohm"] == pytest.approx(-1 / (2 * np.pi * 5.6e9 * 1e-12), rel=1e-4)
    assert figures["r_spread_pct"] == pytest.approx(0.0, abs=1e-3)

    # Parallel 50 ohm and 0.3 pF: the real part falls from 46.1 to 25.0 ohm
    expected = parallel_rc(FREQUENCY)
    assert figures["held_r_3g1_ohm"] == pytest.approx(expected[0].real, rel=1e-4)
    assert figures["held_r_8g1_ohm"] == pytest.approx(expected[50].real, rel=1e-4)
    assert figures["held_x_10g6_ohm"] == pytest.approx(expected[75].imag, rel=1e-4)
    mean = expected.real.mean()
    assert figures["held_r_mean_ohm"] == pytest.approx(mean, rel=1e-4)
    assert figures["held_r_spread_pct"] == pytest.approx(100 * (expected[0].real - mean) / mean, rel=1e-3)


# Largest departure from the mean, whichever way the real part slopes

@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    real = np.linspace(20.0, 40.0, FREQUENCY.size)[::order]
    result = zin_post.figures(FREQUENCY, real - 30j)
    assert result["r_mean_ohm"] == pytest.approx(30.0, abs=1e-9)
    assert result["r_spread_pct"] == pytest.approx(100 * 10 / 30, rel=1e-9)
    assert result["r_3g1_ohm"] == pytest.approx(real[0], abs=1e-9)
    assert result["r_10g6_ohm"] == pytest.approx(real[-1], abs=1e-9)


def test_one_outlier_sets_the_spread():
    real = np.full(FREQUENCY.size, 30.0)
    real[40] = 36.0
    result = zin_post.figures(FREQUENCY, real + 0j)
    mean = real.mean()
    assert result["r_spread_pct"] == pytest.approx(100 * (36.0 - mean) / mean, rel=1e-9)


def test_out_of_band_points_are_ignored():
    frequency = np.linspace(2.0e9, 12.0e9, 101)
    real = np.where((frequency < 3.05e9) | (frequency > 10.65e9), 500.0, 30.0)
    result = zin_post.figures(frequency, real + 0j, spots=(3.1e9, 10.6e9))
    assert result["r_spread_pct"] == pytest.approx(0.0, abs=1e-9)


# Missing or garbled data must fail

def write(path, rows, header="frequency zin zin"):
    path.write_text("\n".join([header, *(" ".join(f"{value:.6e}" for value in row) for row in rows)]) + "\n")
    return path


def test_missing_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "zin.data", [[f, 30.0, -20.0] for f in FREQUENCY], header="frequency v(lg) v(lg)")
    with pytest.raises(MeasurementError, match="columns"):
        zin_post.read_sweep(path)


def test_short_row_fails(tmp_path):
    rows = [[f, 30.0, -20.0] for f in FREQUENCY]
    rows[10] = rows[10][:2]
    with pytest.raises(MeasurementError, match="rows"):
        zin_post.read_sweep(write(tmp_path / "zin.data", rows))


def test_text_value_fails(tmp_path):
    path = write(tmp_path / "zin.data", [[f, 30.0, -20.0] for f in FREQUENCY])
    path.write_text(path.read_text().replace("3.000000e+01", "nan", 1))
    with pytest.raises(MeasurementError, match="finite"):
        zin_post.read_sweep(path)


def test_sweep_that_misses_the_band_fails():
    frequency = np.linspace(3.1e9, 9.0e9, 60)
    with pytest.raises(MeasurementError, match="does not cover"):
        zin_post.figures(frequency, np.full(frequency.size, 30.0) + 0j)


def test_missing_spot_fails():
    frequency = np.linspace(3.1e9, 10.6e9, 8)
    with pytest.raises(MeasurementError, match="no point at 5.6 GHz"):
        zin_post.figures(frequency, np.full(frequency.size, 30.0) + 0j)


def test_negative_resistance_fails():
    with pytest.raises(MeasurementError, match="no resistance"):
        zin_post.figures(FREQUENCY, np.full(FREQUENCY.size, -5.0) + 0j)
