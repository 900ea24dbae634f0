"""Print a bench's figures as 'name = number' from the vectors its deck wrote in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .ports import nominal_outputs

SAMPLED_CYCLES = 5
KICK_CYCLES = 3
RECENT_PERIODS = 4


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(where)


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise measure.MeasureError(f"{name} is not set")
    return float(text)


def powered(vbg, supply_ua, vbg_nominal=1.2, share=0.1, least_supply_ua=50.0):
    """Whether VBG and the supply current are those of the powered-up macro."""
    return abs(vbg / vbg_nominal - 1) <= share and supply_ua >= least_supply_ua


def check_alive(table="alive.dat"):
    """Refuse a static run whose operating point is not the powered-up macro."""
    vbg, supply = measure.read_row(folder() / table, ["vbg_v", "supply_ua"])
    if not powered(vbg, supply):
        raise measure.MeasureError(f"the operating point is not the powered-up macro (VBG {vbg:.4g} V, "
                                   f"supply {supply:.4g} uA)")


def check_powered_record(vbg, current):
    """Refuse a transient that starts or ends away from the powered-up macro: ngspice falls back to a
    transient operating point when Newton fails, and that can leave the bandgap off."""
    for label, index in (("start", 0), ("end", -1)):
        if not powered(vbg[index], current[index] * 1e6):
            raise measure.MeasureError(f"the record's {label} is not the powered-up macro (VBG {vbg[index]:.4g} V, "
                                       f"supply {current[index] * 1e6:.4g} uA)")


def main_bench(arguments):
    time, gate, gate_b, vref, agnd, refp, refn, tout, vbg, current = measure.read_table(
        folder() / "main.dat", ["time", "v(phi1_gate)", "v(phi1_gate_b)", "v(vref)", "v(agnd)", "v(refp)", "v(refn)", "v(tout)",
                                "v(xdut.vbg)", "i(vsense)"])
    temperature, vdd = environment_number("SIGNOFF_TEMP"), environment_number("SIGNOFF_VDD")
    check_powered_record(vbg, current)
    openings = measure.switch_events(time, gate, gate_b, vdd, "open")
    worst = (0.0, "")
    windows = [("narrow", 0, arguments.toggle), ("wide", 1, arguments.stop)]
    for label, wide, stop in windows:
        start = stop - arguments.window
        readings = {name: measure.sampled_mean(time, signal, openings, start, stop, SAMPLED_CYCLES)
                    for name, signal in (("vref", vref), ("agnd", agnd), ("refp", refp), ("refn", refn), ("tout", tout))}
        readings["span"] = readings["refp"] - readings["refn"]
        for name, value in readings.items():
            print(f"{name}_{label}_v = {value:.6f}")
        error, name = measure.worst_error_pct(readings, nominal_outputs(wide, temperature))
        worst = max(worst, (error, f"{name}_{label}"))
    print(f"# largest error on {worst[1]}")
    print(f"err_pct = {worst[0]:.4f}")


def sampled_bench(arguments):
    """Settling of REFP and REFN after the last full kick, and the supply current over the last window."""
    time, gate, gate_b, refp, refn, vbg, current = measure.read_table(
        folder() / "sampled.dat", ["time", "v(phi1_gate)", "v(phi1_gate_b)", "v(refp)", "v(refn)", "v(xdut.vbg)", "i(vsense)"])
    vdd, wide = environment_number("SIGNOFF_VDD"), int(environment_number("SIGNOFF_RNG"))
    check_powered_record(vbg, current)
    span = nominal_outputs(wide, 27)["span"]

    # the last few periods only
    recent = time >= time[-1] - RECENT_PERIODS * 1e-6
    closings = measure.switch_events(time[recent], gate[recent], gate_b[recent], vdd, "close")
    if len(closings) < 2:
        raise measure.MeasureError("fewer than two sampling kicks in the record")
    kick, next_kick = closings[-2], closings[-1]
    openings = measure.switch_events(time[recent], gate[recent], gate_b[recent], vdd, "open")
    opening = openings[(openings > kick) & (openings < next_kick)]
    if len(opening) != 1:
        raise measure.MeasureError("the sampling switch does not open once between the last two kicks")
    # settled value: just before the next kick
    settled_at = next_kick - 1e-9
    for name, signal in (("refp", refp), ("refn", refn)):
        settling = measure.settle_time(time[recent], signal[recent], kick, opening[0], settled_at, span / 2048)
        print(f"{name}_ns = {settling * 1e9:.2f}")

    start = time[-1] - arguments.window
    if start < time[0]:
        raise measure.MeasureError("the record is shorter than the averaging window")
    inside = time >= start
    average = np.trapezoid(current[inside], time[inside]) / (time[-1] - time[inside][0])
    print(f"total_ua = {average * 1e6:.3f}")


def psrr_bench(arguments):
    check_alive()
    frequency, refp, supply = measure.read_table(folder() / "psrr.dat", ["frequency", "v(refp)", "v(vdd_pin)"])
    frequency = frequency.real
    for label, at in (("10k", 1e4), ("100k", 1e5), ("1m", 1e6)):
        print(f"refp_{label}_db = {measure.rejection_db(frequency, refp / supply, at):.3f}")


# the noise bench's spectra, one table an output, in the 0.4 V range and in the 0.8 V range
NOISE_TABLES = {"vref": "noise.dat", "agnd": "noise_agnd.dat", "refp": "noise_refp.dat", "refn": "noise_refn.dat",
                "span": "noise_span.dat"}
WIDE_RANGE_TABLES = {"refp": "noise_refp_wide.dat", "refn": "noise_refn_wide.dat", "span": "noise_span_wide.dat"}
SAMPLER_BANDWIDTH = 100e6


def noise_bench(arguments):
    check_alive()
    check_alive("alive_wide.dat")
    worst = (0.0, "")
    for wide, tables, suffix in ((0, NOISE_TABLES, ""), (1, WIDE_RANGE_TABLES, "_08")):
        for output, table in tables.items():
            frequency, density = measure.read_table(folder() / table, ["frequency", "onoise_spectrum"])
            print(f"{output}{suffix}_uv = {measure.rms_noise(frequency, density, 1, 1e6) * 1e6:.3f}")
            total = measure.rms_noise(frequency, density, 1, SAMPLER_BANDWIDTH)
            print(f"{output}{suffix}_wide_uv = {total * 1e6:.3f}")
            if output == "span":
                band = nominal_outputs(wide, 27)["span"] / 2048
                worst = max(worst, (total / band, "0.8 V range" if wide else "0.4 V range"))
    # the span's noise against the settling band, span/2048, in the worse range
    print(f"# span noise largest against span/2048 in the {worst[1]}")
    print(f"span_over_band = {worst[0]:.4f}")


def dc_bench(arguments):
    """The supply sweep's last point must be the powered macro at the corner's supply, and still."""
    supply, vref, vbg, current = measure.read_table(folder() / "dc.dat", ["v-sweep", "v(vref)", "v(xdut.vbg)", "i(vsense)"])
    if len(supply) < 2:
        raise measure.MeasureError("the supply sweep holds fewer than two points")
    vdd = environment_number("SIGNOFF_VDD")
    if abs(supply[-1] - vdd) > 1e-3:
        raise measure.MeasureError(f"the supply sweep ends at {supply[-1]:.4g} V, not at the corner's {vdd:g} V")
    if not powered(vbg[-1], current[-1] * 1e6):
        raise measure.MeasureError(f"the operating point is not the powered-up macro (VBG {vbg[-1]:.4g} V, "
                                   f"supply {current[-1] * 1e6:.4g} uA)")
    if abs(vref[-1] - vref[-2]) > arguments.drift:
        raise measure.MeasureError(f"VREF moves {abs(vref[-1] - vref[-2]) * 1e6:.1f} uV over the sweep's last step")


def tc_bench(arguments):
    """Box TC of VREF from the cold and the hot sweep, each less its first point."""
    sweeps = []
    for name in ("tc_cold.dat", "tc_hot.dat"):
        temperature, vref, vbg, current = measure.read_table(
            folder() / name, ["temp-sweep", "v(vref)", "v(xdut.vbg)", "i(vsense)"])
        if len(temperature) < 3:
            raise measure.MeasureError(f"{name} holds fewer than three temperatures")
        sweeps.append((temperature[1:], vref[1:], vbg[1:], current[1:]))

    # two sweeps that each found the powered macro meet at one VREF
    (cold_t, cold_v, *_), (hot_t, hot_v, *_) = sweeps
    shared = np.intersect1d(cold_t, hot_t)
    if not len(shared):
        raise measure.MeasureError("the cold and hot sweeps share no temperature")
    apart = max(abs(np.interp(at, cold_t[::-1], cold_v[::-1]) - np.interp(at, hot_t, hot_v)) for at in shared)
    if apart > arguments.drift:
        raise measure.MeasureError(f"the cold and hot sweeps read VREF {apart * 1e6:.1f} uV apart where they meet")

    temperature, vref, vbg, current = (np.concatenate(columns) for columns in zip(*sweeps))
    low, high = arguments.span
    if temperature.min() > low or temperature.max() < high:
        raise measure.MeasureError(f"the sweeps cover {temperature.min():g} C to {temperature.max():g} C, "
                                   f"not {low:g} C to {high:g} C")
    for at, vbg_at, current_at in zip(temperature, vbg, current):
        if not powered(vbg_at, current_at * 1e6):
            raise measure.MeasureError(f"the sweep at {at:g} C is not the powered macro (VBG {vbg_at:.4g} V, "
                                       f"supply {current_at * 1e6:.4g} uA)")
    print(f"vref_tc_ppm = {measure.box_tc_ppm(temperature, vref):.3f}")


def startup_bench(arguments):
    time, vref, *vce = measure.read_table(folder() / "startup.dat", ["time", "v(vref)", *arguments.vce])
    ramp_end = environment_number("SIGNOFF_TRAMP") + arguments.delay
    final = vref[-1]
    outside = np.nonzero(np.abs(vref - final) > 0.005 * final)[0]
    last_out = time[outside[-1]] if len(outside) else time[0]
    if last_out >= time[-1] - arguments.hold:
        raise measure.MeasureError("VREF was still moving at the end of the record")
    print(f"t_us = {max(last_out - ramp_end, 0.0) * 1e6:.3f}")
    print(f"vce_max_v = {max(float(np.max(column)) for column in vce):.4f}")


def powerup_bench(arguments):
    """VREF at the end of the two power-ups, and its shift from the one at 0 V to the one from below."""
    vref_at, lines = {}, []
    for label, start in (("zero", arguments.starts[0]), ("below", arguments.starts[1])):
        time, supply, vbg, vref, current = measure.read_table(
            folder() / f"powerup_{label}.dat", ["time", "v(supply_src)", "v(xdut.vbg)", "v(vref)", "i(vsense)"])
        # a run that began from an operating point at full supply is no power-up
        if abs(supply[0] - start) > 1e-3:
            raise measure.MeasureError(f"the {label} run starts its supply at {supply[0]:.4g} V, not {start:g} V")
        if not time[0] <= arguments.at - arguments.hold < arguments.at <= time[-1]:
            raise measure.MeasureError(f"the {label} run does not cover {arguments.at:g} s")
        at = [arguments.at - arguments.hold, arguments.at]
        early, late = np.interp(at, time, vref)
        vbg_late, current_late = (float(np.interp(arguments.at, time, signal)) for signal in (vbg, current))
        # two dead macros agree as well as two live ones
        if not powered(vbg_late, current_late * 1e6):
            raise measure.MeasureError(f"the {label} run has not powered up the macro (VBG {vbg_late:.4g} V, "
                                       f"supply {current_late * 1e6:.4g} uA)")
        vref_at[label] = late
        lines += [f"vref_{label}_mv = {late * 1e3:.4f}", f"drift_{label}_mv = {(late - early) * 1e3:.4f}"]
    shift = vref_at["below"] - vref_at["zero"]
    lines += [f"vref_shift_mv = {shift * 1e3:.4f}", f"vref_diff_mv = {abs(shift) * 1e3:.4f}"]
    print("\n".join(lines))


def kick_bench(arguments):
    """Block benches: each output held at the last sampling openings, against its nominal value."""
    outputs = {"tempamp_kick": ["tout"], "refamp_kick": ["refp", "refn"]}[arguments.record]
    time, gate, gate_b, *signals = measure.read_table(
        folder() / f"{arguments.record}.dat", ["time", "v(phi1_gate)", "v(phi1_gate_b)", *(f"v({name})" for name in outputs)])
    vdd, temperature = environment_number("SIGNOFF_VDD"), environment_number("SIGNOFF_TEMP")
    wide = int(environment_number("SIGNOFF_RNG")) if "refp" in outputs else 1
    nominal = nominal_outputs(wide, temperature)
    openings = measure.switch_events(time, gate, gate_b, vdd, "open")
    for name, signal in zip(outputs, signals):
        held = measure.sampled_mean(time, signal, openings, time[-1] - arguments.window, time[-1], KICK_CYCLES)
        print(f"{name}_held_v = {held:.6f}")
        print(f"{name}_held_err_pct = {100 * (held / nominal[name] - 1):.4f}")


def stab_bench(arguments):
    check_alive()
    frequency, v_return, v_drive = measure.read_table(folder() / "loop_voltage.dat", ["frequency", "loop_return", "loop_drive"])
    frequency_i, i_probe = measure.read_table(folder() / "loop_current.dat", ["frequency", "i_probe"])
    if len(frequency_i) != len(frequency) or not np.allclose(frequency_i.real, frequency.real):
        raise measure.MeasureError("the two loop runs have different frequencies")
    margin, crossover = measure.phase_margin(frequency.real, measure.tian_loop_gain(v_return, v_drive, i_probe))
    print(f"crossover_hz = {crossover:.4g}")
    print(f"pm_deg = {margin:.3f}")


BENCHES = {"main": main_bench, "sampled": sampled_bench, "psrr": psrr_bench, "noise": noise_bench, "dc": dc_bench,
           "tc": tc_bench, "startup": startup_bench, "stab": stab_bench, "powerup": powerup_bench, "kick": kick_bench}


def run(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m paitra.post")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--toggle", type=float, help="main: RANGE change (s)")
    parser.add_argument("--stop", type=float, help="main: end of the run (s)")
    parser.add_argument("--window", type=float, default=5e-6, help="main: window before each end; sampled: supply current window (s)")
    parser.add_argument("--delay", type=float, default=0.0, help="startup: start of the supply ramp (s)")
    parser.add_argument("--hold", type=float, default=5e-6, help="startup: settled stretch needed at the end; powerup: stretch over which the drift is read (s)")
    parser.add_argument("--drift", type=float, default=20e-6, help="dc: largest VREF move over the supply sweep's last step; tc: largest VREF difference where the sweeps meet (V)")
    parser.add_argument("--span", type=float, nargs=2, default=[-40.0, 125.0], help="tc: temperatures the sweeps must cover (C)")
    parser.add_argument("--vce", nargs="*", default=[], help="startup: collector-emitter vectors")
    parser.add_argument("--at", type=float, default=80e-6, help="powerup: instant at which VREF is compared (s)")
    parser.add_argument("--record", choices=["tempamp_kick", "refamp_kick"], default="tempamp_kick", help="kick: the block bench's record")
    parser.add_argument("--starts", type=float, nargs=2, default=[0.0, -0.1], help="powerup: supply at the start of each run (V)")
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
