"""S-parameter figures and Edwards-Sinsky mu."""

import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT, two_port, write_touchstone
import sparam_post
from sparam_post import MeasurementError

FREQUENCY = np.linspace(0.1e9, 20e9, 200)


def network(s):
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=s, z0=50)


# mu of known two-ports

@pytest.mark.parametrize("loss", [1.5, 2.0, 3.0])
def test_mu_of_matched_attenuator(loss):
    # |S21| = 1/loss, so mu is loss squared, the pad's power loss
    s = two_port(FREQUENCY[:3], s21=1 / loss, s12=1 / loss)
    assert sparam_post.mu(s) == pytest.approx(loss ** 2, rel=1e-9)


def test_mu_of_hand_computed_two_port():
    # S11 = 0.5j, S21 = 2, S12 = 0.1, S22 = 0.3
    # delta = 0.15j - 0.2, delta conj(S11) = 0.075 + 0.1j, |S22 - delta conj(S11)| = 0.246221
    # mu = (1 - 0.25)/(0.246221 + 0.2) = 1.680786
    # With the ports swapped the same formula gives 0.91/(0.458939 + 0.2) = 1.381007.
    s = two_port(FREQUENCY[:1], s11=0.5j, s21=2.0, s12=0.1, s22=0.3)
    assert sparam_post.mu(s)[0] == pytest.approx(1.680786, abs=1e-5)
    swapped = two_port(FREQUENCY[:1], s11=0.3, s21=0.1, s12=2.0, s22=0.5j)
    assert sparam_post.mu(swapped)[0] == pytest.approx(1.381007, abs=1e-5)


def test_attenuator_through_ngspice(run_case):
    folder = run_case("pad_sparam.sp")
    pad = sparam_post.load(folder / "sparam_nominal.s2p")
    figures = sparam_post.band_figures(pad)
    print(f"pad: {figures}")
    assert figures["s21_min_db"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["ripple_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["s11_max_db"] < -60
    least, _ = sparam_post.least_mu(pad)
    assert least == pytest.approx(10 ** 0.6, rel=1e-4)


# Worst values, found wherever they lie

@pytest.mark.parametrize("dip_at", [3.1e9, 10.6e9, 6e9])
def test_least_s21_and_ripple(dip_at):
    s21_db = np.full(FREQUENCY.size, 15.0)
    s21_db[np.argmin(np.abs(FREQUENCY - dip_at))] = 11.0
    s21_db[np.argmin(np.abs(FREQUENCY - 12e9))] = 2.0
    s21_db[np.argmin(np.abs(FREQUENCY - 2.5e9))] = 1.0
    figures = sparam_post.band_figures(network(two_port(FREQUENCY, s11=0.1, s21=10 ** (s21_db / 20))))
    assert figures["s21_min_db"] == pytest.approx(11.0, abs=1e-9)
    assert figures["ripple_db"] == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_in_both_orders(order):
    s11_db = np.linspace(-20, -9, FREQUENCY.size)[::order]
    s11_db[FREQUENCY > 10.7e9] = -3.0
    s11_db[FREQUENCY < 3.0e9] = -2.0
    inside = (FREQUENCY >= 3.1e9 - 1) & (FREQUENCY <= 10.6e9 + 1)
    figures = sparam_post.band_figures(network(two_port(FREQUENCY, s11=10 ** (s11_db / 20), s21=5.0)))
    assert figures["s11_max_db"] == pytest.approx(s11_db[inside].max(), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_mu_in_both_orders(order):
    loss = np.linspace(1.1, 3.0, FREQUENCY.size)[::order]
    least, where = sparam_post.least_mu(network(two_port(FREQUENCY, s21=1 / loss, s12=1 / loss)))
    assert least == pytest.approx(1.1 ** 2, rel=1e-9)
    assert where == (FREQUENCY[0] if order == 1 else FREQUENCY[-1])


RUNS = ["nominal", "band_low", "band_high", "loop"]


@pytest.mark.parametrize("lower", RUNS)
def test_least_mu_over_every_coil_run(lower):
    runs = {name: network(two_port(FREQUENCY, s21=0.5, s12=0.5 if name == lower else 0.4)) for name in RUNS}
    result, worst, _ = sparam_post.stability_figures(runs)
    assert worst == lower
    assert result["mu_min"] == pytest.approx(result[f"mu_min_{lower}"])
    assert result["mu_min"] < min(value for name, value in result.items() if name != "mu_min" and not name.endswith(lower))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_figures_over_every_coil_run(order):
    # Each run is worst in one figure, and the order of the runs is reversed once
    s11_db = dict(zip(RUNS, [-12.0, -8.5, -11.0, -10.0]))
    s21_db = dict(zip(RUNS, [14.0, 15.0, 11.5, 13.0]))
    tilt_db = dict(zip(RUNS, [1.0, 0.5, 0.2, 2.5]))
    runs = {}
    for name in RUNS[::order]:
        gain = s21_db[name] + tilt_db[name] * np.linspace(0, 1, FREQUENCY.size)
        runs[name] = network(two_port(FREQUENCY, s11=10 ** (s11_db[name] / 20), s21=10 ** (gain / 20)))
    result, where = sparam_post.worst_band_figures(runs)
    ramp = np.linspace(0, 1, FREQUENCY.size)[(FREQUENCY >= 3.1e9 - 1) & (FREQUENCY <= 10.6e9 + 1)]
    assert result["s11_max_db"] == pytest.approx(-8.5, abs=1e-9) and where["s11_max_db"] == "band_low"
    assert result["s21_min_db"] == pytest.approx(11.5 + 0.2 * ramp[0], abs=1e-9) and where["s21_min_db"] == "band_high"
    assert result["ripple_db"] == pytest.approx(2.5 * np.ptp(ramp), abs=1e-9) and where["ripple_db"] == "loop"


# Bad input

def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        sparam_post.load(tmp_path / "sparam_nominal.s2p")


@pytest.mark.parametrize("damage", ["short row", "word", "no option line", "falling frequency", "nan"])
def test_garbled_touchstone_fails(tmp_path, damage):
    path = write_touchstone(tmp_path / "bad.s2p", FREQUENCY, two_port(FREQUENCY, s21=5.0))
    lines = path.read_text().split("\n")
    if damage == "short row":
        lines[10] = " ".join(lines[10].split()[:7])
    elif damage == "word":
        lines[10] = lines[10].replace(lines[10].split()[3], "garbage")
    elif damage == "no option line":
        lines = [line for line in lines if not line.startswith("#")]
    elif damage == "falling frequency":
        lines[10], lines[11] = lines[11], lines[10]
    elif damage == "nan":
        lines[10] = lines[10].replace(lines[10].split()[3], "nan")
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        sparam_post.load(path)


def test_short_sweep_fails(tmp_path):
    short = FREQUENCY[FREQUENCY < 15e9]
    path = write_touchstone(tmp_path / "short.s2p", short, two_port(short, s21=5.0))
    with pytest.raises(MeasurementError, match="does not cover"):
        sparam_post.least_mu(sparam_post.load(path))


def test_post_script_fails_with_one_run_missing(tmp_path):
    for name in RUNS[:-1]:
        write_touchstone(tmp_path / f"sparam_{name}.s2p", FREQUENCY, two_port(FREQUENCY, s21=5.0))
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "sparam_post.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "sparam_loop.s2p" in done.stderr
    assert "mu_min =" not in done.stdout


def test_post_script_exits_nonzero_without_data(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "sparam_post.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing touchstone" in done.stderr
    assert "mu_min =" not in done.stdout
