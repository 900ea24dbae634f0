"""Write the static benches' nodesets from the power-ups that benches/listing.sp ran at each corner.

    python3 tools/nodeset.py RUNS OUT.spice
    python3 tools/nodeset.py --thermal RUNS OUT.spice

RUNS holds one listing run per corner and range (its run.sp and listing.dat), all at one
temperature setting: the corners' own (benches/nodeset.spice) or 125 C (benches/nodeset_125c.spice).
Each node gets its value at the end of the power-up in the 0.4 V range, plus its move to the
0.8 V range times {rng}. The locked corners differ in supply, so the file picks its set by {vdd}.
The self-heating nodes are left out, and --thermal writes them alone, for the benches that need them.
"""

import math
import re
import sys
from pathlib import Path

# The loops' outputs are left free. A guess there holds an amplifier's output against its own
# loop while the others are held, and Newton then failed from it: at VBG in the stability benches,
# at the buffer outputs at ff_hot in the 0.4 V range.
OUTPUTS = {"vref", "agnd", "refp", "refn", "tout"}
FREE = {"xdut.vbg"} | OUTPUTS
# The self-heating nodes of the npn13G2 (t) and rppd (dt) instances get a file of their own. At
# ff_hot, Newton stopped with NaN in the npn13G2 temperature limiter with them held in psrr, noise
# and stab_refn, and without them in stab_core and stab_tamp.
THERMAL = re.compile(r"\.d?t$")
RANGE_MOVE = 1e-3
# supply bands that tell the locked corners apart: ss_cold 2.97 V, tt 3.3 V, ff_hot 3.63 V
BANDS = (("vdd < 3.1", 2.97), ("vdd > 3.5", 3.63), (None, 3.3))


def settings(run_sp):
    """Supply, temperature and range of one run, from the header that signoff wrote."""
    text = Path(run_sp).read_text()
    found = {}
    for name, pattern in (("vdd", r"^\.param vdd=(\S+)"), ("rng", r"^\.param rng=(\S+)"), ("temp", r"^\.temp (\S+)")):
        values = re.findall(pattern, text, re.M)
        if not values:
            raise SystemExit(f"{run_sp}: no {name}")
        found[name] = float(values[-1])
    return found


def final_voltages(listing):
    """Every circuit node's value in the last row of a wrdata file written with wr_vecnames."""
    lines = [line.split() for line in Path(listing).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != len(lines[-1]):
        raise SystemExit(f"{listing} is not a table of named columns")
    values = {}
    for name, text in zip(lines[0], lines[-1]):
        if name == "time" or "#" in name or not (name.startswith("xdut.") or name in OUTPUTS):
            continue
        value = float(text)
        if not math.isfinite(value):
            raise SystemExit(f"{listing}: {name} is {text}")
        values[name] = value
    if not values:
        raise SystemExit(f"{listing} holds no node of the macro")
    return values


def collect(runs):
    """Node voltages by supply and range."""
    table = {}
    for run_sp in sorted(Path(runs).glob("**/run.sp")):
        setting = settings(run_sp)
        key = (setting["vdd"], int(setting["rng"]))
        if key in table:
            raise SystemExit(f"two runs at {key[0]} V, rng={key[1]} in {runs}")
        table[key] = (setting["temp"], final_voltages(run_sp.parent / "listing.dat"))
    missing = [(vdd, rng) for _, vdd in BANDS for rng in (0, 1) if (vdd, rng) not in table]
    if missing:
        raise SystemExit(f"{runs} lacks the runs at {missing}")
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


def main(runs, out_path, thermal=False):
    table = collect(runs)
    what = "self-heating nodes" if thermal else "static benches"
    lines = [f"* Starting guesses for the {what}, written by tools/nodeset.py from power-ups of",
             "* benches/listing.sp at each corner. Do not edit by hand."]
    for index, (condition, vdd) in enumerate(BANDS):
        temperature, narrow = table[(vdd, 0)]
        _, wide = table[(vdd, 1)]
        keyword = ".if" if index == 0 else ".elseif" if condition else ".else"
        lines.append(f"{keyword} ({condition})" if condition else keyword)
        lines.append(f"* {vdd:g} V, {temperature:g} C")
        lines += guesses(narrow, wide, thermal)
    lines.append(".endif")
    Path(out_path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--thermal"]
    if len(arguments) != 2:
        raise SystemExit(__doc__)
    main(*arguments, thermal="--thermal" in sys.argv[1:])
