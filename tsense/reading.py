"""The reading T = a + b*g(X), with the design shape g(X) = u + g2*u**2 + g3*u**3 and u = ln X."""

import json

import numpy as np

from .waveform import MeasurementError

KEYS = ("a", "b", "g2", "g3")


def shape(ratio, trim):
    u = np.log(ratio)
    return u + trim["g2"] * u**2 + trim["g3"] * u**3


def temperature(ratio, trim):
    return trim["a"] + trim["b"] * shape(ratio, trim)


def fit(temperatures, ratios):
    """Least-squares cubic of T in ln X, split into a, b and the shape's g2 and g3."""
    temperatures = np.asarray(temperatures, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if len(ratios) < 4 or len(ratios) != len(temperatures):
        raise MeasurementError("a cubic trim needs four or more (T, X) pairs")
    if np.any(ratios <= 0) or np.any(np.diff(ratios) <= 0):
        raise MeasurementError("X must be positive and rise with temperature")
    p3, p2, p1, p0 = np.polyfit(np.log(ratios), temperatures, 3)
    return {"a": float(p0), "b": float(p1), "g2": float(p2 / p1), "g3": float(p3 / p1)}


def two_point(trim, ratio_low, ratio_high, low=0.0, high=80.0):
    """A part's own a and b from its readings at two temperatures, keeping the design's shape."""
    g_low, g_high = shape(ratio_low, trim), shape(ratio_high, trim)
    b = (high - low) / (g_high - g_low)
    return {**trim, "a": low - b * g_low, "b": b}


def load(path):
    try:
        with open(path) as handle:
            trim = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the trim {path}: {error}") from error
    for key in KEYS:
        if not isinstance(trim.get(key), (int, float)):
            raise MeasurementError(f"the trim {path} has no number {key}")
    return trim
