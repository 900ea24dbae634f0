#!/usr/bin/env python3
"""Draw the datasheet's curves from a recorded sign-off run, and the drawn core."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from paitra import measure  # noqa: E402
from paitra.ports import nominal_outputs  # noqa: E402
from paitra.post import RECENT_PERIODS  # noqa: E402

DPI = 90
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "paitra.limits.toml"


def locked(path=LIMITS):
    """The supply of each locked corner, and the limit of each row, from the locked limits file."""
    with open(path, "rb") as file:
        limits = tomllib.load(file)
    corners = {corner["name"]: corner["vdd"] for corner in limits["corner"]}
    rows = {row["name"]: row["min"] if "min" in row else row["max"] for row in limits["spec"]}
    supplies = next(row["at"]["vdd"] for row in limits["spec"] if row["name"] == "vref_tc")
    return corners, rows, [f"{vdd:g}" for vdd in supplies]


CORNERS, ROWS, SUPPLIES = locked()
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
NOMINAL_SUPPLY = f"{CORNERS['tt']:g}"

# span of each RANGE setting (V)
SPANS = {wide: nominal_outputs(wide, 27)["span"] for wide in (0, 1)}
RANGE_STYLES = {0: "-", 1: "-."}

# settle: the deviation is taken from this long before the next kick, as in the settle row
SETTLED_BEFORE = 1e-9
SETTLE_WINDOW = 900e-9
PERIOD = 1e-6

PSRR_ROWS = {"refp_psrr_10k": 1e4, "refp_psrr_100k": 1e5}

LAYER_COLOURS = {"NWell": "#b8e0b8", "Activ": "#2e8b57", "GatPoly": "#d62728", "PolyRes": "#ff7f0e",
                 "EmWind": "#e377c2", "Metal1": "#1f77b4", "Metal2": "#9467bd", "Metal3": "#17becf",
                 "Metal4": "#8c564b", "Metal5": "#bcbd22", "MIM": "#f2c46d", "TopMetal1": "#7f7f7f"}


class PlotError(Exception):
    """An input that a plot needs is missing or unusable."""


def table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        return measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def point_tables(spec, bench, data, points, columns):
    """The bench's table at every point, or a failure that names each missing one."""
    missing = [point for point in points if not (spec / bench / point / data).is_file()]
    if missing:
        raise PlotError(f"no {data} under {spec / bench} for {', '.join(missing)}")
    return {point: table(spec / bench / point / data, columns) for point in points}


def model_tables(spec, data, columns, what):
    """The model's curve at each corner where it exists. A missing one is reported, not fatal."""
    found = {corner: table(spec / "model" / corner / data, columns)
             for corner in CORNERS if (spec / "model" / corner / data).is_file()}
    absent = [corner for corner in CORNERS if corner not in found]
    if absent:
        print(f"model {what} curve not found under {spec / 'model'} for {', '.join(absent)}: drawn without it")
    return found


def title(axes, what, source, label):
    axes.set_title(f"{what}\n{source}, {label}", fontsize=9)


def outside_legend(axes, handles=None, **options):
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0,
                **options)


def save(figure, output, name):
    figure.tight_layout()
    figure.savefig(output / name, dpi=DPI)
    plt.close(figure)


def corner_handles():
    return [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]


# VREF against temperature

def supply_spread(sweeps):
    """Largest difference between sweeps of one corner at the same temperature (V)."""
    temperatures = [temperature for temperature, _ in sweeps]
    if any(len(temperature) != len(temperatures[0]) or np.any(temperature != temperatures[0])
           for temperature in temperatures):
        raise PlotError("the supplies of one corner were swept over different temperatures")
    values = np.array([value for _, value in sweeps])
    return float(np.max(values.max(axis=0) - values.min(axis=0)))


def supply_style(supply):
    if supply == NOMINAL_SUPPLY:
        return dict(linewidth=1.8, linestyle="-")
    return dict(linewidth=0.8, linestyle="--" if float(supply) < float(NOMINAL_SUPPLY) else ":")


TC_SWEEPS = ("tc_cold.dat", "tc_hot.dat")


def tc_curve(folder):
    """VREF against temperature from the tc bench's two sweeps, each less its first point, as the
    tc row reads them."""
    parts = []
    for name in TC_SWEEPS:
        if not (folder / name).is_file():
            raise PlotError(f"no {name} in {folder}")
        temperature, vref = table(folder / name, ["temp-sweep", "v(vref)"])
        parts.append((temperature[1:], vref[1:]))
    temperature, vref = (np.concatenate(columns) for columns in zip(*parts))
    temperature, first = np.unique(temperature, return_index=True)
    return temperature, vref[first]


