"""Tests of tools/plots.py on synthetic records and small tables."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plots  # noqa: E402

CASES = Path(__file__).parent / "cases" / "plots"
VDD = 3.3
TAU = 50e-9


# a settle record: the switch starts to close 20 ns into every microsecond and to open at 470 ns

def sampled_record(periods=6, vdd=VDD):
    """Gates with 2 ns edges on a 1 ns record that steps at 10 ps through each edge, as ngspice's does."""
    edges = [start + period * 1e-6 for period in range(periods) for start in (20e-9, 470e-9)]
    fine = [edge + np.arange(-1e-9, 3e-9, 10e-12) for edge in edges]
    time = np.unique(np.round(np.concatenate([np.arange(0, periods * 1e-6 + 0.5e-9, 1e-9)] + fine), 14))
    phase = time - np.floor(time / 1e-6 + 1e-9) * 1e-6
    rise = np.clip((phase - 20e-9) / 2e-9, 0, 1)
    fall = np.clip((472e-9 - phase) / 2e-9, 0, 1)
    gate = vdd * np.minimum(rise, fall)
    return time, gate, vdd - gate


def kicked(time, amplitude, final):
    """A decay of amplitude(k) towards final(k), from 1 ns after the gates of period k start to move."""
    period = np.floor((time - 20.5e-9) / 1e-6)
    since = time - 21e-9 - period * 1e-6
    signal = final(period) + amplitude(period) * np.exp(-np.clip(since, 0, None) / TAU)
    return np.where(period < 0, final(-1), signal)


def refp_like(time):
    # each kick larger than the one before and each final value 1 mV higher, so a wrong kick or a
    # wrong reference shows
    return kicked(time, lambda k: -(0.3 + 0.1 * k), lambda k: 1.1 + 1e-3 * k)


def refn_like(time):
    return kicked(time, lambda k: 0.2, lambda k: 0.7 - 1e-3 * k)


# kick alignment

def test_last_kick_takes_the_second_last_closing():
    time, gate, gate_b = sampled_record()
    after, opening, (refp, refn) = plots.last_kick(time, gate, gate_b, VDD, [refp_like(time), refn_like(time)])
    # the last four periods hold closings at 2.02, 3.02, 4.02 and 5.02 us: the kick is the one at 4.02 us
    assert after[0] == pytest.approx(0, abs=1e-15)
    assert after[-1] == pytest.approx(900e-9, abs=1.1e-9)
    assert opening == pytest.approx(450e-9, abs=1.1e-9)
    # the output still holds the value it settled to before the kick, 1 mV from the next one
    assert refp[0] == pytest.approx(-1e-3, abs=1e-6)
    assert refn[0] == pytest.approx(1e-3, abs=1e-6)
    at_1ns = np.searchsorted(after, 1e-9 + 1e-13)
    assert refp[at_1ns] == pytest.approx(-0.7, rel=1e-3)
    assert refn[at_1ns] == pytest.approx(0.2, rel=1e-3)


def test_last_kick_deviation_has_its_sign_and_scale():
    time, gate, gate_b = sampled_record()
    after, _, (refp, refn) = plots.last_kick(time, gate, gate_b, VDD, [refp_like(time), refn_like(time)])
    at_100ns = np.searchsorted(after, 100e-9 - 1e-13)
    assert after[at_100ns] == pytest.approx(100e-9, abs=1e-12)
    assert refp[at_100ns] == pytest.approx(-0.7 * math.exp(-99e-9 / TAU), rel=1e-3)
    assert refn[at_100ns] == pytest.approx(0.2 * math.exp(-99e-9 / TAU), rel=1e-3)


def test_last_kick_settles_to_the_value_before_the_next_kick():
    time, gate, gate_b = sampled_record()
    after, _, (refp, refn) = plots.last_kick(time, gate, gate_b, VDD, [refp_like(time), refn_like(time)])
    # the final values step by 1 mV each period, so the value before this kick would leave 1 mV here
    late = after >= 800e-9
    assert np.abs(refp[late]).max() < 1e-6
    assert np.abs(refn[late]).max() < 1e-6


