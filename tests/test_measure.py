"""Known-answer tests of the bench measurements."""

import json

import numpy as np
import pytest

from tsense import measure, reading
from tsense.waveform import MeasurementError, frequency, ratio, read_table, read_values, rising_edges


def square(time, frequency_hz, delay=0.0, vdd=1.2, edge=50e-12):
    """A clock with linear edges of the given length, high for the first half period."""
    phase = ((time - delay) * frequency_hz) % 1.0
    period = 1.0 / frequency_hz
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase * period - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_rising_edges_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert rising_edges(time, value, 0.25) == pytest.approx([0.25, 2.25])


def test_falling_edges_are_not_counted():
    time = np.linspace(0, 1e-6, 20001)
    clock = square(time, 20e6, delay=3e-9)
    edges = rising_edges(time, clock, 0.6)
    assert edges[0] == pytest.approx(3e-9 + 25e-12, abs=1e-12)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 50e-9), abs=1e-12)


def test_frequency_of_a_known_clock():
    time = np.linspace(0, 2e-6, 200001)
    edges = rising_edges(time, square(time, 50e6), 0.6)
    assert frequency(edges, 0.1e-6, 1.9e-6) == pytest.approx(50e6, rel=1e-6)


def test_frequency_needs_edges():
    with pytest.raises(MeasurementError):
        frequency(np.array([1e-9, 2e-9]), 0, 1)


def test_ratio_is_ptat_over_flat():
    time = np.linspace(0, 2e-6, 400001)
    table = {"time": time, "p": square(time, 50e6), "f": square(time, 40e6, delay=7e-9)}
    x, f_ptat, f_flat = ratio(table, "p", "f", 0.6, 0.05e-6, 1.95e-6)
    assert x == pytest.approx(1.25, rel=1e-5)
    x_swapped, _, _ = ratio(table, "f", "p", 0.6, 0.05e-6, 1.95e-6)
    assert x_swapped == pytest.approx(0.8, rel=1e-5)


def test_ratio_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 1001)
    table = {"time": time, "p": square(time, 50e6), "f": square(time, 40e6)}
    with pytest.raises(MeasurementError):
        ratio(table, "p", "f", 0.6, 0.0, 2e-6)


