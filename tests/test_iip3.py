"""Two-tone IIP3 from the bench's waveforms."""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
import iip3
from iip3 import MeasurementError

LOW, HIGH = iip3.TONES
GAIN_DB = 15.0


def pacing_grid(start=5.54e-6, lead=30e-12):
    """Time points as the paced simulator leaves them, crowded after every 3 ps breakpoint.

    The record starts lead ahead of the window, as the bench's does.
    """
    offsets = np.cumsum([0, 0.12e-12, 0.24e-12, 0.48e-12, 0.96e-12])
    breakpoints = np.arange(-lead, iip3.WINDOW, 3e-12)
    grid = (breakpoints[:, None] + offsets[None, :]).ravel()
    grid = np.append(grid[grid < iip3.WINDOW * (1 - 1e-9)], iip3.WINDOW)
    return start + grid


TIME = pacing_grid()


def tone_voltage(power_dbm):
    """Open-circuit amplitude of a tone of the given available power from 50 ohm."""
    return math.sqrt(8 * iip3.SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def two_tones(power_dbm, time=TIME, low=LOW, high=HIGH):
    amplitude = tone_voltage(power_dbm)
    return amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.7))


def write_case(folder, response, powers=iip3.POWERS_DBM, **tones):
    """One data file a power, the output being response(port voltage, power)."""
    for power in powers:
        source = two_tones(power, **tones)
        output = response(source / 2, power)
        table = np.column_stack([TIME, output, source])
        np.savetxt(folder / iip3.file_name(power), table, fmt="%.15e", header=" ".join(iip3.COLUMNS), comments="")
    return folder


def cubic_coefficients(intercept_dbm, gain_db=GAIN_DB):
    """a1 and a3 of a memoryless y = a1 x - a3 x^3 whose IIP3 a tone is intercept_dbm."""
    a1 = 10 ** (gain_db / 20)
    amplitude = math.sqrt(2 * iip3.SOURCE_OHMS * 1e-3 * 10 ** (intercept_dbm / 10))
    return a1, 4 * a1 / (3 * amplitude ** 2)


def cubic(intercept_dbm, gain_db=GAIN_DB):
    a1, a3 = cubic_coefficients(intercept_dbm, gain_db)
    return lambda x, power: a1 * x - a3 * x ** 3


def cubic_fundamental_db(intercept_dbm, power_dbm):
    """Gain of the cubic to either tone, compressed by the other tone and itself."""
    a1, a3 = cubic_coefficients(intercept_dbm)
    amplitude = tone_voltage(power_dbm) / 2
    return 20 * math.log10(a1 - 9 / 4 * a3 * amplitude ** 2)


def measure(folder):
    return iip3.intercept([iip3.levels(*iip3.read_window(folder / iip3.file_name(power)))
                           for power in iip3.POWERS_DBM])


def run_script(folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "iip3.py"), str(folder)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.split("\n") if " = " in line}
    return done.returncode, figures


# Known answer

@pytest.mark.parametrize("intercept_dbm", [-15.0, -10.0, 0.0])
def test_cubic_reads_its_intercept(tmp_path, intercept_dbm):
    figures = measure(write_case(tmp_path, cubic(intercept_dbm)))
    print(f"cubic of IIP3 {intercept_dbm} dBm reads {figures}")
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm, abs=0.2)
    assert figures["slope_im3"] == pytest.approx(3, abs=0.01)

    # Compare gain and slope with the cubic's own compression
    powers = np.array(iip3.POWERS_DBM, dtype=float)
    gains = np.array([cubic_fundamental_db(intercept_dbm, power) for power in powers])
    assert figures["gain_db"] == pytest.approx(gains[0], abs=0.01)
    assert figures["slope_fundamental"] == pytest.approx(np.polyfit(powers, powers + gains, 1)[0], abs=0.002)


def test_script_prints_the_figures(tmp_path):
    code, figures = run_script(write_case(tmp_path, cubic(-10.0)))
    assert code == 0
    assert set(figures) == {"iip3_dbm", "gain_db", "slope_fundamental", "slope_im3"}
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)


