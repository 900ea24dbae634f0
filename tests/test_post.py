import numpy as np
import pytest
from scipy.optimize import brentq

from paitra import post
from paitra.ports import nominal_outputs


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def sampling_gate(time, vdd):
    phase = (time % 1e-6) / 1e-6
    return np.where((phase > 0.01) & (phase < 0.49), vdd, 0.0)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_RNG", "1")
    (tmp_path / "alive.dat").write_text("vbg_v supply_ua\n1.2001 133.6\n")
    write_dc(tmp_path)
    return tmp_path


DC_COLUMNS = ["v-sweep", "v(vref)", "v(xdut.vbg)", "i(vsense)"]


def write_dc(folder, vref=(1.198010, 1.198012, 1.198013), supply=(3.28, 3.29, 3.30), vbg=1.2, current=120e-6):
    write_table(folder / "dc.dat", DC_COLUMNS,
                [np.array(supply), np.array(vref), np.full(len(supply), vbg), np.full(len(supply), current)])


def write_main(folder, vref_scale=1.0, refn_scale_wide=1.0, vbg_start=1.2):
    time = np.linspace(0, 60e-6, 60 * 200 + 1)
    wide = time >= 30e-6
    narrow_values, wide_values = nominal_outputs(0, 27), nominal_outputs(1, 27)
    columns = {name: np.where(wide, wide_values[name], narrow_values[name]) for name in ("vref", "agnd", "refp", "refn", "tout")}
    columns["vref"] = columns["vref"] * vref_scale
    columns["refn"] = np.where(wide, columns["refn"] * refn_scale_wide, columns["refn"])
    columns["xdut.vbg"] = np.where(time < 1e-6, vbg_start, 1.2)
    names = ["time", "v(phi1_gate)", "v(phi1_gate_b)"] + [f"v({name})" for name in columns] + ["i(vsense)"]
    gate = sampling_gate(time, 3.3)
    write_table(folder / "main.dat", names, [time, gate, 3.3 - gate, *columns.values(), np.full_like(time, 120e-6)])


def figures(capsys):
    return {name.strip(): value.strip() for name, value in
            (line.split("=", 1) for line in capsys.readouterr().out.splitlines() if "=" in line and not line.startswith("#"))}


def test_main_reads_nominal_outputs_as_no_error(corner, capsys):
    write_main(corner)
    assert post.run(["main", "--toggle", "30e-6", "--stop", "60e-6"]) == 0
    assert float(figures(capsys)["err_pct"]) == pytest.approx(0, abs=1e-3)


def test_main_finds_the_worst_output_in_either_window(corner, capsys):
    write_main(corner, vref_scale=1.02)
    post.run(["main", "--toggle", "30e-6", "--stop", "60e-6"])
    assert float(figures(capsys)["err_pct"]) == pytest.approx(2.0, abs=1e-3)
    # REFN 4% low in the wide range only: its span then reads 0.02 / 0.8 = 2.5% high
    write_main(corner, vref_scale=1.01, refn_scale_wide=0.96)
    post.run(["main", "--toggle", "30e-6", "--stop", "60e-6"])
    found = figures(capsys)
    assert float(found["err_pct"]) == pytest.approx(4.0, abs=1e-3)
    assert float(found["span_wide_v"]) == pytest.approx(0.82, abs=1e-6)


def test_main_refuses_a_run_that_starts_with_the_bandgap_off(corner, capsys):
    write_main(corner, vbg_start=0.02)
    assert post.run(["main", "--toggle", "30e-6", "--stop", "60e-6"]) == 1
    assert "not the powered-up macro" in capsys.readouterr().err


def test_main_fails_on_a_missing_or_garbled_record(corner, capsys):
    assert post.run(["main", "--toggle", "30e-6", "--stop", "60e-6"]) == 1
    (corner / "main.dat").write_text("time v(phi1_gate)\n0 garbage\n1 2\n")
    assert post.run(["main", "--toggle", "30e-6", "--stop", "60e-6"]) == 1
    assert "error:" in capsys.readouterr().err


