from pathlib import Path

import numpy as np
import pytest

from paitra import measure, model, model_bench

CASES = Path(__file__).parent / "cases" / "model"

# an ideal unit: IC = IS exp(VBE / (n VT)), beta fixed, no leakage
SATURATION = 1e-17
EMISSION = 1.02
BETA = 200.0
R1, R2, TOP, BOTTOM = 80e3, 21e3, 150e3, 1.0e6


def ideal_unit(temperature, leakage=0.0):
    """leakage: current from each unit's collector to the substrate, in A."""
    vbe = np.arange(0.3, 1.0, 0.0005)
    collector = SATURATION * np.exp(vbe / (EMISSION * model.thermal_voltage(temperature))) + leakage
    base = collector / BETA
    return model.UnitTransistor(vbe, collector, base, collector + base - leakage)


def solve(temperature=27.0, skew=model.Skew(), unit=None):
    return model.solve_core(temperature, unit or ideal_unit(temperature), model.CoreResistors(R1, R2, TOP, BOTTOM), skew)


def test_core_known_answer():
    point = solve()
    thermal = model.thermal_voltage(27.0)
    delta = EMISSION * thermal * np.log(8)
    emitter = delta / R2
    collector = emitter / (1 + 1 / BETA)
    vbe1 = EMISSION * thermal * np.log(collector / (16 * SATURATION))
    vptat = 2 * emitter * R1
    vbg = (vbe1 + vptat) * (1 + TOP / BOTTOM) + 2 * collector / BETA * TOP
    assert point.delta_vbe == pytest.approx(delta, rel=1e-5)
    assert point.collector == pytest.approx(collector, rel=1e-5)
    assert point.vptat == pytest.approx(vptat, rel=1e-5)
    assert point.vbg == pytest.approx(vbg, rel=1e-6)
    assert point.emission == pytest.approx(EMISSION, rel=1e-5)


def test_base_current_raises_vbg_through_the_top_resistor():
    with_base = solve().vbg
    no_base = model.UnitTransistor(*(np.array(column) for column in (ideal_unit(27).vbe, ideal_unit(27).collector,
                                                                       ideal_unit(27).collector * 1e-9, ideal_unit(27).collector)))
    without = solve(unit=no_base).vbg
    # two collectors' base current through Rtop, less the emitter share it no longer adds to VPTAT
    assert with_base - without == pytest.approx(2 * solve().collector / BETA * TOP, rel=0.05)
    assert with_base > without


def test_leakage_to_the_substrate_raises_vptat():
    # The loads balance collector currents, so Q1's emitters carry the leakage of 112 more units
    # than Q2's, and the true currents' ratio raises ΔVBE, so IE2, by 112 leakage / (IC ln 8).
    leakage = 20e-12
    leaky = solve(unit=ideal_unit(27.0, leakage=leakage))
    assert leaky.vptat - solve().vptat == pytest.approx(R1 * 112 * leakage * (1 + 2 / np.log(8)), rel=0.02)


def test_skews_move_delta_vbe_by_their_log():
    thermal = EMISSION * model.thermal_voltage(27.0)
    assert solve(skew=model.Skew(area1=1.1)).delta_vbe == pytest.approx(thermal * np.log(8 / 1.1), rel=1e-5)
    assert solve(skew=model.Skew(area2=1.1)).delta_vbe == pytest.approx(thermal * np.log(8 * 1.1), rel=1e-5)
    assert solve(skew=model.Skew(collector_ratio=1.05)).delta_vbe == pytest.approx(thermal * np.log(8 / 1.05), rel=1e-5)