def vref_against_temperature(spec, output, label):
    points = [f"{corner}_vdd_{supply}" for corner in CORNERS for supply in SUPPLIES]
    tables = {point: tc_curve(spec / "tc" / point) for point in points}

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    # the nominal supply first, so the thin lines of the others stay visible on top of it
    for corner in CORNERS:
        for supply in sorted(SUPPLIES, key=lambda supply: supply != NOMINAL_SUPPLY):
            temperature, vref = tables[f"{corner}_vdd_{supply}"]
            axes.plot(temperature, vref * 1e3, color=COLOURS[corner], **supply_style(supply))
    spread = max(supply_spread([tables[f"{corner}_vdd_{supply}"] for supply in SUPPLIES]) for corner in CORNERS)
    axes.text(0.02, 0.04, f"the supplies differ by {spread * 1e3:.2f} mV at most", transform=axes.transAxes,
              fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, alpha=0.3)
    supplies = [Line2D([], [], color="grey", label=f"VDD {supply} V", **supply_style(supply)) for supply in SUPPLIES]
    outside_legend(axes, corner_handles() + supplies)
    title(axes, "VREF against temperature, three corners at three supplies", "extracted core", label)
    save(figure, output, "vref_tc.png")


# REFP supply rejection

def refp_rejection(spec, output, label):
    points = [f"{corner}_rng_{wide}" for corner in CORNERS for wide in SPANS]
    tables = point_tables(spec, "psrr", "psrr.dat", points, ["frequency", "v(refp)", "v(vdd_pin)"])
    model = model_tables(spec, "model_psrr.dat", ["frequency", "refp_psrr_db"], "PSRR")

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        for wide, span in SPANS.items():
            frequency, refp, supply = tables[f"{corner}_rng_{wide}"]
            axes.semilogx(frequency.real, -20 * np.log10(np.abs(refp / supply)), color=COLOURS[corner],
                          linestyle=RANGE_STYLES[wide], linewidth=1.0)
        if corner in model:
            frequency, rejection = model[corner]
            axes.semilogx(frequency, rejection, color=COLOURS[corner], linestyle="--", linewidth=1.0)
    for row, frequency in PSRR_ROWS.items():
        limit = ROWS[row]
        axes.plot(frequency, limit, marker="^", color="k", markersize=7, linestyle="none")
        axes.annotate(f"at least {limit:g} dB\nat {frequency / 1e3:g} kHz", (frequency, limit), xytext=(-6, 2),
                      textcoords="offset points", fontsize=7, ha="right", va="bottom")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("REFP PSRR (dB)")
    axes.grid(True, which="both", alpha=0.3)
    handles = corner_handles() + [Line2D([], [], color="grey", linestyle=RANGE_STYLES[wide], label=f"{span:g} V span")
                                  for wide, span in SPANS.items()]
    if model:
        handles.append(Line2D([], [], color="grey", linestyle="--", label="model"))
    outside_legend(axes, handles)
    source = "extracted core and model (dashed)" if model else "extracted core"
    title(axes, "REFP supply rejection, both ranges", source, label)
    save(figure, output, "refp_psrr.png")


# VREF noise density at 125 C

def vref_noise(spec, output, label):
    points = [f"{corner}_temp_125" for corner in CORNERS]
    tables = point_tables(spec, "noise", "noise.dat", points, ["frequency", "onoise_spectrum"])
    model = model_tables(spec, "model_noise.dat", ["frequency", "vref_density"], "noise")

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        frequency, density = tables[f"{corner}_temp_125"]
        total = measure.rms_noise(frequency, density, 1, 1e6)
        axes.loglog(frequency, np.abs(density), color=COLOURS[corner], linewidth=1.0,
                    label=f"{corner}, {total * 1e6:.1f} uV rms")
        if corner in model:
            frequency, density = model[corner]
            axes.loglog(frequency, np.abs(density), color=COLOURS[corner], linestyle="--", linewidth=1.0)
    finish_density(figure, axes, output, "vref_noise.png", "VREF output noise density at 125 C", "VREF noise",
                   "1 Hz to 1 MHz", ("--", "dashed") if model else None, label)