def test_last_kick_needs_two_kicks():
    time, gate, gate_b = sampled_record(periods=6)
    gate[time > 3e-6], gate_b[time > 3e-6] = 0.0, VDD
    with pytest.raises(plots.PlotError, match="fewer than two"):
        plots.last_kick(time, gate, gate_b, VDD, [refp_like(time)])


# computed values

def test_model_difference_is_model_minus_macro_in_mv():
    assert plots.difference_mv([1.2005, 1.1990], [1.2000, 1.2000]) == pytest.approx([0.5, -1.0])


def test_supply_spread_is_taken_at_each_temperature():
    temperature = np.array([-40.0, 40.0, 125.0])
    low = (temperature, np.array([1.1940, 1.1950, 1.1960]))
    high = (temperature, np.array([1.1942, 1.1949, 1.1965]))
    # 0.5 mV at 125 C, not the 2.5 mV between the extremes of the two sweeps
    assert plots.supply_spread([low, high]) == pytest.approx(0.5e-3)
    assert plots.supply_spread([high, low]) == pytest.approx(0.5e-3)
    with pytest.raises(plots.PlotError):
        plots.supply_spread([low, (temperature[:2], high[1][:2])])


def test_cell_size_is_width_by_height():
    assert plots.cell_size([0.95, 0.0, 324.0, 472.04]) == "323 um x 472 um"


def test_port_labels_that_would_overprint_are_joined():
    labels = [{"text": "VSS", "x": 9.7, "y": 326.6}, {"text": "VDD", "x": 4.3, "y": 404.2},
              {"text": "VBG", "x": 2.0, "y": 403.5}, {"text": "IREF", "x": 1.1, "y": 196.7}]
    assert plots.port_labels(labels) == [("VDD, VBG", 2.0, 404.2), ("VSS", 9.7, 326.6), ("IREF", 1.1, 196.7)]


# a recorded run

def recorded_run(folder, benches=("tc", "psrr", "noise", "settle"), model=()):
    spec = folder / "run" / "spec"
    points = {"tc": ([f"{corner}_vdd_{supply}" for corner in plots.CORNERS for supply in plots.SUPPLIES], "tc_cold.dat"),
              "psrr": ([f"{corner}_rng_{wide}" for corner in plots.CORNERS for wide in plots.SPANS], "psrr.dat"),
              "noise": ([f"{corner}_temp_125" for corner in plots.CORNERS], "noise.dat")}
    for bench in benches:
        if bench == "settle":
            continue
        names, data = points[bench]
        for point in names:
            (spec / bench / point).mkdir(parents=True)
            shutil.copy(CASES / data, spec / bench / point / data)
            if bench == "tc":
                shutil.copy(CASES / "tc_hot.dat", spec / bench / point / "tc_hot.dat")
            if bench == "noise":
                for span_data in plots.SPAN_TABLES.values():
                    shutil.copy(CASES / "noise_span.dat", spec / bench / point / span_data)
    if "settle" in benches:
        for corner, vdd in plots.CORNERS.items():
            time, gate, gate_b = sampled_record(vdd=vdd)
            columns = np.column_stack([time, gate, gate_b, refp_like(time), refn_like(time), np.zeros_like(time)])
            for wide in plots.SPANS:
                (spec / "settle" / f"{corner}_rng_{wide}").mkdir(parents=True)
                np.savetxt(spec / "settle" / f"{corner}_rng_{wide}" / "sampled.dat", columns, fmt="%.10e",
                           header="time v(phi1_gate) v(phi1_gate_b) v(refp) v(refn) i(vsense)", comments="")
    for corner in model:
        (spec / "model" / corner).mkdir(parents=True)
        for data in ("model.dat", "model_psrr.dat", "model_noise.dat", "model_reference_noise.dat"):
            shutil.copy(CASES / data, spec / "model" / corner / data)
    output = folder / "plots"
    output.mkdir()
    return spec, output


def test_missing_tc_point_fails_and_draws_nothing(tmp_path):
    spec, output = recorded_run(tmp_path, benches=("tc",))
    shutil.rmtree(spec / "tc" / "ss_cold_vdd_2.97")
    with pytest.raises(plots.PlotError, match="ss_cold_vdd_2.97"):
        plots.vref_against_temperature(spec, output, "test run")
    assert not list(output.iterdir())