SAMPLED_COLUMNS = ["time", "v(phi1_gate)", "v(phi1_gate_b)", "v(refp)", "v(refn)", "v(xdut.vbg)", "i(vsense)"]


def write_sampled(folder, time, gate, gate_b, refp, refn, current=None, vbg=None):
    current = np.full_like(time, 100e-6) if current is None else current
    vbg = np.full_like(time, 1.2) if vbg is None else vbg
    write_table(folder / "sampled.dat", SAMPLED_COLUMNS, [time, gate, gate_b, refp, refn, vbg, current])


def test_sampled_measures_the_last_kick(corner, capsys):
    time = np.linspace(0, 5e-6, 50001)
    since = (time % 1e-6) - 10e-9
    kick = np.where(since >= 0, np.exp(-since / 40e-9), 0.0)
    refp = 1.3 - 0.3 * kick
    refn = 0.5 + 0.1 * np.where(since >= 0, np.exp(-since / 80e-9), 0.0)
    gate = sampling_gate(time, 3.3)
    write_sampled(corner, time, gate, 3.3 - gate, refp, refn)
    assert post.run(["sampled", "--window", "4e-6"]) == 0
    found = figures(capsys)
    band = 0.8 / 2048
    # the gate crosses half supply a little after the 10 ns edge of the sampled square wave
    assert float(found["refp_ns"]) == pytest.approx(40 * np.log(0.3 / band), abs=1.5)
    assert float(found["refn_ns"]) == pytest.approx(80 * np.log(0.1 / band), abs=1.5)
    assert float(found["total_ua"]) == pytest.approx(100.0, abs=1e-3)


def test_sampled_takes_the_band_of_the_range(corner, capsys, monkeypatch):
    # the same REFN record settles later against the 0.4 V range's narrower band
    monkeypatch.setenv("SIGNOFF_RNG", "0")
    time = np.linspace(0, 5e-6, 50001)
    since = (time % 1e-6) - 10e-9
    refn = 0.7 + 0.1 * np.where(since >= 0, np.exp(-since / 60e-9), 0.0)
    gate = sampling_gate(time, 3.3)
    write_sampled(corner, time, gate, 3.3 - gate, np.full_like(time, 1.1), refn)
    assert post.run(["sampled", "--window", "4e-6"]) == 0
    assert float(figures(capsys)["refn_ns"]) == pytest.approx(60 * np.log(0.1 / (0.4 / 2048)), abs=1.5)


def test_sampled_ignores_the_switch_injection_after_the_opening(corner, capsys):
    time = np.linspace(0, 5e-6, 500001)
    phase = time % 1e-6
    # gate with a 2 ns fall from 480 ns, and an injection spike that starts as it leaves the rail
    gate = np.where(phase < 10e-9, 0.0, np.clip(3.3 * (482e-9 - phase) / 2e-9, 0.0, 3.3))
    since = phase - 10e-9
    refp = 1.3 - 0.3 * np.where(since >= 0, np.exp(-since / 40e-9), 0.0)
    refp = refp - 5e-3 * ((phase > 480.3e-9) & (phase < 486e-9))
    write_sampled(corner, time, gate, 3.3 - gate, refp, np.full_like(time, 0.5))
    assert post.run(["sampled", "--window", "4e-6"]) == 0
    found = figures(capsys)
    assert float(found["refp_ns"]) == pytest.approx(40 * np.log(0.3 / (0.8 / 2048)), abs=1.5)
    assert float(found["refn_ns"]) == 0