def test_sensitivities_have_the_sign_of_the_equations():
    sensitivity = model.core_sensitivities(model.core_solver(27.0, ideal_unit(27.0), model.CoreResistors(R1, R2, TOP, BOTTOM)))
    # a larger R1 or Q2 raises VPTAT, a larger R2 or Q1 or Rbottom lowers VBG
    assert sensitivity["r1"] > 0 and sensitivity["area2"] > 0 and sensitivity["top"] > 0
    assert sensitivity["r2"] < 0 and sensitivity["area1"] < 0 and sensitivity["bottom"] < 0
    assert sensitivity["r1"] == pytest.approx(solve().vptat * (1 + TOP / BOTTOM), rel=0.01)


def test_largest_difference_in_both_orders():
    assert model.largest_difference_mv([1.2001, 1.1995], [1.2, 1.2]) == pytest.approx(0.5)
    assert model.largest_difference_mv([1.1995, 1.2001], [1.2, 1.2]) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.largest_difference_mv([1.2], [1.2, 1.2])
    with pytest.raises(model.ModelError):
        model.largest_difference_mv([np.nan, 1.2], [1.2, 1.2])


def test_two_point_residual_of_a_bowed_output():
    temperature = np.array([-40.0, 0.0, 40.0, 80.0, 125.0])
    slope, bow = 3.165e-3, -2e-7
    output = 0.9 + slope * temperature + bow * (temperature + 40) * (temperature - 125)
    residual = model.two_point_residual_c(temperature, output)
    assert residual[0] == pytest.approx(0) and residual[-1] == pytest.approx(0)
    assert residual[2] == pytest.approx(bow * 80 * -85 / slope, rel=1e-6)
    assert residual[2] > 0
    with pytest.raises(model.ModelError):
        model.two_point_residual_c(temperature, -output)
    with pytest.raises(model.ModelError):
        model.two_point_residual_c(temperature[1:], output[1:])


def test_output_at_inside_its_sweep_only():
    assert model.output_at([0.3, 0.5], [0.6, 1.2], 0.4) == pytest.approx(0.9)
    with pytest.raises(model.ModelError):
        model.output_at([0.3, 0.5], [0.6, 1.2], 0.6)
    with pytest.raises(model.ModelError):
        model.output_at([0.5, 0.3], [0.6, 1.2], 0.4)


def test_refp_rejection_adds_both_paths():
    assert model.refp_rejection_db(0.01, 1.25, 0.0) == pytest.approx(-20 * np.log10(0.0125))
    assert model.refp_rejection_db(0.01, 1.25, 0.0125) == pytest.approx(-20 * np.log10(0.025))
    with pytest.raises(model.ModelError):
        model.refp_rejection_db(0.01, 1.25, -0.0125)


def test_noise_densities_add_in_power():
    assert model.vref_density(3e-6, 4e-6) == pytest.approx(5e-6)


def test_mismatch_figures_of_the_kit():
    # a 60-seed run of the kit's mismatch models gave 0.210%, 0.044% and 0.105% for these three
    assert model.rppd_sigma(0.5, 197) == pytest.approx(0.00208, rel=0.02)
    assert model.rppd_sigma(2, 645) == pytest.approx(0.00046, rel=0.03)
    assert model.rppd_sigma(1, 308) == pytest.approx(0.00103, rel=0.02)
    assert model.tap_sigma(9, 3, 0.01) == pytest.approx(0.125 * 0.01)
    assert model.vth_sigma(model.PMOS_VTH_UM, 20, 10) == pytest.approx(4.5e-3 / np.sqrt(200))


def test_offsets_carry_vbg_to_every_output():
    sensitivity = dict.fromkeys(("area1", "area2", "collector_ratio", "r1", "r2", "top", "bottom"), 0.0)
    sensitivity["area1"] = -0.4
    core = model.CoreDevices(1.2, sensitivity, load_gain=4.0, load_degeneration=0.2)
    tables = model.offset_table(core)
    npn = tables["0.8 V"]["npn Q1 (16 units)"]
    assert npn["vref"] == pytest.approx(0.4 * 0.1 / 4)
    assert npn["agnd"] == pytest.approx(0.75 * npn["vref"])
    assert npn["refp"] == pytest.approx(npn["vref"] * 0.75 * 13 / 9)
    assert npn["refn"] == pytest.approx(npn["vref"] * 0.75 * 5 / 9)
    assert tables["0.4 V"]["npn Q1 (16 units)"]["refp"] == pytest.approx(npn["vref"] * 0.75 * 11 / 9)
    assert tables["0.8 V"]["REFP tree, feedback tap"]["refn"] == 0
    assert model.total_sigma(tables["0.8 V"], "vref") >= npn["vref"]