def finish_density(figure, axes, output, name, what, quantity, band, model_line, label):
    """Axes, legend and title of a noise density plot; model_line is (linestyle, its name) when drawn."""
    if model_line:
        axes.plot([], [], color="grey", linestyle=model_line[0], label="model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"{quantity} (V/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    outside_legend(axes, title=band, title_fontsize=7)
    source = f"extracted core .noise and model ({model_line[1]})" if model_line else "extracted core .noise"
    title(axes, what, source, label)
    save(figure, output, name)


# the span's noise density at 125 C, both ranges

SPAN_TABLES = {0: "noise_span.dat", 1: "noise_span_wide.dat"}


def span_noise(spec, output, label):
    points = [f"{corner}_temp_125" for corner in CORNERS]
    tables = {wide: point_tables(spec, "noise", data, points, ["frequency", "onoise_spectrum"])
              for wide, data in SPAN_TABLES.items()}
    model = model_tables(spec, "model_reference_noise.dat", ["frequency", "span_density_0", "span_density_1"],
                         "span noise")

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        for wide, style in RANGE_STYLES.items():
            frequency, density = tables[wide][f"{corner}_temp_125"]
            total = measure.rms_noise(frequency, density, 1, 100e6)
            axes.loglog(frequency, np.abs(density), color=COLOURS[corner], linestyle=style, linewidth=1.0,
                        label=f"{corner}, {SPANS[wide]:g} V span, {total * 1e6:.0f} uV rms")
    for corner, (frequency, *densities) in model.items():
        for density in densities:
            axes.loglog(frequency, np.abs(density), color=COLOURS[corner], linestyle=":", linewidth=0.8)
    finish_density(figure, axes, output, "span_noise.png", "Span noise density at 125 C", "REFP - REFN noise",
                   "1 Hz to 100 MHz", (":", "dotted") if model else None, label)


# REFP and REFN after the sampling kick

def last_kick(time, gate, gate_b, vdd, signals):
    """Each signal after the second-last switch closing, against its value just before the last one.

    Returns the time after the kick (s), the switch opening after the kick (s) and one deviation (V)
    per signal, up to SETTLE_WINDOW. Only the last periods are searched, because the record may begin
    with a supply ramp that moves the gates.
    """
    recent = time >= time[-1] - RECENT_PERIODS * PERIOD
    time, gate, gate_b = time[recent], gate[recent], gate_b[recent]
    signals = [signal[recent] for signal in signals]
    closings = measure.switch_events(time, gate, gate_b, vdd, "close")
    if len(closings) < 2:
        raise PlotError("fewer than two sampling kicks in the record")
    kick, next_kick = closings[-2], closings[-1]
    openings = measure.switch_events(time, gate, gate_b, vdd, "open")
    opening = openings[(openings > kick) & (openings < next_kick)]
    if len(opening) != 1:
        raise PlotError("the sampling switch does not open once between the last two kicks")

    settled_at = next_kick - SETTLED_BEFORE
    inside = (time >= kick) & (time <= min(kick + SETTLE_WINDOW, settled_at))
    deviations = [signal[inside] - np.interp(settled_at, time, signal) for signal in signals]
    return time[inside] - kick, opening[0] - kick, deviations


def settling(spec, output, label):
    points = [f"{corner}_rng_{wide}" for corner in CORNERS for wide in SPANS]
    tables = point_tables(spec, "settle", "sampled.dat", points,
                          ["time", "v(phi1_gate)", "v(phi1_gate_b)", "v(refp)", "v(refn)"])

    kicks = {}
    for corner, vdd in CORNERS.items():
        for wide in SPANS:
            time, gate, gate_b, refp, refn = tables[f"{corner}_rng_{wide}"]
            try:
                kicks[corner, wide] = last_kick(time, gate, gate_b, vdd, [refp, refn])
            except measure.MeasureError as error:
                raise PlotError(f"{spec / 'settle' / f'{corner}_rng_{wide}'}: {error}") from None

    figure, grid = plt.subplots(2, 2, figsize=(7.2, 5.0), sharex=True)
    for (corner, wide), (after, opening, deviations) in kicks.items():
        for row, deviation in enumerate(deviations):
            grid[row, wide].plot(after * 1e9, deviation * 1e3, color=COLOURS[corner], linewidth=1.0)
    opening = np.median([kick[1] for kick in kicks.values()])

    for wide, span in SPANS.items():
        band = span / 2048 * 1e3
        for row, name in enumerate(("REFP", "REFN")):
            axes = grid[row, wide]
            axes.axhspan(-band, band, color="green", alpha=0.15, linewidth=0)
            axes.axvline(ROWS[f"{name.lower()}_settle"], color="k", linestyle="--", linewidth=0.8)
            axes.axvspan(opening * 1e9, SETTLE_WINDOW * 1e9, color="grey", alpha=0.12, linewidth=0)
            axes.set_ylim(-8 * band, 8 * band)
            axes.set_xlim(0, SETTLE_WINDOW * 1e9)
            axes.grid(True, alpha=0.3)
            axes.set_title(f"{name}, {span:g} V span, band {band * 1e3:.0f} uV", fontsize=8)
            axes.set_ylabel("deviation (mV)", fontsize=8)
            axes.tick_params(labelsize=7)
        grid[1, wide].set_xlabel("time after the kick (ns)", fontsize=8)

    handles = corner_handles() + [
        Line2D([], [], color="green", alpha=0.3, linewidth=6, label="span/2048"),
        Line2D([], [], color="k", linestyle="--", linewidth=0.8, label="settling limit"),
        Line2D([], [], color="grey", alpha=0.25, linewidth=6, label="switch open")]
    figure.legend(handles=handles, fontsize=7, loc="lower center", ncol=6, frameon=False)
    figure.suptitle(f"REFP and REFN after a 2 pF sampling kick, against their value before the next kick"
                    f"\nextracted core, {label}", fontsize=9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output / "settle.png", dpi=DPI)
    plt.close(figure)


# the model bench's temperature sweep

MODEL_COLUMNS = ["temperature", "vref_model_v", "vref_macro_v", "tout_v", "tout_residual_c"]


def model_sweeps(spec):
    """model.dat of every corner, or None when the run has no model bench at all."""
    found = {corner: spec / "model" / corner / "model.dat" for corner in CORNERS}
    present = [corner for corner, path in found.items() if path.is_file()]
    if not present:
        return None
    if len(present) < len(CORNERS):
        missing = ", ".join(corner for corner in CORNERS if corner not in present)
        raise PlotError(f"no model.dat under {spec / 'model'} for {missing}")
    return {corner: dict(zip(MODEL_COLUMNS, table(path, MODEL_COLUMNS))) for corner, path in found.items()}


def difference_mv(model, macro):
    """Model minus macro, in mV."""
    return (np.asarray(model) - np.asarray(macro)) * 1e3


def value_and_error_panels(upper_label, lower_label, limit):
    """Two panels against temperature, the lower one with a +-limit band."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for bound in (-limit, limit):
        lower.axhline(bound, color="k", linestyle="--", linewidth=0.8)
    upper.set_ylabel(upper_label)
    lower.set_ylabel(lower_label)
    lower.set_xlabel("temperature (C)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    return figure, upper, lower


def temperature_output(sweeps, output, label):
    figure, upper, lower = value_and_error_panels("TOUT (V)", "residual (C)", ROWS["tout_nonlin"])
    for corner, sweep in sweeps.items():
        upper.plot(sweep["temperature"], sweep["tout_v"], color=COLOURS[corner], linewidth=1.0, label=corner)
        lower.plot(sweep["temperature"], sweep["tout_residual_c"], color=COLOURS[corner], linewidth=1.0)
    lower.plot([], [], color="k", linestyle="--", linewidth=0.8, label=f"{ROWS['tout_nonlin']:g} C (stretch)")
    outside_legend(upper)
    outside_legend(lower)
    title(upper, "TOUT and its residual after a line through -40 C and 125 C", "model", label)
    save(figure, output, "tout.png")


def vref_model_agreement(sweeps, output, label):
    figure, upper, lower = value_and_error_panels("VREF (mV)", "model - macro (mV)", ROWS["model_vref"])
    for corner, sweep in sweeps.items():
        upper.plot(sweep["temperature"], sweep["vref_macro_v"] * 1e3, color=COLOURS[corner], linewidth=1.0)
        upper.plot(sweep["temperature"], sweep["vref_model_v"] * 1e3, color=COLOURS[corner], linewidth=1.0,
                   linestyle="--")
        lower.plot(sweep["temperature"], difference_mv(sweep["vref_model_v"], sweep["vref_macro_v"]),
                   color=COLOURS[corner], linewidth=1.0)
    outside_legend(upper, corner_handles() + [Line2D([], [], color="grey", label="macro"),
                                              Line2D([], [], color="grey", linestyle="--", label="model")])
    outside_legend(lower, [Line2D([], [], color="k", linestyle="--", linewidth=0.8,
                                  label=f"{ROWS['model_vref']:g} mV limit")])
    title(upper, "VREF of the macro and of the model", "extracted core (macro) and model", label)
    save(figure, output, "vref_model.png")


def model_plots(spec, output, label):
    sweeps = model_sweeps(spec)
    if sweeps is None:
        print(f"no model.dat under {spec.parent}: tout.png and vref_model.png not drawn")
        return
    temperature_output(sweeps, output, label)
    vref_model_agreement(sweeps, output, label)


# the whole macro at tt

def main_transient(spec, output, label):
    path = spec / "main" / "tt" / "main.dat"
    names = ("VREF", "AGND", "REFP", "REFN", "TOUT")
    time, gate, gate_b, *outputs = table(
        path, ["time", "v(phi1_gate)", "v(phi1_gate_b)", "v(vref)", "v(agnd)", "v(refp)", "v(refn)", "v(tout)"])
    openings = measure.switch_events(time, gate, gate_b, CORNERS["tt"], "open")
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for name, signal in zip(names, outputs):
        axes.plot(openings * 1e6, measure.held_at(time, signal, openings), linewidth=0.9, label=name)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V at each sampling instant")
    axes.grid(True, alpha=0.3)
    outside_legend(axes)
    title(axes, "Whole macro at tt from its operating point, RANGE change at 7 us", "extracted core", label)
    save(figure, output, "main.png")


# the drawn core

def cell_size(box):
    left, bottom, right, top = box
    return f"{right - left:.0f} um x {top - bottom:.0f} um"


def port_labels(labels, spacing=8.0):
    """Port names joined where they would overprint, as (text, x, y) from the top down."""
    merged = []
    for text in sorted(labels, key=lambda text: -text["y"]):
        if merged and merged[-1][2] - text["y"] < spacing:
            name, x, y = merged[-1]
            merged[-1] = (f"{name}, {text['text']}", min(x, text["x"]), y)
        else:
            merged.append((text["text"], text["x"], text["y"]))
    return merged


def core_layout(path, output, label):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing: run tools/layout_plot.py on the GDS first")
    try:
        drawing = json.loads(path.read_text())
        box, layers, labels = drawing["box"], drawing["layers"], drawing["labels"]
    except (ValueError, KeyError) as error:
        raise PlotError(f"{path} is not a layout drawing ({error})") from None
    if not layers:
        raise PlotError(f"{path} holds no shapes")

    figure, axes = plt.subplots(figsize=(5.4, 5.6), layout="constrained")
    handles = []
    for layer in layers:
        colour = LAYER_COLOURS.get(layer["name"], "grey")
        outlines = [np.reshape(polygon, (-1, 2)) for polygon in layer["polygons"]]
        axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none", alpha=0.55))
        handles.append(Line2D([], [], color=colour, alpha=0.55, linewidth=6, label=layer["name"]))
    for text, x, y in port_labels(labels):
        axes.annotate(text, (x, y), fontsize=6, xytext=(-3, 0), textcoords="offset points", ha="right",
                      va="center")
    left, bottom, right, top = box
    axes.set_xlim(left - 45, right + 5)
    axes.set_ylim(bottom - 5, top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    title(axes, f"Bandgap core, {cell_size(box)}", "drawn layout (layout/core.py)", label)
    figure.savefig(output / "core_layout.png", dpi=DPI)
    plt.close(figure)


def run(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="sign-off output folder, e.g. build/signoff/paitra")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", required=True, help="the run named on each plot")
    parser.add_argument("--layout", type=Path, help="the core's polygons from tools/layout_plot.py")
    arguments = parser.parse_args(argv)
    spec = arguments.run / "spec"
    if not spec.is_dir():
        print(f"error: {spec} does not exist: name a sign-off run folder", file=sys.stderr)
        return 1
    arguments.output.mkdir(parents=True, exist_ok=True)

    drawings = [vref_against_temperature, refp_rejection, vref_noise, span_noise, settling, model_plots, main_transient]
    failed = 0
    for draw in drawings:
        try:
            draw(spec, arguments.output, arguments.label)
        except (PlotError, measure.MeasureError) as error:
            print(f"error: {draw.__name__}: {error}", file=sys.stderr)
            failed += 1
    if arguments.layout:
        try:
            core_layout(arguments.layout, arguments.output, arguments.label)
        except PlotError as error:
            print(f"error: core_layout: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(run())