def test_read_table_rejects_garbled_files(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    path.write_text("time v(a)\n0 1\n1e-9 zz\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    path.write_text("0 1\n1 2\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "missing.dat")


def test_read_values_rejects_unparsed_lines(tmp_path):
    path = tmp_path / "bench.values"
    path.write_text("runs 1\nvdd1 1.2\n")
    assert read_values(path) == {"runs": 1.0, "vdd1": 1.2}
    path.write_text("runs 1\nvdd1\n")
    with pytest.raises(MeasurementError):
        read_values(path)


def test_fit_recovers_a_cubic_in_ln_x():
    x = np.linspace(0.8, 1.4, 7)
    u = np.log(x)
    temps = 40 + 450 * (u - 0.3 * u**2 + 0.8 * u**3)
    trim = reading.fit(temps, x)
    assert (trim["a"], trim["b"], trim["g2"], trim["g3"]) == pytest.approx((40, 450, -0.3, 0.8), rel=1e-9, abs=1e-7)
    assert reading.temperature(x, trim) == pytest.approx(temps)
    with pytest.raises(MeasurementError):
        reading.fit(temps, np.ones_like(x))
    with pytest.raises(MeasurementError):
        reading.fit(temps[::-1], x[::-1] * -1)


def test_two_point_trim_passes_through_both_points():
    design = {"a": 40.0, "b": 450.0, "g2": -0.3, "g3": 0.8}
    trim = reading.two_point(design, 0.9, 1.1)
    assert reading.temperature(0.9, trim) == pytest.approx(0.0)
    assert reading.temperature(1.1, trim) == pytest.approx(80.0)
    assert (trim["g2"], trim["g3"]) == (design["g2"], design["g3"])


def test_two_point_trim_recovers_a_shifted_part():
    design = {"a": 40.0, "b": 450.0, "g2": -0.3, "g3": 0.8}
    part = {**design, "a": 35.0, "b": 470.0}
    temps = np.array([0.0, 80.0])
    ratios = [float(np.exp(np.interp(t, [reading.temperature(r, part) for r in np.linspace(0.7, 1.5, 801)],
                                       np.log(np.linspace(0.7, 1.5, 801))))) for t in temps]
    trim = reading.two_point(design, *ratios)
    assert (trim["a"], trim["b"]) == pytest.approx((35.0, 470.0), rel=1e-4, abs=1e-3)


def test_load_refuses_a_trim_without_its_shape(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text(json.dumps({"a": 1.0, "b": 2.0, "c": 3.0}))
    with pytest.raises(MeasurementError):
        reading.load(path)
    path.write_text("{not json")
    with pytest.raises(MeasurementError):
        reading.load(path)


def write_bench(folder, bench, frequencies, supplies, extra=""):
    lines = [f"runs {len(frequencies)}"]
    time = np.linspace(0, 1.2e-6, 240001)
    for index, ((f_ptat, f_flat), vdd) in enumerate(zip(frequencies, supplies), start=1):
        write_table(folder / f"{bench}{index}.dat", {
            "time": time,
            "v(clk_ptat)": square(time, f_ptat, vdd=vdd),
            "v(clk_flat)": square(time, f_flat, delay=3e-9, vdd=vdd),
        })
        lines += [f"vdd{index} {vdd}", f"start{index} 0.1e-6", f"stop{index} 1.1e-6"]
    (folder / f"{bench}.values").write_text("\n".join(lines) + "\n" + extra)


TRIM = {"a": 25.0, "b": 400.0, "g2": 0.0, "g3": 0.0}


def test_supply_shift_is_the_spread_in_either_order(tmp_path):
    for order in ([(50e6, 40e6), (50.5e6, 40e6)], [(50.5e6, 40e6), (50e6, 40e6)]):
        write_bench(tmp_path, "supply", order, [1.08, 1.32])
        values, found = measure.runs(tmp_path, "supply")
        figures = measure.supply(values, found, TRIM, 25.0)
        assert figures["shift_c"] == pytest.approx(400 * np.log(1.01), rel=1e-4)
        assert figures["ptat_min_mhz"] == pytest.approx(50.0, rel=1e-5)


def test_ripple_shift_in_either_order(tmp_path):
    for order in ([(50e6, 40e6), (50e6, 40.4e6)], [(50e6, 40.4e6), (50e6, 40e6)]):
        write_bench(tmp_path, "ripple", order, [1.2, 1.2])
        values, found = measure.runs(tmp_path, "ripple")
        shift = measure.ripple(values, found, TRIM, 25.0)["shift_c"]
        assert shift == pytest.approx(400 * np.log(40.4 / 40), rel=1e-4)


def test_conversion_figures(tmp_path):
    write_bench(tmp_path, "conversion", [(50e6, 40e6)], [1.2], "window 200\ncode 249\ndone 1\ntimeout 0\n")
    values, found = measure.runs(tmp_path, "conversion")
    figures = measure.conversion(values, found, TRIM, 100.0)
    assert figures["x_ratio"] == pytest.approx(1.25, rel=1e-5)
    assert figures["count_error"] == pytest.approx(1.0, abs=0.01)
    assert figures["reading_c"] == pytest.approx(25 + 400 * np.log(1.25), abs=0.01)
    assert figures["error_c"] == pytest.approx(25 + 400 * np.log(1.25) - 100, abs=0.01)


def test_conversion_that_timed_out_fails(tmp_path):
    write_bench(tmp_path, "conversion", [(50e6, 40e6)], [1.2], "window 200\ncode 3\ndone 1\ntimeout 1\n")
    values, found = measure.runs(tmp_path, "conversion")
    with pytest.raises(MeasurementError):
        measure.conversion(values, found, TRIM, 25.0)


def test_macro_reading_in_either_direction(tmp_path):
    for temp, error in ((100.0, 25 + 400 * np.log(1.25) - 100), (150.0, 150 - 25 - 400 * np.log(1.25))):
        write_bench(tmp_path, "macro", [(50e6, 40e6)], [1.2])
        values, found = measure.runs(tmp_path, "macro")
        figures = measure.macro(values, found, TRIM, temp)
        assert figures["x_ratio"] == pytest.approx(1.25, rel=1e-5)
        assert figures["reading_c"] == pytest.approx(25 + 400 * np.log(1.25), abs=0.01)
        assert figures["error_c"] == pytest.approx(error, abs=0.01)


def test_macro_needs_one_run(tmp_path):
    write_bench(tmp_path, "macro", [(50e6, 40e6), (50e6, 40e6)], [1.2, 1.2])
    values, found = measure.runs(tmp_path, "macro")
    with pytest.raises(MeasurementError):
        measure.macro(values, found, TRIM, 25.0)
    (tmp_path / "macro1.dat").write_text("time v(clk_ptat)\n0 garbled\n")
    with pytest.raises(MeasurementError):
        measure.runs(tmp_path, "macro")


def test_main_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert measure.main(["supply"]) == 1
    assert "shift_c" not in capsys.readouterr().out
    write_bench(tmp_path, "supply", [(50e6, 40e6), (50e6, 40e6)], [1.08, 1.32])
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert measure.main(["supply"]) == 1
    assert measure.main(["nonsense"]) == 2


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    trim = tmp_path / "trim.json"
    trim.write_text(json.dumps(TRIM))
    monkeypatch.setattr(measure, "TRIM", trim)
    write_bench(tmp_path, "supply", [(50e6, 40e6), (50.5e6, 40e6)], [1.08, 1.32])
    assert measure.main(["supply"]) == 0
    assert f"shift_c = {400 * np.log(1.01):.4g}" in capsys.readouterr().out


def psrr_means(ptat=(1.0e-6, 0.001), flat=(1.2e-6, -0.0005), supplies=(1.08, 1.32)):
    """Window means of a settled run: each ring's low-end current and its fractional move to the high end."""
    means = {"low_vdd": supplies[0], "high_vdd": supplies[1]}
    for ring, (current, move) in (("ptat", ptat), ("flat", flat)):
        ends = {"low": current, "high": current * (1 + move / 2) / (1 - move / 2)}
        for end, value in ends.items():
            for window in "ab":
                means[f"{end}_{ring}_copy_{window}"] = value
                means[f"{end}_{ring}_meter_{window}"] = value
    return means


def write_means(path, means):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in means.items()))