def test_unit_sweep_refuses_garbled_columns():
    unit = ideal_unit(27.0)
    with pytest.raises(model.ModelError):
        model.UnitTransistor(unit.vbe, unit.collector[::-1], unit.base, unit.emitter)
    with pytest.raises(model.ModelError):
        model.UnitTransistor(unit.vbe[:2], unit.collector[:2], unit.base[:2], unit.emitter[:2])
    with pytest.raises(model.ModelError):
        model.UnitTransistor(unit.vbe, np.where(unit.vbe > 0.6, np.nan, unit.collector), unit.base, unit.emitter)
    with pytest.raises(model.ModelError):
        model.CoreResistors(R1, -R2, TOP, BOTTOM)
    with pytest.raises(model.ModelError):
        unit.base_emitter(1.0)


def test_block_tables_must_be_whole(tmp_path):
    with pytest.raises(model.ModelError, match="temperatures"):
        model_bench.by_temperature(CASES / "follower_short.dat", ["offset_uv"])
    with pytest.raises(model.ModelError):
        model_bench.by_temperature(CASES / "follower_garbled.dat", ["offset_uv"])
    with pytest.raises(model.ModelError):
        model_bench.by_temperature(tmp_path / "follower.dat", ["offset_uv"])
    offsets = model_bench.by_temperature(CASES / "follower.dat", ["offset_uv"])[0]
    assert offsets[0] == pytest.approx(-398.891) and offsets[-1] == pytest.approx(-374.443)


def test_block_run_must_be_the_powered_core(tmp_path):
    (tmp_path / "on.dat").write_text("vbg\n1.19589\n")
    (tmp_path / "off.dat").write_text("vbg\n0.0123\n")
    (tmp_path / "garbled.dat").write_text("vbg\n1.19x\n")
    (tmp_path / "faulted.dat").write_text("vbg\n1.334\n")
    (tmp_path / "high.dat").write_text("vbg\n1.6\n")
    model_bench.operating_point(tmp_path / "on.dat")
    # a powered core that is wrong must still reach the model, which then disagrees with the macro
    model_bench.operating_point(tmp_path / "faulted.dat")
    for name in ("off.dat", "high.dat", "garbled.dat", "missing.dat"):
        with pytest.raises(model.ModelError):
            model_bench.operating_point(tmp_path / name)


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model.ModelError):
        model_bench.main()


def test_load_gain_from_its_sweep(tmp_path):
    current = np.arange(0.5e-6, 6e-6, 0.01e-6)
    rows = "\n".join(f"{i:.6e} {0.7 + 50e3 * i:.9e} {80e3 * i:.9e}" for i in current)
    (tmp_path / "load_27").write_text(" i-sweep drop degeneration\n" + rows + "\n")
    drop, slope, degeneration = model_bench.load_at(tmp_path, 27, 2.5e-6)
    assert drop == pytest.approx(0.825) and slope == pytest.approx(50e3) and degeneration == pytest.approx(0.2)
    with pytest.raises(model.ModelError):
        model_bench.load_at(tmp_path, 27, 7e-6)
    with pytest.raises(model.ModelError):
        model_bench.load_at(tmp_path, 125, 2.5e-6)


def write_ac(path, name, frequency, values):
    rows = "\n".join(f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, values))
    path.write_text(f" frequency {name} {name}\n" + rows + "\n")