def test_sampled_ignores_the_gates_before_sampling(corner, capsys):
    time = np.linspace(0, 10e-6, 100001)
    since = (time % 1e-6) - 10e-9
    sampling = time >= 5e-6
    gate = np.where(sampling, sampling_gate(time, 3.3), 0.0)
    # before sampling the PMOS gate follows a supply ramp up, with no NMOS edge beside it
    gate_b = np.where(sampling, 3.3 - gate, np.minimum(3.3, time / 2e-6 * 3.3))
    refp = 1.3 - 0.3 * np.where(sampling & (since >= 0), np.exp(-since / 40e-9), 0.0)
    write_sampled(corner, time, gate, gate_b, refp, np.full_like(time, 0.5))
    assert post.run(["sampled", "--window", "4e-6"]) == 0
    assert float(figures(capsys)["refp_ns"]) == pytest.approx(40 * np.log(0.3 / (0.8 / 2048)), abs=1.5)


def test_sampled_averages_the_supply_current_over_its_window(corner, capsys):
    time = np.linspace(0, 30e-6, 30001)
    gate = sampling_gate(time, 3.3)
    # 150 uA while phase 1 is high (48% of the period), 100 uA otherwise; 30 uA more before the window
    current = 100e-6 + 50e-6 * (gate > 1.65) + 30e-6 * (time < 20e-6)
    write_sampled(corner, time, gate, 3.3 - gate, np.full_like(time, 1.3), np.full_like(time, 0.5), current)
    assert post.run(["sampled", "--window", "10e-6"]) == 0
    assert float(figures(capsys)["total_ua"]) == pytest.approx(124.0, abs=0.2)
    assert post.run(["sampled", "--window", "40e-6"]) == 1


def test_sampled_refuses_a_record_that_is_not_the_powered_macro(corner, capsys):
    time = np.linspace(0, 5e-6, 50001)
    gate = sampling_gate(time, 3.3)
    flat = np.full_like(time, 1.3)
    # the bandgap off at the start, as a transient operating point can leave it
    vbg = np.where(time < 1e-6, 0.05, 1.2)
    write_sampled(corner, time, gate, 3.3 - gate, flat, flat - 0.8, vbg=vbg)
    assert post.run(["sampled", "--window", "4e-6"]) == 1
    write_sampled(corner, time, gate, 3.3 - gate, flat, flat - 0.8, current=np.full_like(time, 1e-9))
    assert post.run(["sampled", "--window", "4e-6"]) == 1
    assert "not the powered-up macro" in capsys.readouterr().err


def test_sampled_fails_on_a_missing_or_garbled_record(corner, capsys):
    assert post.run(["sampled"]) == 1
    (corner / "sampled.dat").write_text(" ".join(SAMPLED_COLUMNS) + "\n0 0 3.3 1.3 0.5 1.2 x\n")
    assert post.run(["sampled"]) == 1


def test_stab_margin_from_two_runs(corner, capsys):
    frequency = np.logspace(0, 9, 181)
    loop = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e7))
    # unilateral probe point: the returned voltage is -T times the drive, and no current flows forward
    write_table(corner / "loop_voltage.dat", ["frequency", "frequency", "loop_return", "loop_return", "loop_drive", "loop_drive"],
                [frequency, 0 * frequency, (-loop).real, (-loop).imag, np.ones_like(frequency), 0 * frequency])
    write_table(corner / "loop_current.dat", ["frequency", "frequency", "i_probe", "i_probe"],
                [frequency, 0 * frequency, np.full_like(frequency, 1e-12), 0 * frequency])
    assert post.run(["stab"]) == 0
    crossover = brentq(lambda f: abs(1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e7))) - 1, 1e5, 1e9)
    expected = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 1e7))
    assert float(figures(capsys)["pm_deg"]) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("row", ["0.0019 0.0000095", "1.2001 3.1", "0.88 120", "1.2 nan", "1.2"])
def test_static_benches_refuse_a_dead_operating_point(corner, row):
    (corner / "alive.dat").write_text("vbg_v supply_ua\n" + row + "\n")
    with pytest.raises(post.measure.MeasureError):
        post.check_alive()


def test_static_benches_need_the_operating_point(corner):
    post.check_alive()
    (corner / "alive.dat").unlink()
    with pytest.raises(post.measure.MeasureError):
        post.check_alive()