def test_run_with_no_settle_records_fails(tmp_path, capsys):
    spec, output = recorded_run(tmp_path, benches=("tc", "psrr", "noise"))
    assert plots.run([str(spec.parent), str(output), "--label", "test run"]) == 1
    assert "settling: no sampled.dat" in capsys.readouterr().err
    assert not (output / "settle.png").exists()


def test_run_draws_every_plot_of_a_whole_run(tmp_path, capsys):
    spec, output = recorded_run(tmp_path, model=plots.CORNERS)
    (spec / "main" / "tt").mkdir(parents=True)
    time, gate, gate_b = sampled_record()
    levels = [np.full_like(time, level) for level in (1.2, 0.9, 1.1, 0.7, 0.95)]
    columns = np.column_stack([time, gate, gate_b] + levels)
    np.savetxt(spec / "main" / "tt" / "main.dat", columns, fmt="%.10e", comments="",
               header="time v(phi1_gate) v(phi1_gate_b) v(vref) v(agnd) v(refp) v(refn) v(tout)")
    arguments = [str(spec.parent), str(output), "--label", "test run", "--layout", str(CASES / "layout.json")]
    assert plots.run(arguments) == 0
    drawn = sorted(path.name for path in output.iterdir())
    assert drawn == ["core_layout.png", "main.png", "refp_psrr.png", "settle.png", "span_noise.png", "tout.png",
                     "vref_model.png", "vref_noise.png", "vref_tc.png"]
    assert all((output / name).stat().st_size < 100e3 for name in drawn)
    assert "not found" not in capsys.readouterr().out


def test_model_curves_are_optional(tmp_path, capsys):
    spec, output = recorded_run(tmp_path, benches=("psrr", "noise"))
    plots.refp_rejection(spec, output, "test run")
    plots.vref_noise(spec, output, "test run")
    printed = capsys.readouterr().out
    assert "model PSRR curve not found" in printed and "model noise curve not found" in printed
    assert (output / "refp_psrr.png").is_file() and (output / "vref_noise.png").is_file()


def test_span_noise_needs_both_ranges_at_every_corner(tmp_path):
    spec, output = recorded_run(tmp_path, benches=("noise",))
    (spec / "noise" / "ff_hot_temp_125" / "noise_span_wide.dat").unlink()
    with pytest.raises(plots.PlotError, match="ff_hot_temp_125"):
        plots.span_noise(spec, output, "test run")
    assert not list(output.iterdir())


def test_no_model_dat_is_reported_and_skipped(tmp_path, capsys):
    spec, output = recorded_run(tmp_path, benches=())
    plots.model_plots(spec, output, "test run")
    assert capsys.readouterr().out.strip() == (f"no model.dat under {spec.parent}: tout.png and vref_model.png "
                                               "not drawn")
    assert not list(output.iterdir())


def test_model_dat_at_one_corner_only_fails(tmp_path):
    spec, output = recorded_run(tmp_path, benches=(), model=("tt",))
    with pytest.raises(plots.PlotError, match="ss_cold, ff_hot"):
        plots.model_plots(spec, output, "test run")
    assert not list(output.iterdir())


def test_garbled_model_dat_fails(tmp_path):
    spec, output = recorded_run(tmp_path, benches=(), model=plots.CORNERS)
    shutil.copy(CASES / "garbled_model.dat", spec / "model" / "ss_cold" / "model.dat")
    with pytest.raises(plots.PlotError):
        plots.model_plots(spec, output, "test run")
    assert not list(output.iterdir())


def test_missing_layout_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.core_layout(tmp_path / "core_layout.json", tmp_path, "test run")
    assert not list(tmp_path.iterdir())


def test_tc_curve_drops_each_sweeps_first_point_and_merges_them(tmp_path):
    shutil.copy(CASES / "tc_cold.dat", tmp_path / "tc_cold.dat")
    shutil.copy(CASES / "tc_hot.dat", tmp_path / "tc_hot.dat")
    temperature, vref = plots.tc_curve(tmp_path)
    assert list(temperature) == [-40, 25, 40, 125]
    assert list(vref) == pytest.approx([1.19455, 1.19588, 1.19548, 1.19512])
    (tmp_path / "tc_hot.dat").unlink()
    with pytest.raises(plots.PlotError, match="tc_hot.dat"):
        plots.tc_curve(tmp_path)
