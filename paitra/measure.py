"""Figures that the benches print, computed from the vectors that ngspice writes."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure: missing, garbled, or the event never happens."""


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    Complex vectors arrive as two columns (real, imaginary) under one name, and come back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path} has rows of different lengths")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")

    # a complex vector takes two columns under one name, real then imaginary
    if width != len(names):
        raise MeasureError(f"{path}: {width} columns under {len(names)} names")
    per_name, index = {}, 0
    while index < width:
        name = names[index].lower()
        if index + 1 < width and names[index + 1].lower() == name:
            per_name[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            per_name[name] = data[:, index]
            index += 1

    missing = [name for name in columns if name.lower() not in per_name]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return [per_name[name.lower()] for name in columns]


def read_row(path, columns):
    """Named values from a file of one header line and one line of numbers (an operating point)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path} is not one row of named values")
    try:
        values = dict(zip((name.lower() for name in lines[0]), (float(value) for value in lines[1])))
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    missing = [name for name in columns if name.lower() not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(values[name.lower()]) for name in columns):
        raise MeasureError(f"{path} holds a value that is not a number")
    return [values[name.lower()] for name in columns]


def final_values(path, keep=lambda name: True):
    """Each kept vector's value in the last row of a wrdata listing written with wr_vecnames.

    The sweep column (time) and device-internal vectors (a name holding '#') are never kept.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != len(lines[-1]):
        raise MeasureError(f"{path} is not a table of named columns")
    values = {}
    for name, text in zip(lines[0], lines[-1]):
        if name == "time" or "#" in name or not keep(name):
            continue
        value = float(text)
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {text}")
        values[name] = value
    return values


def crossings(time, signal, level, edge):
    """Times at which the signal crosses the level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = signal > level
    if edge == "rise":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def held_at(time, signal, instants):
    """The signal at the last record point at or before each instant.

    A switch's charge injection is a spike inside one time step of the record, so interpolating
    towards the next point would read part of the spike before the switch has moved.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return signal[np.searchsorted(time, instants, side="right") - 1]


def departure(time, gate, edges, tolerance, lookback=5e-9):
    """The last record point before each edge at which the gate still sits at its earlier level.

    The level is the gate's value `lookback` before the edge, so supply ripple on a gate's rail is
    not taken for its edge.
    """
    found = []
    for edge in edges:
        level = np.interp(edge - lookback, time, gate)
        window = np.nonzero((time >= edge - lookback) & (time <= edge))[0]
        moved = np.abs(gate[window] - level) > tolerance
        first = window[np.argmax(moved)] if moved.any() else window[-1]
        found.append(time[max(first - 1, 0)])
    return np.array(found)


def switch_events(time, gate, gate_b, vdd, event, skew=50e-9):
    """Instants at which a CMOS sampling switch starts to open or to close.

    The NMOS and PMOS gates move one inverter apart. Each edge is found where its gate crosses 2% of
    the supply from its rail, and paired with the nearest opposite edge of the other gate. The event
    is the earlier gate's departure from its rail (0.1% of the supply), because the gate overlap
    couples into the output from there on: at the 2% crossing a fast PMOS edge at ff, 2.97 V had
    already lifted REFP by 0.45 mV, more than the settling band of the 0.8 V range.
    """
    near, far = 0.02 * vdd, 0.98 * vdd
    if event == "open":
        nmos, pmos = crossings(time, gate, far, "fall"), crossings(time, gate_b, near, "rise")
    elif event == "close":
        nmos, pmos = crossings(time, gate, near, "rise"), crossings(time, gate_b, far, "fall")
    else:
        raise MeasureError(f"event must be open or close, not {event}")
    if len(nmos) == 0 or len(pmos) == 0:
        raise MeasureError(f"the sampling switch never starts to {event} in the record")
    nearest = pmos[np.abs(pmos[None, :] - nmos[:, None]).argmin(axis=1)]
    if np.any(np.abs(nearest - nmos) > skew):
        raise MeasureError("the two gates of the sampling switch do not move together")
    tolerance = 1e-3 * vdd
    return np.minimum(departure(time, gate, nmos, tolerance), departure(time, gate_b, nearest, tolerance))


def sampled_mean(time, signal, openings, start, stop, cycles):
    """Mean of the signal held at the last `cycles` switch openings inside (start, stop].

    This is the value that a converter holds on its sampling capacitor.
    """
    edges = openings[(openings > start) & (openings <= stop)]
    if len(edges) < cycles:
        raise MeasureError(f"only {len(edges)} sampling edges between {start:g} s and {stop:g} s, {cycles} wanted")
    return float(np.mean(held_at(time, signal, edges[-cycles:])))


def worst_error_pct(readings, nominal):
    """Largest |reading / nominal - 1| in percent, and the name that gives it."""
    if set(readings) != set(nominal) or not readings:
        raise MeasureError("the readings and the nominal values name different outputs")
    errors = {name: abs(readings[name] / nominal[name] - 1) * 100 for name in readings}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def settle_time(time, signal, kick, opening, settled_at, band):
    """Time from the kick to the last exit from the band |v - v(settled_at)| <= band while the switch is closed.

    The converter holds the value at the opening, so what follows the opening (the switch's own charge
    injection among it) does not count. An output still outside the band at the opening has not settled
    in the sampling phase, and gets the whole period up to settled_at. settled_at is the end of the cycle,
    just before the next kick. An output that never leaves the band settles in zero time.
    """
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not time[0] <= kick < opening < settled_at <= time[-1]:
        raise MeasureError("the kick, the opening and the settling instant must lie in the record, in that order")
    final = float(np.interp(settled_at, time, signal))
    if abs(float(held_at(time, signal, [opening])[0]) - final) > band:
        return float(settled_at - kick)
    inside = (time >= kick) & (time <= opening)
    window_time, window = time[inside], signal[inside]
    outside = np.abs(window - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the exit between the last sample outside and the first one inside
    edge = final + band * np.sign(window[last] - final)
    share = (edge - window[last]) / (window[last + 1] - window[last])
    return float(window_time[last] + share * (window_time[last + 1] - window_time[last]) - kick)


def tian_loop_gain(v_return, v_drive, i_probe):
    """Loop gain by Tian's method from two AC runs at one break point.

    v_return, v_drive: the voltages on either side of the probe source in the voltage-injection run
    (v_return on the side that the loop drives). i_probe: the current through the probe, from the return
    side to the drive side, in the run that injects 1 A into the return side.
    """
    voltage_ratio = -v_return / v_drive
    current_ratio = (1 - i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first fall of |T| through one, and that frequency."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls through one")
    index = falls[0]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = -log_m[0] / (log_m[1] - log_m[0])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    # negative feedback: T is positive at low frequency, so its phase starts near zero
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180 + math.degrees(phase_at)), float(crossover)


def box_tc_ppm(temperature, value):
    """Box-method temperature coefficient: (max - min) / (mean of max and min) / temperature span, in ppm/C."""
    temperature, value = np.asarray(temperature, float), np.asarray(value, float)
    if len(value) < 2 or np.ptp(temperature) <= 0:
        raise MeasureError("a temperature coefficient needs at least two temperatures")
    middle = (value.max() + value.min()) / 2
    return float(np.ptp(value) / middle / np.ptp(temperature) * 1e6)


def rms_noise(frequency, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) from low to high, integrating its square in log frequency."""
    frequency, density = np.asarray(frequency, float), np.abs(np.asarray(density))
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError(f"the spectrum runs {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    f, power = frequency[inside], density[inside] ** 2
    # power spectral density integrated over ln f: S f d(ln f)
    return float(math.sqrt(np.trapezoid(power * f, np.log(f))))


def rejection_db(frequency, transfer, at):
    """Supply rejection -20 log10 |H| at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    gain_db = 20 * np.log10(np.abs(transfer))
    return float(-np.interp(math.log10(at), np.log10(frequency), gain_db))