def test_dc_accepts_the_powered_macro_at_the_corner_supply(corner):
    assert post.run(["dc"]) == 0


@pytest.mark.parametrize("last", [1.198043, 1.197983])
def test_dc_refuses_a_sweep_still_moving(corner, capsys, last):
    write_dc(corner, vref=(1.198010, 1.198013, last))
    assert post.run(["dc"]) == 1
    assert "30.0 uV" in capsys.readouterr().err


@pytest.mark.parametrize("changes", [{"supply": (3.27, 3.28, 3.29)}, {"vbg": 0.03}, {"current": 2e-9}, {"vbg": 1.4}])
def test_dc_refuses_another_supply_or_a_dead_macro(corner, capsys, changes):
    write_dc(corner, **changes)
    assert post.run(["dc"]) == 1
    assert "error:" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "v-sweep v(vref) v(xdut.vbg) i(vsense)\n3.3 1.198 1.2 1e-4\n",
                                  "v-sweep v(vref) v(xdut.vbg) i(vsense)\n3.29 1.198 1.2 1e-4\n3.3 nan 1.2 1e-4\n",
                                  "v-sweep v(vref)\n3.29 1.198\n3.3 1.198\n"])
def test_dc_needs_a_whole_sweep(corner, text):
    path = corner / "dc.dat"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert post.run(["dc"]) == 1


COLD_SWEEP = np.arange(30.0, -45.0, -5.0)
HOT_SWEEP = np.arange(20.0, 130.0, 5.0)
TC_COLUMNS = ["temp-sweep", "v(vref)", "v(xdut.vbg)", "i(vsense)"]


def write_tc(folder, law, vbg=1.2, supply_a=130e-6, skip=None):
    """The two sweeps of the tc deck, VREF = law(temperature), each with its first point off the law."""
    for name, temperature in (("tc_cold.dat", COLD_SWEEP), ("tc_hot.dat", HOT_SWEEP)):
        if name == skip:
            continue
        vref = law(temperature)
        vref[0] += 3e-3
        write_table(folder / name, TC_COLUMNS,
                    [temperature, vref, np.full_like(temperature, vbg), np.full_like(temperature, supply_a)])


def test_tc_box_method_from_the_sweeps(corner, capsys):
    # a straight line of 1 ppm/C; the 3 mV on each sweep's first point must not count
    write_tc(corner, lambda temperature: 1.2 + 1.2e-6 * (temperature - 27))
    assert post.run(["tc"]) == 0
    assert float(figures(capsys)["vref_tc_ppm"]) == pytest.approx(1.0, rel=0.01)


def test_tc_box_takes_an_inner_minimum(corner, capsys):
    # a bow falling 330 uV from its ends to 110 C: (max - min) / 1.2 V / 165 C = 1.667 ppm/C
    def law(temperature):
        return 1.2 + 330e-6 * ((temperature - 110) / 150) ** 2 * (temperature < 124) + 330e-6 * (temperature >= 124)

    write_tc(corner, law)
    assert post.run(["tc"]) == 0
    found = float(figures(capsys)["vref_tc_ppm"])
    assert found == pytest.approx(330e-6 / 1.200165 / 165 * 1e6, rel=1e-3)
    assert found == pytest.approx(1.667, rel=0.01)


def test_tc_refuses_sweeps_that_disagree_or_fall_short(corner, capsys):
    # the hot sweep 50 uV above the cold one where they meet: two states, or no settled one
    write_tc(corner, lambda temperature: 1.2 + 50e-6 * (temperature >= 25) * (np.diff(temperature, prepend=0) > 0))
    assert post.run(["tc"]) == 1
    assert "50.0 uV apart" in capsys.readouterr().err
    write_tc(corner, lambda temperature: np.full_like(temperature, 1.2), skip="tc_hot.dat")
    (corner / "tc_hot.dat").unlink()
    assert post.run(["tc"]) == 1
    write_table(corner / "tc_hot.dat", TC_COLUMNS, [HOT_SWEEP[:10], np.full(10, 1.2), np.full(10, 1.2), np.full(10, 1e-4)])
    assert post.run(["tc"]) == 1
    assert "not -40 C to 125 C" in capsys.readouterr().err


