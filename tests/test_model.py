"""Known-answer tests of the model's equations, its trim and its failures."""

import numpy as np
import pytest

from tsense import blocks, model, reading
from tsense.spice import Simulator
from tsense.waveform import MeasurementError

GRID = np.array(model.GRID)
TRIM = {"a": 5.0, "b": 400.0, "g2": 1.0, "g3": 1.5, "fit_residual_c": 0.1}


def power_law_points(scale, exponent, currents, step=1.1):
    """Two points a temperature of a ring whose f = scale * I**exponent exactly."""
    return [((current, scale * current**exponent), (current * step, scale * (current * step) ** exponent))
            for current in currents]


def synthetic_sensor(exponent=0.7, scale_ptat=1e10, scale_flat=1e10):
    i_ptat = 2e-6 * (GRID + model.KELVIN) / 300.0
    i_flat = 1.9e-6 * (1 + 0.001 * GRID)
    bias = model.Bias.fit(GRID, i_ptat, i_flat, 1.2)
    ring_ptat = model.Ring.fit(GRID, power_law_points(scale_ptat, exponent, i_ptat), 1.2)
    ring_flat = model.Ring.fit(GRID, power_law_points(scale_flat, exponent, i_flat), 1.2)
    return model.Sensor(bias, ring_ptat, ring_flat), i_ptat, i_flat


def test_a_ring_with_a_known_exponent_gives_a_known_ratio():
    sensor, i_ptat, i_flat = synthetic_sensor(exponent=0.7)
    expected = (i_ptat / i_flat) ** 0.7
    assert sensor.ratio(GRID) == pytest.approx(expected, rel=1e-9)
    assert sensor.ring_ptat.exponent(GRID) == pytest.approx(np.full(len(GRID), 0.7), rel=1e-9)
    # a factor of two in the exponent must show
    doubled, _, _ = synthetic_sensor(exponent=1.4)
    assert doubled.ratio(GRID[0]) == pytest.approx(expected[0] ** 2, rel=1e-9)


def test_unequal_rings_move_the_ratio_their_way():
    equal, _, _ = synthetic_sensor()
    fast_ptat, _, _ = synthetic_sensor(scale_ptat=1.01e10)
    fast_flat, _, _ = synthetic_sensor(scale_flat=1.01e10)
    assert fast_ptat.ratio(25.0) == pytest.approx(equal.ratio(25.0) * 1.01, rel=1e-9)
    assert fast_flat.ratio(25.0) == pytest.approx(equal.ratio(25.0) / 1.01, rel=1e-9)


def test_the_power_law_reaches_between_its_two_currents():
    ring = model.Ring.fit(GRID, power_law_points(3e9, 0.65, np.full(len(GRID), 2e-6)), 1.2)
    assert ring.frequency(2.05e-6, 40.0) == pytest.approx(3e9 * 2.05e-6**0.65, rel=1e-9)


def test_the_ptat_current_is_proportional_to_absolute_temperature():
    bias = model.Bias.fit(GRID, 1e-8 * (GRID + model.KELVIN), np.full(len(GRID), 2e-6), 1.2)
    i_ptat, i_flat = bias.currents(np.array([0.0, 80.0]))
    assert i_ptat == pytest.approx([1e-8 * 273.15, 1e-8 * 353.15], rel=1e-9)
    assert i_flat == pytest.approx([2e-6, 2e-6], rel=1e-9)


def test_supply_terms_act_with_their_sign():
    sensor, _, _ = synthetic_sensor()
    sensor.bias.supply_ptat = 0.01
    base = sensor.ratio(25.0, 1.2)
    assert sensor.ratio(25.0, 1.32) > base > sensor.ratio(25.0, 1.08)
    assert model.supply_sensitivity({1.08: 0.99, 1.2: 1.0, 1.32: 1.01}) == pytest.approx(0.02 / 0.24, rel=1e-9)
    assert model.supply_sensitivity({1.32: 1.0, 1.08: 1.01}) < 0
    with pytest.raises(MeasurementError):
        model.supply_sensitivity({1.2: 1.0})


def test_two_point_trim_recovers_a_and_b():
    # a part whose ratio follows the design's shape exactly, with its own a and b
    part = {**TRIM, "a": 7.5, "b": 380.0}
    temps = model.SPAN
    shape = (temps - part["a"]) / part["b"]
    u = np.array([np.roots([part["g3"], part["g2"], 1.0, -value])[-1].real for value in shape])
    x_at = dict(zip(temps, np.exp(u)))
    trimmed = reading.two_point(TRIM, x_at[0.0], x_at[80.0])
    assert trimmed["a"] == pytest.approx(7.5, abs=1e-6)
    assert trimmed["b"] == pytest.approx(380.0, rel=1e-9)


def test_trimmed_error_of_an_exact_sensor_is_its_quantisation():
    class Exact:
        def code(self, temps, vdd=None, window=model.WINDOW):
            temps = np.asarray(temps, dtype=float)
            shape = (temps - 9.0) / 410.0
            u = np.array([np.roots([TRIM["g3"], TRIM["g2"], 1.0, -value])[-1].real for value in np.atleast_1d(shape)])
            return np.round(np.exp(u) * window).reshape(temps.shape)

    error = model.error_trimmed(Exact(), TRIM)
    assert 0.0 < error < 0.05
    # read with the design's a and b, this part is off by 5 + 400 (T - 9) / 410 - T, worst at 100 C
    assert model.error_untrimmed(Exact(), TRIM) == pytest.approx(100 - 5 - 400 * 91 / 410, abs=0.05)