def test_rejection_takes_the_worse_range_in_either_order(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    (tmp_path / "core_psrr").write_text(" frequency v(vbg) v(vbg) v(v09) v(v09)\n" + "\n".join(
        f"{f:.6e} 0 0 1e-3 0" for f in frequency) + "\n")
    # range 0 loses more at 10 kHz, range 1 at 1 MHz
    for index, own in ((0, [3e-3, 1e-3, 1e-3]), (1, [1e-3, 1e-3, 4e-3])):
        write_ac(tmp_path / f"refp_gain_{index}", "v(refp)", frequency, np.full(3, 1.0 + 0j))
        write_ac(tmp_path / f"refp_supply_{index}", "v(refp)", frequency, np.array(own) + 0j)
    found, curves = model_bench.rejection(tmp_path)
    worst = model_bench.worst_rejection(curves)
    assert worst[0] == pytest.approx(-20 * np.log10(4e-3))
    assert worst[2] == pytest.approx(-20 * np.log10(5e-3))
    assert worst[1] == pytest.approx(-20 * np.log10(2e-3))
    swapped = dict(reversed(list(curves.items())))
    assert np.allclose(model_bench.worst_rejection(swapped), worst)
    (tmp_path / "refp_supply_1").unlink()
    with pytest.raises(model.ModelError):
        model_bench.rejection(tmp_path)


@pytest.mark.parametrize("line", ["Error: incomplete or empty netlist", "doAnalyses: TRAN:  Timestep too small; time = 1e-6",
                                  "noise simulation(s) aborted", "Note: Transient op started",
                                  "Unknown model type psp103va - ignored"])
def test_a_failed_block_run_is_seen(line):
    assert model_bench.FAILED.search("Note: Starting dynamic gmin stepping\n" + line + "\n")


def test_a_clean_block_run_passes():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "OSDI(debug) n.xcore.xr2.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
           "Note: Simulation executed from .control section\n")
    assert not model_bench.FAILED.search(log)


def test_amplifier_offset_sums_each_device_by_its_gain():
    pair = model.pair_of(model.Device("n", 20, 10, 1.0))
    assert model.amplifier_sigma(pair) == pytest.approx(7.0e-3 / np.sqrt(200) * np.sqrt(2))
    # a mirror device of gain 2 counts twice its own threshold sigma, a PMOS by the PMOS figure
    mirror = model.Device("n", 8, 20, 2.0)
    assert mirror.sigma == pytest.approx(2 * 7.0e-3 / np.sqrt(160))
    assert model.Device("p", 8, 20, 2.0).sigma == pytest.approx(2 * 4.5e-3 / np.sqrt(160))
    assert model.amplifier_sigma(pair + [mirror]) == pytest.approx(np.hypot(model.amplifier_sigma(pair), mirror.sigma))
    assert model.amplifier_sigma([]) == 0


@pytest.mark.parametrize("fields", [("x", 1, 1, 1.0), ("n", 0, 1, 1.0), ("n", 1, -2, 1.0), ("p", 1, 1, -0.5), ("n", 1, 1, float("nan"))])
def test_amplifier_device_refuses_a_garbled_entry(fields):
    with pytest.raises(model.ModelError):
        model.Device(*fields)


def test_flat_density_through_a_single_pole():
    # white VBG noise through 3/4 and a 20 kHz pole integrates to 0.75 e sqrt(pi/2 fp) to a wide band
    frequency = np.logspace(0, 10, 2001)
    pole, vbg = 20e3, 100e-9
    transfer = 0.75 / (1 + 1j * frequency / pole)
    v09 = model.filtered_density(np.full(frequency.shape, vbg), transfer, np.zeros(frequency.shape))
    assert v09[0] == pytest.approx(0.75 * vbg, rel=1e-6)
    assert v09[np.argmin(np.abs(frequency - pole))] == pytest.approx(0.75 * vbg / np.sqrt(2), rel=0.01)
    total = measure.rms_noise(frequency, v09, 1, 1e10)
    assert total == pytest.approx(0.75 * vbg * np.sqrt(np.pi / 2 * pole), rel=0.005)