@pytest.mark.parametrize("vbg, supply_a", [(0.02, 130e-6), (1.45, 130e-6), (1.2, 3e-6)])
def test_tc_refuses_a_sweep_that_is_not_the_powered_macro(corner, capsys, vbg, supply_a):
    # a macro that stayed off reads a flat VREF too
    write_tc(corner, lambda temperature: np.full_like(temperature, 1.2), vbg=vbg, supply_a=supply_a)
    assert post.run(["tc"]) == 1
    assert "not the powered macro" in capsys.readouterr().err


def test_tc_refuses_a_sweep_short_of_the_range(corner, capsys):
    write_tc(corner, lambda temperature: 1.2 + 1.2e-6 * (temperature - 27))
    hot = HOT_SWEEP[HOT_SWEEP <= 110]
    write_table(corner / "tc_hot.dat", TC_COLUMNS, [hot, 1.2 + 1.2e-6 * (hot - 27), np.full_like(hot, 1.2),
                                                  np.full_like(hot, 130e-6)])
    assert post.run(["tc"]) == 1
    assert post.run(["tc", "--span", "-40", "110"]) == 0


@pytest.mark.parametrize("text", [
    "temp-sweep v(vref) v(xdut.vbg)\n30 1.2 1.2\n25 1.2 1.2\n20 1.2 1.2\n",
    "temp-sweep v(vref) v(xdut.vbg) i(vsense)\n30 1.2 1.2 1e-4\n25 nan 1.2 1e-4\n20 1.2 1.2 1e-4\n",
    "temp-sweep v(vref) v(xdut.vbg) i(vsense)\n30 1.2 1.2 1e-4\n25 1.2 1.2\n",
    "temp-sweep v(vref) v(xdut.vbg) i(vsense)\n",
])
def test_tc_refuses_a_garbled_table(corner, capsys, text):
    write_tc(corner, lambda temperature: np.full_like(temperature, 1.2))
    (corner / "tc_cold.dat").write_text(text)
    assert post.run(["tc"]) == 1


def write_powerup(folder, label, start, vref_end, vbg_end=1.2, current=120e-6):
    time = np.linspace(0, 80e-6, 8001)
    supply = np.clip(start + (3.3 - start) * time / 2e-6, None, 3.3)
    # a start-up that has finished by 40 us and then creeps 0.1 mV in the last 5 us
    rising = np.clip((time - 5e-6) / 35e-6, 0, 1)
    vref = vref_end * rising + 1e-4 * (time - 80e-6) / 5e-6
    vbg = vbg_end * rising
    write_table(folder / f"powerup_{label}.dat", ["time", "v(supply_src)", "v(xdut.vbg)", "v(vref)", "i(vsense)"],
                [time, supply, vbg, vref, current * rising])


def test_powerup_compares_the_two_starts(corner, capsys):
    write_powerup(corner, "zero", 0.0, 1.2000)
    write_powerup(corner, "below", -0.1, 1.2145)
    assert post.run(["powerup"]) == 0
    found = figures(capsys)
    assert float(found["vref_zero_mv"]) == pytest.approx(1200.0, abs=1e-3)
    assert float(found["vref_below_mv"]) == pytest.approx(1214.5, abs=1e-3)
    assert float(found["vref_shift_mv"]) == pytest.approx(14.5, abs=1e-3)
    assert float(found["vref_diff_mv"]) == pytest.approx(14.5, abs=1e-3)
    assert float(found["drift_zero_mv"]) == pytest.approx(0.1, abs=1e-3)