def test_psrr_known_answer():
    figures, notes = measure.psrr(psrr_means())
    assert figures["ptat_dc_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["flat_dc_db"] == pytest.approx(52.04, abs=0.01)
    assert figures["ptat_move_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["flat_move_pct"] == pytest.approx(-0.05, rel=1e-6)
    assert figures["move_difference_pct"] == pytest.approx(0.15, rel=1e-6)
    assert len(notes) == 4


def test_psrr_needs_a_low_and_a_high_end():
    with pytest.raises(MeasurementError):
        measure.psrr(psrr_means(supplies=(1.32, 1.08)))


def test_psrr_fails_on_windows_or_meters_that_disagree():
    for name in ("low_ptat_copy_b", "high_flat_meter_b", "low_flat_meter_a", "high_ptat_copy_a"):
        for error in (2e-4, -2e-4):
            means = psrr_means()
            means[name] *= 1 + error
            with pytest.raises(MeasurementError):
                measure.psrr(means)
    means = psrr_means()
    means["low_ptat_meter_a"] *= 1 + 0.5e-4
    assert measure.psrr(means)[0]["ptat_dc_db"] == pytest.approx(46.02, abs=0.01)


def test_psrr_fails_without_its_means(tmp_path):
    means = psrr_means()
    del means["high_flat_meter_b"]
    with pytest.raises(MeasurementError):
        measure.psrr(means)
    path = tmp_path / "psrr.values"
    with pytest.raises(MeasurementError):
        measure.read_means(path)
    path.write_text("low_vdd = 1.08\nlow_ptat_copy_a 1e-6\n")
    with pytest.raises(MeasurementError):
        measure.read_means(path)
    path.write_text("low_vdd = 1.08\nlow_ptat_copy_a = nan\n")
    with pytest.raises(MeasurementError):
        measure.read_means(path)
    path.write_text("")
    with pytest.raises(MeasurementError):
        measure.read_means(path)


def test_psrr_main_prints_figures_only_when_settled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["psrr"]) == 1
    write_means(tmp_path / "psrr.values", psrr_means())
    assert measure.main(["psrr"]) == 0
    out = capsys.readouterr().out
    assert "ptat_dc_db = 46.02" in out and "flat_move_pct = -0.05" in out
    means = psrr_means()
    means["high_ptat_copy_b"] *= 1.0003
    write_means(tmp_path / "psrr.values", means)
    assert measure.main(["psrr"]) == 1
    assert "_dc_db" not in capsys.readouterr().out
