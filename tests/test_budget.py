"""Known-answer tests of the error budget after trim."""

import json

import numpy as np
import pytest

from tsense import budget, model, reading
from tsense.waveform import MeasurementError

GRID = np.array(model.GRID)


def record(bend=0.0, ring_scale=1.0, exponent=0.7):
    """What model.save() writes for a sensor of exact power-law rings; bend puts a square law on i_ptat."""
    i_ptat = 2e-6 * (GRID + model.KELVIN) / 300.0 * (1 + bend * (GRID / 100.0) ** 2)
    i_flat = 1.9e-6 * (1 + 0.001 * GRID)
    points = {}
    for temp, current_ptat, current_flat in zip(GRID, i_ptat, i_flat):
        points[f"{temp:g}"] = {
            name: [[current, scale * 1e10 * current**exponent, 0.45],
                   [current * 1.1, scale * 1e10 * (current * 1.1) ** exponent, 0.46]]
            for name, current, scale in (("ptat", current_ptat, ring_scale), ("flat", current_flat, 1.0))}
    return {"vdd": 1.2, "points": points,
            "currents": {f"{temp:g}": [float(a), float(b)] for temp, a, b in zip(GRID, i_ptat, i_flat)}}


def trim_for(sensor):
    return {**reading.fit(model.SPAN, sensor.ratio(model.SPAN)), "fit_residual_c": 0.0}


def test_the_rebuilt_sensor_has_the_recorded_ratio():
    sensor = budget.sensor_from(record())
    i_ptat, i_flat = sensor.bias.currents(GRID)
    assert sensor.ratio(GRID) == pytest.approx((i_ptat / i_flat) ** 0.7, rel=1e-9)


def test_a_bent_bias_current_is_the_bias_term():
    typical = budget.sensor_from(record())
    trim = trim_for(typical)
    bent = budget.sensor_from(record(bend=0.01))
    found = budget.terms(bent, typical, typical, trim)
    # the square law is not removed by the two-point trim, and only the bias term takes it away
    assert found["full"] > 0.5
    assert found["bias_mismatch"] < 0.1
    assert found["ring_mismatch"] == pytest.approx(found["full"], abs=1e-9)
    assert found["exponent_spread"] == pytest.approx(found["full"], abs=0.05)
    # counting adds at most about a count's step, 0.04 C here
    assert abs(found["quantisation"] - found["full"]) < 0.05


def test_another_exponent_is_the_exponent_term():
    typical = budget.sensor_from(record())
    trim = trim_for(typical)
    steeper = budget.sensor_from(record(exponent=0.75))
    found = budget.terms(steeper, steeper, typical, trim)
    assert found["full"] > 0.2
    assert found["exponent_spread"] < 0.1


def test_the_worst_sample_is_taken_in_either_order():
    typical = budget.sensor_from(record())
    trim = trim_for(typical)
    mild, bad = budget.sensor_from(record(bend=0.002)), budget.sensor_from(record(bend=0.01))
    assert budget.worst({"a": mild, "b": bad}, typical, typical, trim)[0] == "b"
    assert budget.worst({"a": bad, "b": mild}, typical, typical, trim)[0] == "a"
    with pytest.raises(MeasurementError):
        budget.worst({}, typical, typical, trim)


def test_a_record_without_its_currents_fails():
    broken = record()
    del broken["currents"]
    with pytest.raises(MeasurementError):
        budget.sensor_from(broken)


def test_a_run_without_every_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "typical" / "model"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(record()))
    with pytest.raises(MeasurementError):
        budget.records(tmp_path)


def test_the_run_folders_give_each_corner_its_samples(tmp_path):
    for name in ("typical", "typical_sample_1", "typical_sample_2", "slow", "slow_sample_1", "fast", "fast_sample_3"):
        folder = tmp_path / "spec" / "model" / name / "model"
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps(record(bend=0.001 * len(name))))
    found = budget.records(tmp_path)
    assert sorted(found["typical"]["samples"]) == ["sample 1", "sample 2"]
    assert list(found["fast"]["samples"]) == ["sample 3"]
    assert found["slow"]["unseeded"]["currents"] == record(bend=0.004)["currents"]
    # a folder that names no corner and sample fails
    odd = tmp_path / "spec" / "model" / "slowish" / "model"
    odd.mkdir(parents=True)
    (odd / "model.json").write_text(json.dumps(record()))
    with pytest.raises(MeasurementError):
        budget.records(tmp_path)
