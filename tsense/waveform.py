"""Reading ngspice tables and timing clock edges."""

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or table that cannot give the figure asked for."""


def read_table(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: no '{scale}' header line")
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_values(path, separator=None):
    """Lines of 'name value' pairs, as the benches echo them, or 'name = value' with separator '='."""
    width = 2 if separator is None else 3
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != width or (separator is not None and parts[1] != separator):
            raise MeasurementError(f"{path}: unparsed line {line!r}")
        try:
            values[parts[0]] = float(parts[-1])
        except ValueError as error:
            raise MeasurementError(f"{path}: unparsed value in {line!r}") from error
    return values


def rising_edges(time, value, level):
    """Times at which value crosses level going up, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges, start, stop):
    """Mean frequency of the edges that fall inside [start, stop], first to last edge."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasurementError(f"only {len(inside)} edges between {start:g} s and {stop:g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def ratio(table, ptat, flat, level, start, stop):
    """X = f_ptat / f_flat over one window, from two clock columns of a table."""
    time = table["time"]
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window {start:g} s to {stop:g} s lies outside the run ({time[0]:g} s to {time[-1]:g} s)")
    for name in (ptat, flat):
        if name not in table:
            raise MeasurementError(f"no column {name}")
    f_ptat = frequency(rising_edges(time, table[ptat], level), start, stop)
    f_flat = frequency(rising_edges(time, table[flat], level), start, stop)
    return f_ptat / f_flat, f_ptat, f_flat