def test_own_density_adds_in_power():
    assert model.filtered_density([3e-6], [1.0], [4e-6]) == pytest.approx([5e-6])
    assert model.filtered_density([3e-6], [-2.0 + 0j], [0.0]) == pytest.approx([6e-6])


def reference_block(refp_gain, refn_gain, own=(0.0, 0.0, 0.0), points=5):
    flat = [np.full(points, value) for value in own]
    return model.ReferenceBlock(np.full(points, refp_gain, dtype=complex), np.full(points, refn_gain, dtype=complex), *flat)


def test_v09_noise_cancels_in_the_span():
    # 0.4 V range: REFP = V09 x 11/9, REFN = V09 x 7/9, so the span carries V09 x 4/9 alone
    v09 = np.full(5, 90e-9)
    densities = model.reference_densities(v09, reference_block(11 / 9, 7 / 9))
    assert densities["refp"] == pytest.approx(np.full(5, 110e-9))
    assert densities["refn"] == pytest.approx(np.full(5, 70e-9))
    assert densities["span"] == pytest.approx(np.full(5, 40e-9))
    # equal transfers leave nothing of V09 in the span, only the block's own span noise
    equal = model.reference_densities(v09, reference_block(0.5 - 0.2j, 0.5 - 0.2j, own=(1e-9, 2e-9, 3e-9)))
    assert equal["span"] == pytest.approx(np.full(5, 3e-9))
    assert equal["refn"] == pytest.approx(np.full(5, np.hypot(90e-9 * abs(0.5 - 0.2j), 2e-9)))


def test_span_takes_the_transfers_with_their_phase():
    # REFN a quarter turn behind REFP: the common part does not cancel, the difference is 1 - (-1j)
    v09 = np.full(5, 10e-9)
    densities = model.reference_densities(v09, reference_block(1.0, -1j))
    assert densities["span"] == pytest.approx(np.full(5, 10e-9 * np.sqrt(2)))
    # and with the transfers swapped the span is the same, REFP and REFN trade places
    swapped = model.reference_densities(v09, reference_block(-1j, 1.0))
    assert swapped["span"] == pytest.approx(densities["span"])
    assert swapped["refp"] == pytest.approx(densities["refn"]) and swapped["refn"] == pytest.approx(densities["refp"])


@pytest.mark.parametrize("source, transfer, own", [
    ([1e-9, 1e-9], [1.0], [0.0]),
    ([1e-9, np.nan], [1.0, 1.0], [0.0, 0.0]),
    ([1e-9, 1e-9], [1.0, np.inf], [0.0, 0.0]),
    ([1e-9, -1e-9], [1.0, 1.0], [0.0, 0.0]),
    ([1e-9, 1e-9], [1.0, 1.0], [0.0, 1e-9j]),
    ([], [], []),
])
def test_filtered_density_refuses_garbled_input(source, transfer, own):
    with pytest.raises(model.ModelError):
        model.filtered_density(source, transfer, own)


def write_spectrum(path, frequency, density):
    path.write_text(" frequency onoise_spectrum\n" + "\n".join(f"{f:.6e} {d:.9e}" for f, d in zip(frequency, density)) + "\n")


def write_reference_runs(where, frequency, vbg=100e-9, refp_own=20e-9, refn_own=30e-9, span_own=25e-9):
    write_spectrum(where / "core_noise", frequency, np.full(frequency.shape, vbg))
    write_ac(where / "divider_gain", "v(v09)", frequency, np.full(frequency.shape, 0.75 + 0j))
    write_spectrum(where / "divider_noise", frequency, np.zeros(frequency.shape))
    for index, tree in enumerate(model.RANGES):
        rows = "\n".join(f"{f:.6e} {1 / tree.feedback:.9e} 0 {tree.refn / tree.feedback:.9e} 0" for f in frequency)
        (where / f"refamp_gain_{index}").write_text(" frequency v(refp) v(refp) v(refn) v(refn)\n" + rows + "\n")
        for output, own in (("refp", refp_own), ("refn", refn_own), ("span", span_own)):
            write_spectrum(where / f"refamp_{output}_{index}", frequency, np.full(frequency.shape, own))


