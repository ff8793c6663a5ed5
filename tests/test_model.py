"""Fitting code of the model bench, and the model's equations."""

import math

import numpy as np
import pytest

from band import MeasurementError
import model
import trim

TAU = 400e-9


def step_current(start, final, begin=0.0, end=6e-6, tau=TAU, points=60001):
    time = np.linspace(0.0, end, points)
    current = np.where(time < begin, start, final + (start - final) * np.exp(-(time - begin) / tau))
    return time, current


def write_current(path, time, current):
    # wrdata gives the current into the supply source, which is negative
    np.savetxt(path, np.column_stack([time, -current]))
    return path


# Settling of a first-order step, rising and falling

@pytest.mark.parametrize("start, final", [(0.0, 8e-3), (11e-3, 6e-3), (6e-3, 11e-3)])
def test_settle_time_of_an_exponential(start, final):
    time, current = step_current(start, final, begin=1e-6)
    expected = TAU * math.log(abs(final - start) / (0.01 * final))
    measured = model.settle_time(time, current, 1e-6, time[-1], final)
    print(f"settle {measured * 1e9:.1f} ns against {expected * 1e9:.1f} ns")
    assert measured == pytest.approx(expected, rel=0.005)


def test_settle_time_of_a_slower_step_is_longer():
    time, fast = step_current(0.0, 8e-3, tau=TAU)
    _, slow = step_current(0.0, 8e-3, tau=2 * TAU)
    assert model.settle_time(time, slow, 0, time[-1], 8e-3) == pytest.approx(
        2 * model.settle_time(time, fast, 0, time[-1], 8e-3), rel=0.005)


def test_unsettled_current_fails():
    time, current = step_current(0.0, 8e-3, tau=2e-6)
    with pytest.raises(MeasurementError, match="has not settled"):
        model.settle_time(time, current, 0.0, time[-1], 8e-3)


def test_average_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert model.average(time, 2e-3 + 1e3 * time, 0.5e-6, 1e-6) == pytest.approx(2e-3 + 0.75e-3)


# Current files

def test_current_file_round_trip(tmp_path):
    time, current = step_current(0.0, 8e-3)
    read_time, read_current = model.read_current(write_current(tmp_path / "current.txt", time, current))
    assert np.allclose(read_current, current) and np.allclose(read_time, time)


def test_missing_current_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.read_current(tmp_path / "current_code0.txt")


@pytest.mark.parametrize("text", ["0 1e-3\n1e-9 nan\n" * 10, "time current\n1 2\n", "0 1 2\n" * 20, "1 1\n0 1\n" * 10])
def test_garbled_current_file_fails(tmp_path, text):
    path = tmp_path / "current.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_current(path)


# Noise density

def noise_vectors(factor):
    frequency = np.linspace(3.1e9, 10.6e9, 76)
    source = np.full_like(frequency, 3e-9)
    return {"frequency": frequency, "onoise_rsource": source, "onoise_spectrum": source * np.sqrt(factor)}


def test_noise_density_of_a_3_db_amplifier():
    # A noise factor of 2 adds exactly the source's own 4 k T0 R
    assert model.noise_density(noise_vectors(2.0)) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 290 * 50), rel=1e-6)


def test_noise_density_grows_as_the_root_of_f_minus_1():
    assert model.noise_density(noise_vectors(5.0)) == pytest.approx(2 * model.noise_density(noise_vectors(2.0)))


def test_noise_density_without_its_frequency_fails():
    vectors = noise_vectors(2.0)
    vectors["frequency"] = np.linspace(3.05e9, 10.55e9, 76)
    with pytest.raises(MeasurementError, match="no point"):
        model.noise_density(vectors)


# Parameters from codes 0 and 15

def steps(low_ma=6.0, high_ma=11.0, low_settle=2e-6, high_settle=3e-6):
    common = {"low_db": 11.0, "high_db": 12.0, "noise_v": 1e-9, "power_settle_s": 4e-6}
    return {"code0": {**common, "icc_a": low_ma * 1e-3, "gain_db": 12.0, "change_settle_s": low_settle},
            "code15": {**common, "icc_a": high_ma * 1e-3, "gain_db": 17.0, "change_settle_s": high_settle}}


@pytest.mark.parametrize("low_settle, high_settle", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_time_constant_from_the_slower_change(low_settle, high_settle):
    values = model.parameters(steps(low_settle=low_settle, high_settle=high_settle))
    assert values["tau_code_ns"] == pytest.approx(3e-6 / math.log(100) * 1e9)
    assert values["icc_code0_ma"] == pytest.approx(6.0) and values["icc_code15_ma"] == pytest.approx(11.0)


def test_current_that_falls_with_the_code_fails():
    with pytest.raises(MeasurementError, match="not above"):
        model.parameters(steps(low_ma=11.0, high_ma=6.0))


def test_log_without_a_gain_fails(tmp_path):
    with pytest.raises((MeasurementError, trim.TrimError)):
        model.characterise("trim_code = 7\n", tmp_path)


# The model's equations in Icarus

def test_model_at_a_known_code(tmp_path):
    values = {"icc_code0_ma": 5.0, "icc_code15_ma": 8.0, "gain_code0_db": 10.0, "gain_code15_db": 20.0,
              "noise_code0_nv": 1.0, "noise_code15_nv": 0.5, "tau_code_ns": 100.0, "tau_power_ns": 200.0}
    result = model.run_model(tmp_path, values, 5)
    position = math.log(6.0 / 5.0) / math.log(8.0 / 5.0)
    print(result)
    assert result["model_icc_ma"] == pytest.approx(6.0, rel=1e-3)
    assert result["model_gain_db"] == pytest.approx(10.0 + 10.0 * position, abs=1e-4)
    assert result["model_noise_nv"] == pytest.approx(0.5 ** position, rel=1e-4)


@pytest.mark.parametrize("model_db, transistor_db", [(15.0, 15.4), (15.4, 15.0)])
def test_gain_error_is_unsigned(model_db, transistor_db):
    figures = model.figures({"trimmed": {"gain_db": transistor_db, "icc_a": 8e-3, "noise_v": 1e-9, "code": 7}},
                            {"model_gain_db": model_db, "model_icc_ma": 8.0, "model_noise_nv": 1.0})
    assert figures["gain_err_db"] == pytest.approx(0.4)
