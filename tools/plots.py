#!/usr/bin/env python3
"""Draw the datasheet's curves from the vectors of a sign-off run (schematic netlists)."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from paitra import measure  # noqa: E402


def runs(spec, bench, data):
    """The bench's run folders that hold the data file, by point name."""
    found = sorted((folder.name, folder / data) for folder in (spec / bench).glob("*") if (folder / data).is_file())
    if not found:
        raise SystemExit(f"no {data} under {spec / bench}: run the bench first")
    return found


def vref_against_temperature(spec, output, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for point, path in runs(spec, "tc", "tc.dat"):
        temperature, vref = measure.read_table(path, ["temperature", "vref"])
        axes.plot(temperature, vref * 1e3, label=point)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"VREF against temperature\nschematic, {label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "vref_tc.png", dpi=90)


def refp_rejection(spec, output, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for point, path in runs(spec, "psrr", "psrr.dat"):
        frequency, refp, supply = measure.read_table(path, ["frequency", "v(refp)", "v(vdd_pin)"])
        axes.semilogx(frequency.real, -20 * np.log10(np.abs(refp / supply)), label=point)
    axes.axhline(40, color="k", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("REFP supply rejection (dB)")
    axes.set_title(f"REFP supply rejection\nschematic, {label}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "refp_psrr.png", dpi=90)


def main_transient(spec, output, label):
    path = spec / "main" / "tt" / "main.dat"
    names = ("VREF", "AGND", "REFP", "REFN", "TOUT")
    time, gate, gate_b, *outputs = measure.read_table(
        path, ["time", "v(phi1_gate)", "v(phi1_gate_b)", "v(vref)", "v(agnd)", "v(refp)", "v(refn)", "v(tout)"])
    openings = measure.switch_events(time, gate, gate_b, 3.3, "open")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name, signal in zip(names, outputs):
        axes.plot(openings * 1e6, measure.held_at(time, signal, openings), linewidth=0.9, label=name)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V at each sampling instant")
    axes.set_title(f"Whole macro at tt, power-up and RANGE change\nschematic, {label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=5)
    figure.tight_layout()
    figure.savefig(output / "main.png", dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="sign-off output folder, e.g. build/signoff/paitra")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", default="signoff run", help="the run named on each plot")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    spec = arguments.run / "spec"
    for draw in (vref_against_temperature, refp_rejection, main_transient):
        draw(spec, arguments.output, arguments.label)