def test_levels_are_exact(tmp_path):
    """Tones and products of set amplitude read to 0.01 dB, so a factor of 2 in voltage or power shows."""
    def response(x, power):
        fundamental = 0.1 * 10 ** ((power + 40) / 20)
        product = 1e-3 * 10 ** (3 * (power + 40) / 20)
        return (fundamental * (np.cos(2 * np.pi * LOW * TIME) + np.cos(2 * np.pi * HIGH * TIME))
                + product * (np.cos(2 * np.pi * iip3.PRODUCTS[0] * TIME) + 0.5 * np.cos(2 * np.pi * iip3.PRODUCTS[1] * TIME)))

    write_case(tmp_path, response)
    level = iip3.levels(*iip3.read_window(tmp_path / iip3.file_name(-40)))
    assert level["input"] == pytest.approx(-40.0, abs=0.01)
    # 0.1 V peak into 50 ohm is 0.1 mW, and the larger product 1 mV peak is 10 nW
    assert level["fundamental"] == pytest.approx(-10.0, abs=0.01)
    assert level["im3"] == pytest.approx(-50.0, abs=0.01)
    assert level["im3_high"] == pytest.approx(-50.0 + 20 * math.log10(0.5), abs=0.01)

    figures = measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-20.0, abs=0.01)


# Slopes

def test_im3_of_slope_two_fails(tmp_path):
    def response(x, power):
        product = 1e-4 * 10 ** (2 * (power + 40) / 20)
        return 5 * x + product * np.cos(2 * np.pi * iip3.PRODUCTS[0] * TIME)

    with pytest.raises(MeasurementError, match="IM3 rises"):
        measure(write_case(tmp_path, response))
    code, figures = run_script(tmp_path)
    assert code != 0 and not figures


def test_second_order_only_fails(tmp_path):
    with pytest.raises(MeasurementError, match="noise floor|IM3 rises"):
        measure(write_case(tmp_path, lambda x, power: 5 * x + 20 * x ** 2))


def test_compressed_fundamental_fails(tmp_path):
    def response(x, power):
        return 10 ** (-0.2 * (power + 40) / 20) * cubic(-10.0)(x, power)

    with pytest.raises(MeasurementError, match="fundamental rises"):
        measure(write_case(tmp_path, response))


def test_im3_in_the_noise_fails(tmp_path):
    noise = np.random.default_rng(1).normal(0, 1e-4, TIME.size)
    with pytest.raises(MeasurementError, match="noise floor"):
        measure(write_case(tmp_path, lambda x, power: cubic(10.0)(x, power) + noise))


# Bad input

def test_missing_power_fails(tmp_path):
    write_case(tmp_path, cubic(-10.0))
    (tmp_path / iip3.file_name(iip3.POWERS_DBM[1])).unlink()
    with pytest.raises(MeasurementError, match="missing"):
        iip3.read_window(tmp_path / iip3.file_name(iip3.POWERS_DBM[1]))
    code, figures = run_script(tmp_path)
    assert code != 0 and not figures


@pytest.fixture(scope="module")
def good_text(tmp_path_factory):
    folder = write_case(tmp_path_factory.mktemp("good"), cubic(-10.0), powers=[-40])
    return (folder / iip3.file_name(-40)).read_text()


@pytest.mark.parametrize("damage", ["truncated", "word", "no header", "nan", "time order", "short row", "empty"])
def test_garbled_data_fails(tmp_path, good_text, damage):
    lines = good_text.split("\n")
    if damage == "truncated":
        lines = lines[: int(len(lines) * 0.8)]
    elif damage == "word":
        lines[500] = lines[500].replace("e-", "x-", 1)
    elif damage == "no header":
        lines = lines[1:]
    elif damage == "nan":
        lines[500] = " ".join(["nan", *lines[500].split()[1:]])
    elif damage == "time order":
        lines[500], lines[501] = lines[501], lines[500]
    elif damage == "short row":
        lines[500] = " ".join(lines[500].split()[:2])
    elif damage == "empty":
        lines = []
    path = tmp_path / iip3.file_name(-40)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        iip3.levels(*iip3.read_window(path))


def test_wrong_power_fails(tmp_path):
    write_case(tmp_path, cubic(-10.0), powers=[-35])
    (tmp_path / iip3.file_name(-35)).rename(tmp_path / iip3.file_name(-40))
    write_case(tmp_path, cubic(-10.0), powers=iip3.POWERS_DBM[1:])
    code, figures = run_script(tmp_path)
    assert code != 0 and not figures


def test_tones_off_the_window_fail(tmp_path):
    write_case(tmp_path, cubic(-10.0), powers=[-40], low=5.99e9, high=6.01e9)
    with pytest.raises(MeasurementError, match="whole cycles"):
        iip3.levels(*iip3.read_window(tmp_path / iip3.file_name(-40)))