def test_powerup_shift_keeps_its_sign_and_the_figure_its_size(corner, capsys):
    write_powerup(corner, "zero", 0.0, 1.2003)
    write_powerup(corner, "below", -0.1, 1.2000)
    assert post.run(["powerup"]) == 0
    found = figures(capsys)
    assert float(found["vref_shift_mv"]) == pytest.approx(-0.3, abs=1e-4)
    assert float(found["vref_diff_mv"]) == pytest.approx(0.3, abs=1e-4)


def test_powerup_refuses_swapped_starts(corner, capsys):
    write_powerup(corner, "zero", -0.1, 1.2)
    write_powerup(corner, "below", 0.0, 1.2)
    assert post.run(["powerup"]) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err and "=" not in captured.out


def test_powerup_refuses_a_run_from_full_supply(corner, capsys):
    write_powerup(corner, "zero", 0.0, 1.2)
    write_powerup(corner, "below", 3.3, 1.2)
    assert post.run(["powerup"]) == 1
    assert "=" not in capsys.readouterr().out


def test_powerup_refuses_two_dead_macros_that_agree(corner, capsys):
    write_powerup(corner, "zero", 0.0, 0.0, vbg_end=0.0, current=0.0)
    write_powerup(corner, "below", -0.1, 0.0, vbg_end=0.0, current=0.0)
    assert post.run(["powerup"]) == 1
    assert "=" not in capsys.readouterr().out