def test_reference_noise_from_the_block_runs(tmp_path):
    frequency = np.logspace(0, 8, 161)
    write_reference_runs(tmp_path, frequency)
    found, vbg, v09, densities, blocks = model_bench.reference_noise(tmp_path)
    assert np.allclose(found, frequency) and v09 == pytest.approx(np.full(161, 75e-9))
    wide = densities["0.8 V"]
    # 0.8 V range: REFP = V09 x 13/9, REFN = V09 x 5/9, the span V09 x 8/9
    assert wide["refp"][0] == pytest.approx(np.hypot(75e-9 * 13 / 9, 20e-9))
    assert wide["refn"][0] == pytest.approx(np.hypot(75e-9 * 5 / 9, 30e-9))
    assert wide["span"][0] == pytest.approx(np.hypot(75e-9 * 8 / 9, 25e-9))
    assert densities["0.4 V"]["span"][0] == pytest.approx(np.hypot(75e-9 * 4 / 9, 25e-9))


def test_reference_noise_needs_every_run_on_one_grid(tmp_path):
    frequency = np.logspace(0, 8, 161)
    write_reference_runs(tmp_path, frequency)
    write_spectrum(tmp_path / "refamp_span_1", frequency[:-1], np.full(160, 25e-9))
    with pytest.raises(model.ModelError, match="frequencies"):
        model_bench.reference_noise(tmp_path)
    write_reference_runs(tmp_path, frequency)
    (tmp_path / "divider_noise").unlink()
    with pytest.raises(model.ModelError):
        model_bench.reference_noise(tmp_path)
    write_reference_runs(tmp_path, frequency)
    (tmp_path / "refamp_gain_0").write_text(" frequency v(refp) v(refp)\n1 1.22 0\n10 1.22 0\n")
    with pytest.raises(model.ModelError):
        model_bench.reference_noise(tmp_path)


def test_refamp_block_must_settle_on_its_taps(tmp_path):
    narrow, wide = model.RANGES
    (tmp_path / "narrow").write_text("refp refn\n1.0954 0.6971\n")
    (tmp_path / "wide").write_text("refp refn\n1.2946 0.4980\n")
    (tmp_path / "stuck").write_text("refp refn\n3.29 0.6971\n")
    (tmp_path / "garbled").write_text("refp refn\n1.09x 0.6971\n")
    model_bench.settled(tmp_path / "narrow", narrow, 0.8963)
    # the 0.4 V range's outputs are not the 0.8 V range's, in either direction
    model_bench.settled(tmp_path / "wide", wide, 0.8963)
    with pytest.raises(model.ModelError):
        model_bench.settled(tmp_path / "narrow", wide, 0.8963)
    with pytest.raises(model.ModelError):
        model_bench.settled(tmp_path / "wide", narrow, 0.8963)
    for name in ("stuck", "garbled", "missing"):
        with pytest.raises(model.ModelError):
            model_bench.settled(tmp_path / name, narrow, 0.8963)


def test_noise_input_from_the_core_noise_run(tmp_path):
    (tmp_path / "core_noise_op.dat").write_text("vbg v09\n1.19512 0.896341\n")
    assert model_bench.write_noise_input(tmp_path) == pytest.approx(0.896341)
    assert (tmp_path / "noise_input.spice").read_text() == ".param vbg_dc=1.195120 v09_dc=0.896341\n"
    (tmp_path / "core_noise_op.dat").write_text("vbg\n1.19512\n")
    with pytest.raises(model.ModelError):
        model_bench.write_noise_input(tmp_path)
    (tmp_path / "core_noise_op.dat").write_text("vbg v09\n0.0121 0.0091\n")
    with pytest.raises(model.ModelError):
        model_bench.write_noise_input(tmp_path)


