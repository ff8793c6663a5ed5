"""Shared helpers of the measurement tests."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "meas"))

import ngspice  # noqa: E402


def pytest_configure(config):
    # List every test as it runs
    config.option.verbose = max(config.option.verbose, 1)


@pytest.fixture
def run_case(tmp_path):
    """Run a deck of tests/cases in a fresh folder, with lines added after its title."""

    def run(name, *lines):
        text = (CASES / name).read_text().split("\n")
        deck = tmp_path / name
        deck.write_text("\n".join([text[0], *lines, *text[1:]]))
        print(f"running ngspice on {name} {' '.join(lines)}")
        ngspice.run(deck, tmp_path, minutes=2)
        return tmp_path

    return run


def write_touchstone(path, frequency, s):
    """A two-port touchstone file in the form that ngspice's wrs2p writes."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for f, matrix in zip(frequency, s):
        pairs = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(" ".join([f"{f:.6e}"] + [f"{value.real:.9e} {value.imag:.9e}" for value in pairs]))
    path.write_text("\n".join(lines) + "\n")
    return path


def two_port(frequency, s11=0.0, s21=1.0, s12=0.0, s22=0.0):
    """A stack of S matrices; each entry is a number or an array over frequency."""
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s
