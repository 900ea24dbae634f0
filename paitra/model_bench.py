"""The model bench: block simulations at the sign-off corner, the error model, and the macro to compare."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"

# the macro's temperatures, the tc bench's 15 C grid; the core's devices also at 27 C for the offsets
TEMPERATURES = (-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125)
DEVICE_TEMPERATURES = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)
DEVICE_DECKS = ("pair.sp", "resistors.sp", "load.sp", "follower.sp", "tempamp.sp", "refp_ac.sp", "core_listing.sp", "macro.sp")
LISTING_TEMPERATURES = (-40, 27, 125)
CORE_DECKS = ("core_ac.sp", "core_noise.sp")
NOISE_DECKS = ("divider_noise.sp", "refamp_noise.sp")
NOISE_TEMPERATURE = 125
REFERENCE_OUTPUTS = ("refp", "refn", "span")

# REFP and REFN of a refamp block run against V09 over the range's taps; a loop that has not
# settled on its taps lies far outside
SETTLED_REFERENCE = 0.05

# VBG of a powered core block, faulted or not; the state near zero current lies far below
POWERED_VBG = (0.9, 1.5)

# Lines of an ngspice log that void its results. A transient operating point is among them: ngspice
# falls back to one when Newton fails, and the core block then rests in whatever state it reached.
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unknown model type|unable to find definition|no such vector|measure .* failed|can't evaluate|"
                    r"transient op started")


def at_noise_temperature(log):
    """Every analysis in a noise deck's log must run at the noise temperature.

    A reset in a deck brings back the header's .temp, and the noise then comes out at the corner's
    temperature with no error.
    """
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log.read_text(errors="replace"))
    if not found:
        raise model.ModelError(f"{log.name} names no analysis temperature")
    wrong = sorted({float(value) for value in found} - {float(NOISE_TEMPERATURE)})
    if wrong:
        raise model.ModelError(f"{log.name} has analyses at {', '.join(f'{value:g}' for value in wrong)} C, not {NOISE_TEMPERATURE} C")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set")
    return value


def simulate(deck, where):
    """Run one of the model's decks in the run folder; any ngspice error fails the bench."""
    shutil.copy(DECKS / deck, where / deck)
    log = where / deck.replace(".sp", ".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=where, stdout=output, stderr=subprocess.STDOUT)
    found = FAILED.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        raise model.ModelError(f"ngspice failed on {deck} (exit {done.returncode}"
                               + (f", '{found.group(0).strip()}'" if found else "") + f"); see {log}")


def prepare(root, where, temperature):
    """paitra.spice less its .include lines, since the cells come from the sign-off netlist, and the corner's temperature."""
    text = (root / "cells" / "paitra.spice").read_text()
    (where / "macro_top.spice").write_text("\n".join(line for line in text.split("\n") if not line.lower().startswith(".include")) + "\n")
    (where / "corner.spice").write_text(f".param corner_temp={temperature}\n")


def read_columns(path, names):
    try:
        return measure.read_table(path, names)
    except measure.MeasureError as error:
        raise model.ModelError(str(error)) from None


def by_temperature(path, names, temperatures=TEMPERATURES):
    """Columns of a table, sorted by its temperature column, which must hold each temperature once."""
    temperature, *columns = read_columns(path, ["temperature", *names])
    if sorted(temperature.tolist()) != sorted(float(value) for value in temperatures):
        raise model.ModelError(f"{path.name} does not hold each of the temperatures {temperatures} once")
    order = np.argsort(temperature)
    return [column[order] for column in columns]


# the tc bench's tolerance where the cold and hot sweeps of the macro meet
SWEEP_MEETING = 20e-6
MACRO_COLUMNS = ["temp-sweep", "v(vref)", "v(tout)", "v(xdut.vbg)", "v(xdut.xblocks.vptat)"]


def macro_sweeps(where, temperatures=TEMPERATURES):
    """The macro's VREF, VBG, VPTAT and TOUT at each temperature, from its cold and hot DC sweeps.

    Each sweep's first point may be ngspice's transient operating point and is dropped. The two
    sweeps must meet at one VREF, and each temperature is taken where a sweep landed on it.
    """
    sweeps = []
    for name in ("macro_cold.dat", "macro_hot.dat"):
        columns = read_columns(where / name, MACRO_COLUMNS)
        if len(columns[0]) < 3:
            raise model.ModelError(f"{name} holds fewer than three temperatures")
        sweeps.append([column[1:] for column in columns])
    (cold_t, cold_vref, *_), (hot_t, hot_vref, *_) = sweeps
    shared = np.intersect1d(cold_t, hot_t)
    if not len(shared):
        raise model.ModelError("the macro's cold and hot sweeps share no temperature")
    for at in shared:
        apart = abs(cold_vref[cold_t == at][0] - hot_vref[hot_t == at][0])
        if apart > SWEEP_MEETING:
            raise model.ModelError(f"the macro's sweeps read VREF {apart * 1e6:.1f} uV apart at {at:g} C")

    temperature, vref, tout, vbg, vptat = (np.concatenate(columns) for columns in zip(*sweeps))
    rows = []
    for wanted in temperatures:
        found = np.nonzero(np.isclose(temperature, wanted, atol=1e-6))[0]
        if not len(found):
            raise model.ModelError(f"the macro's sweeps do not reach {wanted:g} C")
        index = found[0]
        powered(vbg[index], f"the macro at {wanted:g} C")
        rows.append((wanted, (vref[index] - 1.2) * 1e6, (vbg[index] - 1.2) * 1e6, vptat[index], tout[index]))
    write_table(where / "macro.dat", "temperature vref_uv vbg_uv vptat tout", rows)


def powered(vbg, where):
    """VBG of a block run must be the powered core's, not a state near zero current.

    The band is wide on purpose: a faulted core that is powered but wrong must still reach the model.
    """
    if not POWERED_VBG[0] <= vbg <= POWERED_VBG[1]:
        raise model.ModelError(f"{where}: VBG is {vbg:.4g} V, not the powered core")


def operating_point(path):
    """VBG that a core block run wrote at its operating point, which must be the powered core's."""
    try:
        (vbg,) = measure.read_row(path, ["vbg"])
    except measure.MeasureError as error:
        raise model.ModelError(str(error)) from None
    powered(vbg, path.name)


def core_solvers(where):
    """One solver of the core at each device temperature, from the unit transistor and the resistors."""
    resistors = by_temperature(where / "resistors.dat", ["r1", "r2", "rtop", "rbottom"], DEVICE_TEMPERATURES)
    solvers = {}
    for index, temperature in enumerate(DEVICE_TEMPERATURES):
        unit = model.UnitTransistor.from_sweep(*read_columns(where / f"pair_{temperature}", ["v-sweep", "ic", "ib", "ie"]))
        values = model.CoreResistors(*(column[index] for column in resistors))
        solvers[temperature] = model.core_solver(temperature, unit, values)
    return solvers


def against_temperature(where, solvers):
    """The model's VREF, VBG, VPTAT and TOUT, and the macro's, at each macro temperature."""
    points = [solvers[temperature]() for temperature in TEMPERATURES]
    (follower_uv,) = by_temperature(where / "follower.dat", ["offset_uv"])
    vref_uv, vbg_uv, vptat_macro, tout_macro = by_temperature(where / "macro.dat", ["vref_uv", "vbg_uv", "vptat", "tout"])
    vbg = np.array([point.vbg for point in points])
    vptat = np.array([point.vptat for point in points])
    tout = np.array([model.output_at(*read_columns(where / f"tempamp_{temperature}", ["v-sweep", "v(tout)"]), point.vptat)
                     for temperature, point in zip(TEMPERATURES, points)])
    return {"points": points, "vref": vbg + follower_uv * 1e-6, "vbg": vbg, "vptat": vptat, "tout": tout,
            "vref_macro": 1.2 + vref_uv * 1e-6, "vbg_macro": 1.2 + vbg_uv * 1e-6, "vptat_macro": vptat_macro, "tout_macro": tout_macro}


def load_at(where, temperature, collector):
    """VSG of one diode load, its slope and the volts across its resistor, at a branch current."""
    current, drop, degeneration = read_columns(where / f"load_{temperature}", ["i-sweep", "drop", "degeneration"])
    if not current[0] <= collector <= current[-1]:
        raise model.ModelError(f"the branch current {collector:.3g} A lies outside the load's sweep")
    return (float(np.interp(collector, current, drop)), float(np.interp(collector, current, np.gradient(drop, current))),
            float(np.interp(collector, current, degeneration)))


def core_devices(where, temperature, solve):
    """The core at the corner's temperature, with its sensitivities and the loads' gain at its branch current."""
    point = solve()
    _, slope, degeneration = load_at(where, temperature, point.collector)
    return model.CoreDevices(point.vbg, model.core_sensitivities(solve), 1 / (point.collector * slope), degeneration)


def write_core_nodeset(where, temperature, name):
    """Every node of the core block at the end of its power-up, as guesses for Newton.

    With a handful of guesses taken from the model's solution, the core alone found its operating
    point at some corners and temperatures and not at others.
    """
    listing = where / f"core_listing_{temperature}"
    try:
        guesses = measure.final_values(listing)
    except measure.MeasureError as error:
        raise model.ModelError(str(error)) from None
    powered(guesses.get("vbg", 0.0), f"{listing.name} at the end of the power-up")
    (where / name).write_text("".join(f".nodeset v({node})={value:.5f}\n" for node, value in guesses.items()))


def rejection(where):
    """REFP's supply rejection against frequency in each range, from the core, the V09 filter and the REFP loop."""
    frequency, vbg, v09 = read_columns(where / "core_psrr", ["frequency", "v(vbg)", "v(v09)"])
    curves = {}
    for index, tree in enumerate(model.RANGES):
        gain_frequency, gain = read_columns(where / f"refp_gain_{index}", ["frequency", "v(refp)"])
        supply_frequency, own = read_columns(where / f"refp_supply_{index}", ["frequency", "v(refp)"])
        if not (np.allclose(gain_frequency.real, frequency.real) and np.allclose(supply_frequency.real, frequency.real)):
            raise model.ModelError("the core's and the REFP loop's AC runs have different frequencies")
        curves[tree.name] = model.refp_rejection_db(v09, gain, own)
    return frequency.real, curves


def worst_rejection(curves):
    """The lower rejection of the ranges at each frequency."""
    if not curves:
        raise model.ModelError("no range's rejection to compare")
    return np.min(np.array(list(curves.values())), axis=0)


def same_frequencies(frequency, other, what):
    if frequency.shape != other.shape or not np.allclose(frequency.real, other.real):
        raise model.ModelError(f"{what} and the core's noise run have different frequencies")


def noise(where):
    frequency, core = read_columns(where / "core_noise", ["frequency", "onoise_spectrum"])
    follower_frequency, follower = read_columns(where / "follower_noise", ["frequency", "onoise_spectrum"])
    same_frequencies(frequency, follower_frequency, "the follower's noise run")
    return frequency, model.vref_density(core, follower), core, follower


def write_noise_input(where):
    """VBG and V09 of the core's noise run, as the DC inputs of the divider and refamp blocks."""
    try:
        vbg, v09 = measure.read_row(where / "core_noise_op.dat", ["vbg", "v09"])
    except measure.MeasureError as error:
        raise model.ModelError(str(error)) from None
    powered(vbg, "core_noise_op.dat")
    (where / "noise_input.spice").write_text(f".param vbg_dc={vbg:.6f} v09_dc={v09:.6f}\n")
    return v09


def settled(path, tree, v09):
    """REFP and REFN of a refamp block run must sit near V09 over the range's feedback and REFN taps."""
    try:
        refp, refn = measure.read_row(path, ["refp", "refn"])
    except measure.MeasureError as error:
        raise model.ModelError(str(error)) from None
    for name, value, target in (("REFP", refp, v09 / tree.feedback), ("REFN", refn, v09 * tree.refn / tree.feedback)):
        if abs(value / target - 1) > SETTLED_REFERENCE:
            raise model.ModelError(f"{path.name}: {name} is {value:.4g} V, not near {target:.4g} V of the {tree.name} range")


def reference_noise(where):
    """VBG's density through the V09 filter into V09, then REFP, REFN and span densities in each range."""
    frequency, vbg = read_columns(where / "core_noise", ["frequency", "onoise_spectrum"])
    gain_frequency, divider_gain = read_columns(where / "divider_gain", ["frequency", "v(v09)"])
    own_frequency, divider_own = read_columns(where / "divider_noise", ["frequency", "onoise_spectrum"])
    same_frequencies(frequency, gain_frequency, "the divider's AC run")
    same_frequencies(frequency, own_frequency, "the divider's noise run")
    v09 = model.filtered_density(vbg, divider_gain, divider_own)

    densities, blocks = {}, {}
    for index, tree in enumerate(model.RANGES):
        gain_frequency, refp_gain, refn_gain = read_columns(where / f"refamp_gain_{index}", ["frequency", "v(refp)", "v(refn)"])
        same_frequencies(frequency, gain_frequency, f"the refamps' AC run of the {tree.name} range")
        own = {}
        for output in REFERENCE_OUTPUTS:
            own_frequency, own[output] = read_columns(where / f"refamp_{output}_{index}", ["frequency", "onoise_spectrum"])
            same_frequencies(frequency, own_frequency, f"the refamps' {output} noise run of the {tree.name} range")
        blocks[tree.name] = model.ReferenceBlock(refp_gain, refn_gain, own["refp"], own["refn"], own["span"])
        densities[tree.name] = model.reference_densities(v09, blocks[tree.name])
    return frequency.real, vbg, v09, densities, blocks


def write_table(path, header, rows):
    with open(path, "w") as table:
        table.write(header + "\n")
        for row in rows:
            table.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def main():
    where, root = Path(environment("SIGNOFF_DIR")), Path.cwd()
    corner_temperature = float(environment("SIGNOFF_TEMP"))
    if corner_temperature not in LISTING_TEMPERATURES:
        raise model.ModelError(f"the corner's {corner_temperature:g} C is not among the model's temperatures {LISTING_TEMPERATURES}")
    prepare(root, where, corner_temperature)
    for deck in DEVICE_DECKS:
        simulate(deck, where)
    macro_sweeps(where)

    write_core_nodeset(where, int(corner_temperature), "core_nodeset.spice")
    write_core_nodeset(where, NOISE_TEMPERATURE, "core_noise_nodeset.spice")
    for deck in CORE_DECKS:
        simulate(deck, where)
    operating_point(where / "core_op.dat")
    operating_point(where / "core_noise_op.dat")

    v09_dc = write_noise_input(where)
    for deck in NOISE_DECKS:
        simulate(deck, where)
    for deck in ("core_noise.sp",) + NOISE_DECKS:
        at_noise_temperature(where / deck.replace(".sp", ".log"))
    for index, tree in enumerate(model.RANGES):
        settled(where / f"refamp_op_{index}", tree, v09_dc)

    solvers = core_solvers(where)
    curves = against_temperature(where, solvers)
    residual = model.two_point_residual_c(TEMPERATURES, curves["tout"])
    write_table(where / "model.dat", "temperature vref_model_v vref_macro_v tout_v tout_residual_c vbg_model_v vbg_macro_v "
                "vptat_model_v vptat_macro_v tout_macro_v",
                zip(TEMPERATURES, curves["vref"], curves["vref_macro"], curves["tout"], residual, curves["vbg"],
                    curves["vbg_macro"], curves["vptat"], curves["vptat_macro"], curves["tout_macro"]))

    core = core_devices(where, int(corner_temperature), solvers[int(corner_temperature)])
    offsets = model.offset_table(core)
    with open(where / "offsets.dat", "w") as table:
        table.write("range source " + " ".join(f"{output}_mv" for output in model.OUTPUTS) + "\n")
        for name, rows in offsets.items():
            for source, row in rows.items():
                table.write(f"'{name}' '{source}' " + " ".join(f"{row[output] * 1e3:.4f}" for output in model.OUTPUTS) + "\n")

    frequency, psrr = rejection(where)
    write_table(where / "model_psrr.dat", "frequency refp_psrr_db " + " ".join(f"refp_psrr_{index}_db" for index in range(len(psrr))),
                zip(frequency, worst_rejection(psrr), *psrr.values()))
    noise_frequency, density, core_density, follower_density = noise(where)
    write_table(where / "model_noise.dat", "frequency vref_density core_density follower_density",
                zip(noise_frequency, density, np.abs(core_density), np.abs(follower_density)))
    reference_frequency, vbg_density, v09_density, references, blocks = reference_noise(where)
    header, columns = ["frequency", "vbg_density", "v09_density"], [reference_frequency, vbg_density, v09_density]
    for index, tree in enumerate(model.RANGES):
        for output in REFERENCE_OUTPUTS:
            header += [f"{output}_density_{index}", f"{output}_own_density_{index}"]
            columns += [references[tree.name][output], np.abs(getattr(blocks[tree.name], f"{output}_own"))]
    write_table(where / "model_reference_noise.dat", " ".join(header), zip(*columns))

    nominal = TEMPERATURES.index(20)
    print(f"# model against the macro at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")
    print(f"vref_err_mv = {model.largest_difference_mv(curves['vref'], curves['vref_macro']):.4f}")
    print(f"vbg_err_mv = {model.largest_difference_mv(curves['vbg'], curves['vbg_macro']):.4f}")
    print(f"vptat_err_mv = {model.largest_difference_mv(curves['vptat'], curves['vptat_macro']):.4f}")
    print(f"tout_nonlin_c = {np.max(np.abs(residual)):.4f}")
    print(f"tout_nonlin_macro_c = {np.max(np.abs(model.two_point_residual_c(TEMPERATURES, curves['tout_macro']))):.4f}")
    print(f"vref_tc_ppm = {measure.box_tc_ppm(TEMPERATURES, curves['vref']):.3f}")
    print(f"emission_20c = {curves['points'][nominal].emission:.5f}")
    print(f"branch_20c_ua = {curves['points'][nominal].collector * 1e6:.4f}")

    print(f"# untrimmed offsets at {corner_temperature:g} C, one sigma")
    for output in ("vref", "agnd"):
        print(f"{output}_sigma_mv = {model.total_sigma(offsets[model.RANGES[0].name], output) * 1e3:.4f}")
    for index, tree in enumerate(model.RANGES):
        for output in ("refp", "refn", "span"):
            print(f"{output}_sigma_{index}_mv = {model.total_sigma(offsets[tree.name], output) * 1e3:.4f}")

    print("# REFP supply rejection, the worse range")
    worst = worst_rejection(psrr)
    for label, hertz in (("10k", 1e4), ("100k", 1e5), ("1m", 1e6)):
        print(f"refp_{label}_db = {np.interp(np.log10(hertz), np.log10(frequency), worst):.3f}")
    print("# VREF noise at 125 C, 1 Hz to 1 MHz and to 100 MHz (wide)")
    print(f"vref_noise_uv = {measure.rms_noise(noise_frequency, density, 1, 1e6) * 1e6:.3f}")
    print(f"core_noise_uv = {measure.rms_noise(noise_frequency, core_density, 1, 1e6) * 1e6:.3f}")
    print(f"follower_noise_uv = {measure.rms_noise(noise_frequency, follower_density, 1, 1e6) * 1e6:.3f}")
    print(f"vref_noise_wide_uv = {measure.rms_noise(noise_frequency, density, 1, 100e6) * 1e6:.3f}")

    print("# V09, REFP, REFN and span noise at 125 C, 1 Hz to 1 MHz and to 100 MHz")
    print(f"v09_noise_uv = {measure.rms_noise(reference_frequency, v09_density, 1, 1e6) * 1e6:.3f}")
    print(f"v09_noise_wide_uv = {measure.rms_noise(reference_frequency, v09_density, 1, 100e6) * 1e6:.3f}")
    for index, tree in enumerate(model.RANGES):
        for output in REFERENCE_OUTPUTS:
            spectrum = references[tree.name][output]
            print(f"{output}_noise_{index}_uv = {measure.rms_noise(reference_frequency, spectrum, 1, 1e6) * 1e6:.3f}")
            print(f"{output}_noise_wide_{index}_uv = {measure.rms_noise(reference_frequency, spectrum, 1, 100e6) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
