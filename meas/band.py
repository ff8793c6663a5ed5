"""Frequency windows shared by the measurement scripts."""

import numpy as np

BAND = (3.1e9, 10.6e9)
TOLERANCE = 1e-6


class MeasurementError(RuntimeError):
    pass


def inside(frequency, low, high):
    """The indices of the frequencies from low to high, which the sweep must cover."""
    frequency = np.asarray(frequency)
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasurementError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    return np.flatnonzero((frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE)))
