"""Trim yield summary."""

import pytest

import yield_summary
from yield_summary import YieldError


def write_runs(folder, errors, corner="slow_cold", iref="0.8", codes=None):
    for sample, error in enumerate(errors, start=1):
        run = folder / f"{corner}_iref_scale_{iref}_sample_{sample}"
        run.mkdir(parents=True)
        code = codes[sample - 1] if codes else 13
        run.joinpath("command.log").write_text(
            f"trim_yield: running ngspice\ntrim_code = {code}\nerror_cold_pct = {error}\n"
            f"error_room_pct = {-error / 2}\nerror_hot_pct = {-error}\ntrim_err_pct = {abs(error)}\n")
    return folder


# Known answers, with the worst sample first and last

@pytest.mark.parametrize("errors", [[6.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 6.0]])
def test_yield_of_four_samples(tmp_path, errors):
    parts = yield_summary.collect(write_runs(tmp_path, errors, codes=[12, 13, 13, 14]), 4)
    result = yield_summary.summary(parts[("slow_cold", 0.8)])
    assert result["passing"] == 3
    assert result["worst_pct"] == pytest.approx(6.0)
    assert result["median_pct"] == pytest.approx(2.5)
    assert result["mean_pct"][0] == pytest.approx(3.0) and result["mean_pct"][2] == pytest.approx(-3.0)
    assert result["codes"] == {12: 1, 13: 2, 14: 1}


def test_two_parts_are_kept_apart(tmp_path):
    write_runs(tmp_path, [1.0, 2.0])
    write_runs(tmp_path, [4.0, 5.5], corner="fast_cold", iref="1.2")
    parts = yield_summary.collect(tmp_path, 2)
    assert yield_summary.summary(parts[("fast_cold", 1.2)])["passing"] == 1
    assert yield_summary.summary(parts[("slow_cold", 0.8)])["passing"] == 2
    assert "| fast_cold, iref_scale 1.2 | 2 | 1 (50 %) | 5.50 % |" in yield_summary.table(parts)


# Missing and garbled runs

def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(YieldError, match="not 1 to 4"):
        yield_summary.collect(tmp_path, 4)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(YieldError, match="no runs"):
        yield_summary.collect(tmp_path, 1)


@pytest.mark.parametrize("old, new", [("trim_err_pct = 1.0\n", ""), ("trim_err_pct = 1.0", "trim_err_pct = nan%"),
                                      ("trim_err_pct = 1.0", "trim_err_pct = nan"),
                                      ("trim_code = 13\n", "trim_code = 13\ntrim_code = 12\n")])
def test_garbled_log_fails(tmp_path, old, new):
    write_runs(tmp_path, [1.0])
    log = tmp_path / "slow_cold_iref_scale_0.8_sample_1" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(YieldError):
        yield_summary.collect(tmp_path, 1)