def test_noise_decks_run_at_the_noise_temperature(tmp_path):
    hot = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    (tmp_path / "hot.log").write_text(hot * 3)
    (tmp_path / "reset.log").write_text(hot + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + hot)
    (tmp_path / "cold.log").write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" + hot)
    (tmp_path / "silent.log").write_text("Note: Simulation executed from .control section\n")
    model_bench.at_noise_temperature(tmp_path / "hot.log")
    for name in ("reset.log", "cold.log", "silent.log"):
        with pytest.raises(model.ModelError):
            model_bench.at_noise_temperature(tmp_path / name)


def write_macro_sweeps(folder, vref=lambda temperature: 1.2 + 1e-6 * (temperature - 27), vbg=1.21, hot_offset=0.0):
    for name, temperature in (("macro_cold.dat", np.arange(30.0, -45.0, -5.0)), ("macro_hot.dat", np.arange(20.0, 130.0, 5.0))):
        values = vref(temperature) + (hot_offset if name == "macro_hot.dat" else 0.0)
        values[0] += 5e-3
        columns = [temperature, values, 0.95 + 3e-3 * (temperature - 27), np.full_like(temperature, vbg),
                   0.3 + 1e-3 * (temperature - 27)]
        table = "\n".join(" ".join(f"{value:.9g}" for value in row) for row in zip(*columns))
        (folder / name).write_text(" ".join(model_bench.MACRO_COLUMNS) + "\n" + table + "\n")


def test_macro_sweeps_give_each_temperature_once(tmp_path):
    write_macro_sweeps(tmp_path)
    model_bench.macro_sweeps(tmp_path)
    temperature, vref_uv, vbg_uv, vptat, tout = measure.read_table(
        tmp_path / "macro.dat", ["temperature", "vref_uv", "vbg_uv", "vptat", "tout"])
    assert list(temperature) == list(model_bench.TEMPERATURES)
    # 1 uV/C about 27 C, and neither sweep's displaced first point
    assert vref_uv == pytest.approx(temperature - 27, abs=1e-3)
    assert vbg_uv == pytest.approx(np.full_like(temperature, 1e4), abs=1e-3)
    assert tout[list(temperature).index(125)] == pytest.approx(0.95 + 3e-3 * 98)


def test_macro_sweeps_that_disagree_fail(tmp_path):
    write_macro_sweeps(tmp_path, hot_offset=50e-6)
    with pytest.raises(model.ModelError, match="50.0 uV apart at 25 C"):
        model_bench.macro_sweeps(tmp_path)
    write_macro_sweeps(tmp_path, hot_offset=-50e-6)
    with pytest.raises(model.ModelError, match="apart"):
        model_bench.macro_sweeps(tmp_path)


def test_macro_sweeps_that_miss_a_temperature_or_the_core_fail(tmp_path):
    write_macro_sweeps(tmp_path)
    with pytest.raises(model.ModelError, match="do not reach 130 C"):
        model_bench.macro_sweeps(tmp_path, temperatures=(-40, 130))
    write_macro_sweeps(tmp_path, vbg=0.05)
    with pytest.raises(model.ModelError, match="not the powered core"):
        model_bench.macro_sweeps(tmp_path)
    (tmp_path / "macro_hot.dat").write_text(" ".join(model_bench.MACRO_COLUMNS) + "\n20 1.2 0.95 1.2 x\n")
    with pytest.raises(model.ModelError):
        model_bench.macro_sweeps(tmp_path)
    (tmp_path / "macro_hot.dat").unlink()
    with pytest.raises(model.ModelError):
        model_bench.macro_sweeps(tmp_path)