def test_powerup_refuses_a_short_run(corner, capsys):
    write_powerup(corner, "zero", 0.0, 1.2)
    write_powerup(corner, "below", -0.1, 1.2)
    assert post.run(["powerup", "--at", "90e-6"]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled", "column"])
def test_powerup_fails_on_a_missing_or_garbled_record(corner, capsys, damage):
    write_powerup(corner, "zero", 0.0, 1.2)
    below = corner / "powerup_below.dat"
    if damage == "garbled":
        below.write_text("time v(supply_src) v(xdut.vbg) v(vref) i(vsense)\n0 -0.1 0 0 x\n1e-6 1 0 0 0\n")
    elif damage == "column":
        write_table(below, ["time", "v(supply_src)", "v(vref)"], [np.linspace(0, 80e-6, 11), np.zeros(11), np.ones(11)])
    assert post.run(["powerup"]) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err and "=" not in captured.out


def kicked(time, settled, unloaded):
    """An output kicked at each closing, settled before the opening, drifting while unloaded."""
    phase = (time % 1e-6) / 1e-6
    return np.where(phase < 0.01, unloaded, np.where(phase < 0.3, 0.9 * settled, np.where(phase <= 0.49, settled, unloaded)))


def write_kick(folder, record, outputs):
    time = np.linspace(0, 12e-6, 12 * 400 + 1)
    gate = sampling_gate(time, 3.3)
    names = ["time", "v(phi1_gate)", "v(phi1_gate_b)"] + [f"v({name})" for name in outputs]
    write_table(folder / f"{record}.dat", names, [time, gate, 3.3 - gate, *(kicked(time, *levels) for levels in outputs.values())])


def test_kick_reads_tout_held_at_the_openings(corner, capsys):
    nominal = nominal_outputs(1, 27)["tout"]
    write_kick(corner, "tempamp_kick", {"tout": (1.01 * nominal, 1.03 * nominal)})
    assert post.run(["kick", "--record", "tempamp_kick"]) == 0
    found = figures(capsys)
    assert float(found["tout_held_err_pct"]) == pytest.approx(1.0, abs=1e-3)
    assert float(found["tout_held_v"]) == pytest.approx(1.01 * nominal, abs=1e-6)


def test_kick_reads_each_reference_against_its_range(corner, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RNG", "0")
    write_kick(corner, "refamp_kick", {"refp": (1.1 * 1.02, 1.1), "refn": (0.7 * 0.99, 0.7)})
    assert post.run(["kick", "--record", "refamp_kick"]) == 0
    found = figures(capsys)
    assert float(found["refp_held_err_pct"]) == pytest.approx(2.0, abs=1e-3)
    assert float(found["refn_held_err_pct"]) == pytest.approx(-1.0, abs=1e-3)


def test_kick_fails_on_a_missing_or_garbled_record(corner, capsys):
    assert post.run(["kick", "--record", "refamp_kick"]) == 1
    (corner / "tempamp_kick.dat").write_text("time v(phi1_gate) v(phi1_gate_b) v(tout)\n0 0 3.3 x\n1e-9 0 3.3 0.9\n")
    assert post.run(["kick", "--record", "tempamp_kick"]) == 1
    assert "error:" in capsys.readouterr().err


NOISE_DENSITY = {"vref": 10e-9, "agnd": 20e-9, "refp": 5e-9, "refn": 40e-9, "span": 15e-9}
WIDE_RANGE_DENSITY = {"refp": 6e-9, "refn": 30e-9, "span": 25e-9}


def write_noise(folder, density=NOISE_DENSITY, wide_density=WIDE_RANGE_DENSITY, skip=None):
    frequency = np.logspace(0, 8, 161)
    for tables, densities in ((post.NOISE_TABLES, density), (post.WIDE_RANGE_TABLES, wide_density)):
        for output, table in tables.items():
            if table != skip:
                write_table(folder / table, ["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, densities[output])])
    (folder / "alive_wide.dat").write_text("vbg_v supply_ua\n1.2001 133.9\n")


def test_noise_integrates_each_output_to_1_mhz_and_to_100_mhz(corner, capsys):
    # a flat density d gives d sqrt(f2 - f1): 10 nV/rtHz is 10 uV to 1 MHz and 100 uV to 100 MHz
    write_noise(corner)
    assert post.run(["noise"]) == 0
    found = figures(capsys)
    assert float(found["vref_uv"]) == pytest.approx(10.0, rel=1e-3)
    assert float(found["vref_wide_uv"]) == pytest.approx(100.0, rel=1e-3)
    assert float(found["agnd_wide_uv"]) == pytest.approx(200.0, rel=1e-3)
    assert float(found["refp_uv"]) == pytest.approx(5.0, rel=1e-3)
    assert float(found["refn_wide_uv"]) == pytest.approx(400.0, rel=1e-3)
    assert float(found["span_wide_uv"]) == pytest.approx(150.0, rel=1e-3)
    assert float(found["refp_08_wide_uv"]) == pytest.approx(60.0, rel=1e-3)
    assert float(found["span_08_uv"]) == pytest.approx(25.0, rel=1e-3)


def test_noise_holds_the_span_to_the_band_of_the_worse_range(corner, capsys):
    # 150 uV against 195.3 uV in the 0.4 V range, 250 uV against 390.6 uV in the 0.8 V range
    write_noise(corner)
    assert post.run(["noise"]) == 0
    assert float(figures(capsys)["span_over_band"]) == pytest.approx(150 / (0.4e6 / 2048), rel=1e-3)
    # the other order: the 0.8 V range worse
    write_noise(corner, wide_density={"refp": 6e-9, "refn": 30e-9, "span": 45e-9})
    assert post.run(["noise"]) == 0
    assert float(figures(capsys)["span_over_band"]) == pytest.approx(450 / (0.8e6 / 2048), rel=1e-3)


def test_noise_fails_on_a_missing_output_a_short_sweep_or_a_dead_range(corner, capsys):
    write_noise(corner, skip="noise_refn.dat")
    assert post.run(["noise"]) != 0
    write_noise(corner, skip="noise_span_wide.dat")
    (corner / "noise_span_wide.dat").unlink(missing_ok=True)
    assert post.run(["noise"]) != 0
    write_noise(corner)
    (corner / "alive_wide.dat").write_text("vbg_v supply_ua\n0.0312 0.01\n")
    assert post.run(["noise"]) != 0
    write_noise(corner)
    frequency = np.logspace(0, 6, 121)
    for table in post.NOISE_TABLES.values():
        write_table(corner / table, ["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, 1e-8)])
    assert post.run(["noise"]) != 0