def test_lsb_of_an_exponential_ratio():
    sensor, _, _ = synthetic_sensor()

    class Steady(model.Sensor):
        def frequencies(self, temp, vdd=None):
            return np.full(np.shape(temp), 40e6), np.full(np.shape(temp), 40e6) / np.exp(0.003 * np.asarray(temp))

    steady = Steady(sensor.bias, sensor.ring_ptat, sensor.ring_flat)
    assert steady.slope(25.0) == pytest.approx(0.003, rel=1e-6)
    assert steady.lsb(25.0) == pytest.approx(1 / (40e6 * 250e-6 * 0.003), rel=1e-6)


def test_agreement_takes_the_worst_in_either_order():
    sensor, _, _ = synthetic_sensor()
    near = {temp: sensor.ratio(temp) for temp in (-20.0, 25.0, 100.0)}
    off = dict(near)
    off[-20.0] *= 1.001
    off[100.0] *= 1.003
    worst = abs(reading.temperature(off[100.0], TRIM) - reading.temperature(near[100.0], TRIM))
    assert model.agreement(sensor, TRIM, near) == pytest.approx(0.0, abs=1e-9)
    assert model.agreement(sensor, TRIM, off) == pytest.approx(worst, rel=1e-9)
    reordered = {100.0: off[100.0], 25.0: off[25.0], -20.0: off[-20.0]}
    assert model.agreement(sensor, TRIM, reordered) == pytest.approx(worst, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.agreement(sensor, TRIM, {})


def test_window_noise_of_white_noise():
    # S(f) averaged over t has variance S**2 / (2 t) when integrated from 0 to infinity
    frequencies = np.geomspace(1.0, 1e9, 200)
    density = np.full(len(frequencies), 1e-6)
    assert model.window_noise(frequencies, density, 250e-6) == pytest.approx(1e-6 / np.sqrt(2 * 250e-6), rel=0.02)
    assert model.window_noise(frequencies, 2 * density, 250e-6) == pytest.approx(2e-6 / np.sqrt(2 * 250e-6), rel=0.02)
    with pytest.raises(MeasurementError):
        model.window_noise(frequencies[::-1], density)
    with pytest.raises(MeasurementError):
        model.window_noise(frequencies, -density)


def test_curves_refuse_bad_points():
    with pytest.raises(MeasurementError):
        model.Curve([25.0, 25.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        model.Curve([25.0, 60.0], [1.0, np.nan])
    with pytest.raises(MeasurementError):
        model.Ring.fit(GRID[:2], [((1e-6, 1e7), (1e-6, 1.1e7)), ((1e-6, 1e7), (1.1e-6, 1.1e7))], 1.2)


class Scripted(Simulator):
    """Answers every deck with the same figures, as a broken or garbled simulation would."""

    def __init__(self, folder, answer):
        super().__init__(folder, "", "")
        self.answer = answer

    def run(self, title, body):
        if isinstance(self.answer, Exception):
            raise self.answer
        return dict(self.answer)


def test_a_frame_without_its_figures_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.frame(Scripted(tmp_path, {"i_ptat_ua": 2.0}), 25.0, 1.2, 1.0, "t", (0.45, 0.45), (0.05, 0.05))
    with pytest.raises(MeasurementError):
        blocks.frame(Scripted(tmp_path, {"i_ptat_ua": 2.0, "i_flat_ua": -1.0, "rail_ptat_v": 0.4, "rail_flat_v": 0.4}),
                     25.0, 1.2, 1.0, "t", (0.45, 0.45), (0.05, 0.05))
    with pytest.raises(MeasurementError):
        blocks.operating_point(Scripted(tmp_path, {"i_ptat_ua": 2.0, "i_flat_ua": 1.9, "drop_ptat_v": 0.05}), 25.0, 1.2)


def test_a_ring_bench_without_its_clock_table_fails(tmp_path):
    answer = {"ptat_a_ua": 2.0, "ptat_b_ua": 2.2, "flat_a_ua": 1.9, "flat_b_ua": 2.1,
              "ptat_a_v": 0.45, "ptat_b_v": 0.46, "flat_a_v": 0.45, "flat_b_v": 0.46}
    with pytest.raises(MeasurementError):
        blocks.rings(Scripted(tmp_path, answer), 25.0, 1.2, (2e-6, 1.9e-6), "t")


def test_the_running_rail_lies_between_the_ring_points():
    points = ((2.0e-6, 6e7, 0.44), (2.2e-6, 6.4e7, 0.46))
    assert blocks.running_rail(points, 2.1e-6) == pytest.approx(0.45)
    assert blocks.running_rail(points, 2.0e-6) == pytest.approx(0.44)


def test_the_command_fails_without_a_figure_when_a_simulation_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(model.Simulator, "run", lambda self, title, body: (_ for _ in ()).throw(MeasurementError("ngspice failed")))
    assert model.main([]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "ngspice failed" in captured.err


def test_the_command_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert " = " not in capsys.readouterr().out
