"""Write the static benches' nodesets from the power-ups that benches/listing.sp ran at each corner.

    python3 tools/nodeset.py RUNS [RUNS ...] OUT.spice
    python3 tools/nodeset.py --thermal RUNS [RUNS ...] OUT.spice

Each RUNS folder holds listing runs (their run.sp and listing.dat), one per corner and range, all
at one temperature setting: the corners' own (benches/nodeset.spice) or 125 C (benches/nodeset_125c.spice).
Two folders may hold the same set, such as power-ups of the extracted core and of its schematic:
their nodes are merged, and a node that both hold takes its value from the folder named first.
ngspice ignores, with a warning, a nodeset on a node that its netlist does not have, so one file
serves both netlists.
Each node gets its value at the end of the power-up in the 0.4 V range, plus its move to the
0.8 V range times {rng}. The locked corners differ in supply, so their sets are picked by {vdd}.
A corner that carries the parameter opset (the crossed corners of signoff/crossings.toml) gets a
set of its own, picked by that number; the file defaults opset to 0, and signoff places a corner's
parameters after the deck, so they override the default. The self-heating nodes are left out, and
--thermal writes them alone, for the benches that need them.
"""

import math
import re
import sys
from pathlib import Path

from paitra import measure

# The loops' outputs are left free. A guess there holds an amplifier's output against its own
# loop while the others are held, and Newton then failed from it: at VBG in the stability benches,
# at the buffer outputs at ff_hot in the 0.4 V range.
OUTPUTS = {"vref", "agnd", "refp", "refn", "tout"}
FREE = {"xdut.vbg"} | OUTPUTS
# The self-heating nodes of the npn13G2 (t) and rppd (dt) instances get a file of their own. At
# ff_hot, Newton stopped with NaN in the npn13G2 temperature limiter with them held in psrr, noise
# and stab_refn, and without them in stab_core and stab_tamp (and in stab_refp at ff, 2.97 V).
THERMAL = re.compile(r"\.d?t$")
RANGE_MOVE = 1e-3
# supply bands that tell the locked corners apart: ss_cold 2.97 V, tt 3.3 V, ff_hot 3.63 V
BANDS = (("vdd < 3.1", 2.97), ("vdd > 3.5", 3.63), (None, 3.3))


def settings(run_sp):
    """Supply, temperature, range and guess set of one run, from the header that signoff wrote."""
    text = Path(run_sp).read_text()
    found = {}
    for name, pattern in (("vdd", r"^\.param vdd=(\S+)"), ("rng", r"^\.param rng=(\S+)"), ("temp", r"^\.temp (\S+)")):
        values = re.findall(pattern, text, re.M)
        if not values:
            raise SystemExit(f"{run_sp}: no {name}")
        found[name] = float(values[-1])
    sets = re.findall(r"^\.param opset=(\S+)", text, re.M)
    found["opset"] = int(float(sets[-1])) if sets else 0
    first = text.splitlines()[0] if text else ""
    found["corner"] = first[len("* run at "):] if first.startswith("* run at ") else ""
    return found


def final_voltages(listing):
    """Every node of the macro in the last row of a listing."""
    try:
        values = measure.final_values(listing, lambda name: name.startswith("xdut.") or name in OUTPUTS)
    except measure.MeasureError as error:
        raise SystemExit(str(error)) from None
    if not values:
        raise SystemExit(f"{listing} holds no node of the macro")
    return values


def collect(folders):
    """Node voltages by set and range: a locked corner's set is its supply, a crossing's its opset."""
    table = {}
    for runs in folders:
        found = sorted(Path(runs).glob("**/run.sp"))
        if not found:
            raise SystemExit(f"{runs} holds no run")
        seen = set()
        for run_sp in found:
            setting = settings(run_sp)
            key = (("opset", setting["opset"]) if setting["opset"] else ("vdd", setting["vdd"]), int(setting["rng"]))
            if key in seen:
                raise SystemExit(f"two runs of set {key[0]}, rng={key[1]} in {runs}")
            seen.add(key)
            voltages = final_voltages(run_sp.parent / "listing.dat")
            if key in table:
                first_setting, first = table[key]
                table[key] = (first_setting, {**voltages, **first})
            else:
                table[key] = (setting, voltages)
    missing = [(vdd, rng) for _, vdd in BANDS for rng in (0, 1) if (("vdd", vdd), rng) not in table]
    missing += [(key, rng) for key, _ in table for rng in (0, 1) if key[0] == "opset" and (key, rng) not in table]
    if missing:
        raise SystemExit(f"the runs at {missing} are missing")
    return table


def guesses(narrow, wide, thermal=False):
    lines = []
    for name in sorted(narrow):
        if name in FREE or bool(THERMAL.search(name)) != thermal or name not in wide:
            continue
        move = wide[name] - narrow[name]
        if abs(move) > RANGE_MOVE:
            lines.append(f".nodeset v({name})={{{narrow[name]:.4f}{move:+.4f}*rng}}")
        else:
            lines.append(f".nodeset v({name})={narrow[name]:.4f}")
    return lines


def label(setting):
    """The corner as the run's header names it, or its supply and temperature."""
    return setting["corner"] or f"{setting['vdd']:g} V, {setting['temp']:g} C"


def main(folders, out_path, thermal=False):
    table = collect(folders)
    what = "self-heating nodes" if thermal else "static benches"
    lines = [f"* Starting guesses for the {what}, written by tools/nodeset.py from power-ups of",
             "* benches/listing.sp at each corner. Do not edit by hand.",
             ".param opset=0"]
    sections = [(f"opset == 0 && {condition}" if condition else "opset == 0", ("vdd", vdd)) for condition, vdd in BANDS]
    sections += [(f"opset == {key[1]}", key) for key, rng in sorted(table) if key[0] == "opset" and rng == 0]
    for index, (condition, key) in enumerate(sections):
        setting, narrow = table[(key, 0)]
        _, wide = table[(key, 1)]
        lines.append(f"{'.if' if index == 0 else '.elseif'} ({condition})")
        lines.append(f"* {label(setting)}")
        lines += guesses(narrow, wide, thermal)
    lines.append(".endif")
    Path(out_path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--thermal"]
    if len(arguments) < 2:
        raise SystemExit(__doc__)
    main(arguments[:-1], arguments[-1], thermal="--thermal" in sys.argv[1:])
