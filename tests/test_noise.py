"""Noise figure from ngspice noise densities."""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
import noise_post
from noise_post import MeasurementError

FREQUENCY = np.linspace(3.1e9, 10.6e9, 76)


def attenuator_noise_figure_db(loss, celsius):
    return 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)


# Known answer through ngspice

@pytest.mark.parametrize("celsius", [27, 85])
def test_attenuator_noise_figure(run_case, celsius):
    folder = run_case("pad_noise.sp", f".temp {celsius}")
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "noise_post.py"), str(folder)],
                          capture_output=True, text=True, check=True)
    print(done.stdout)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.split("\n") if " = " in line}
    expected = attenuator_noise_figure_db(10, celsius)
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.02)
    assert figures["nf_avg_db"] == pytest.approx(expected, abs=0.02)


# Worst and average over the band

def vectors(source, total, extra=None):
    found = {"frequency": FREQUENCY, "onoise_spectrum": total, "onoise_rsource": source,
             "onoise_rsource_thermal": source, "onoise_rsource_1overf": 0 * source}
    found |= extra or {}
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_average_in_both_orders(order):
    factor = np.linspace(1.5, 4.0, FREQUENCY.size)[::order]
    source = np.full(FREQUENCY.size, 1e-9)
    result = noise_post.band_figures(FREQUENCY, noise_post.noise_factor(vectors(source, source * np.sqrt(factor))))
    assert result["nf_max_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-9)
    assert result["nf_avg_db"] == pytest.approx(10 * math.log10(2.75), abs=1e-9)


def test_out_of_band_points_are_ignored():
    frequency = np.linspace(2.0e9, 12.0e9, 101)
    factor = np.where((frequency < 3.05e9) | (frequency > 10.65e9), 100.0, 2.0)
    result = noise_post.band_figures(frequency, factor)
    assert result["nf_max_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-9)


def test_next_stage_is_left_out():
    source = np.full(FREQUENCY.size, 1e-9)
    amplifier = np.full(FREQUENCY.size, 2e-9)
    next_stage = np.full(FREQUENCY.size, 3e-9)
    total = np.sqrt(source ** 2 + amplifier ** 2 + next_stage ** 2)
    extra = {"onoise_q.xdut.xq1.qnpn13g2": amplifier, "onoise_q.xdut.xq1.qnpn13g2_ic": amplifier,
             "onoise_q.xnext.xcopy.qnpn13g2": next_stage, "onoise_q.xnext.xcopy.qnpn13g2_ic": next_stage}
    factor = noise_post.noise_factor(vectors(source, total, extra))
    assert factor == pytest.approx(np.full(FREQUENCY.size, 5.0))


# Bad input

def test_missing_noise_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        noise_post.read_raw(tmp_path / "noise.raw")
    done = subprocess.run([sys.executable, str(ROOT / "meas" / "noise_post.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "nf_max_db =" not in done.stdout


@pytest.fixture(scope="module")
def good_raw(tmp_path_factory):
    """A real raw file of the attenuator deck, to damage."""
    folder = tmp_path_factory.mktemp("raw")
    text = (ROOT / "tests" / "cases" / "pad_noise.sp").read_text().split("\n")
    (folder / "pad_noise.sp").write_text("\n".join([text[0], ".temp 27", *text[1:]]))
    import ngspice
    ngspice.run(folder / "pad_noise.sp", folder, minutes=2)
    return (folder / "noise.raw").read_text()


@pytest.mark.parametrize("damage", ["truncated", "word", "no values", "no source", "count"])
def test_garbled_noise_data_fails(tmp_path, good_raw, damage):
    text = good_raw
    if damage == "truncated":
        text = text[: int(len(text) * 0.8)]
    elif damage == "word":
        head, values = text.split("Values:\n")
        text = head + "Values:\n" + values.replace("e-", "x-", 1)
    elif damage == "no values":
        text = text.split("Values:")[0]
    elif damage == "no source":
        text = text.replace("onoise_rsource\t", "onoise_rmissing\t")
    elif damage == "count":
        text = text.replace("No. Points: 76", "No. Points: 75")
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(MeasurementError):
        vectors_read = noise_post.read_raw(tmp_path / "noise.raw")
        noise_post.band_figures(vectors_read["frequency"], noise_post.noise_factor(vectors_read))
