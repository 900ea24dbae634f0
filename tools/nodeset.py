"""Write benches/nodeset.spice from the operating point listing of a converged run.

    python3 tools/nodeset.py RUN_LOG VDD benches/nodeset.spice
    python3 tools/nodeset.py --hot RUN_LOG VDD benches/nodeset_125c.spice

RUN_LOG is an ngspice log with the 'Node Voltage' table of the whole macro (xdut), run in the
0.4 V range (rng = 0). Nodes that sit a fixed drop below the supply are written relative to
{vdd}, and the nodes that RANGE moves carry their shift times {rng}. The nodes that move with
temperature are left out, except with --hot, which writes only them, from a run at 125 C, for
the benches that start at 125 C whatever the corner.
"""

import re
import sys

# nodes that hang a fixed drop below VDD: PMOS loads, sources and their gates
SUPPLY_SIDE = {
    "xdut.xblocks.xcore.sense1", "xdut.xblocks.xcore.sense2", "xdut.xblocks.xcore.load1", "xdut.xblocks.xcore.load2", "xdut.xblocks.xcore.pbias",
    "xdut.xblocks.xcore.cascode_source", "xdut.xblocks.xcore.iref_source", "xdut.xblocks.xcore.bias_source", "xdut.xblocks.xcore.pcascode",
    "xdut.xblocks.xcore.tail", "xdut.xblocks.xcore.fold_out", "xdut.xblocks.xcore.fold_mirror", "xdut.xblocks.xcore.fold_source1",
    "xdut.xblocks.xcore.fold_source2", "xdut.xblocks.xcore.output_source", "xdut.xblocks.xcore.startup_chain1",
    "xdut.xblocks.xcore.startup_chain2", "xdut.xblocks.xbias.pbias", "xdut.xblocks.ib_agnd", "xdut.xblocks.ib_vref", "xdut.xblocks.ib_refp",
    "xdut.xblocks.ib_refn", "xdut.xblocks.ib_temp", "xdut.xblocks.xagnd.cascode", "xdut.xblocks.xagnd.tail_drain",
}

# volts that each node moves from the 0.4 V range to the 0.8 V range
RANGE_SHIFT = {"refp": 0.2, "refn": -0.2, "xdut.xblocks.tapn": -0.2, "xdut.xblocks.xrefn.tail": -0.2}
OUTPUTS = {"vref", "agnd", "refp", "refn", "tout"}

# Nodes that move with temperature by 0.1 V or more between -40 C and 125 C: a guess from 27 C
# there stopped Newton at the temperature extremes, where no guess at all let it converge.
TEMPERATURE_MOVED = {
    "xdut.xblocks.vptat", "xdut.xblocks.xcore.emitter2", "xdut.xblocks.xcore.cascode_gate", "xdut.xblocks.xcore.startup_chain2",
    "xdut.xblocks.xcore.startup_chain3", "xdut.xblocks.xbias.cascode", "xdut.xblocks.xvref.tail", "xdut.xblocks.xagnd.tail", "xdut.xblocks.xrefp.tail",
    "xdut.xblocks.xrefn.tail", "xdut.xblocks.xtemp.tail", "xdut.xblocks.xtemp.feedback", "xdut.xblocks.xtemp.stage1",
    "xdut.xblocks.xtemp.miller", "xdut.xblocks.xtemp.clampbias", "xdut.xblocks.xtemp.clampmid", "tout",
}

# the start-up chain hangs from VDD as well, so at 125 C it is written relative to {vdd}
HOT_SUPPLY_SIDE = {"xdut.xblocks.xcore.startup_chain2", "xdut.xblocks.xcore.startup_chain3"}

# resistor taps follow their ends, and the RANGE logic follows its input, so they need no guess
TAPS = re.compile(r"xdut\.xblocks\.(xdivider\.\w+|xtree\.(wide|narrow)\d+|xtree\.range_\w+|xtemp\.(top|bottom)\d+)$")
NODE = re.compile(r"xdut(\.xblocks)?(\.x[a-z]+)?\.[a-z_][a-z_0-9]*$")


def listing(text):
    """The node voltages of the first 'Node Voltage' table in an ngspice log."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"])
    except StopIteration:
        raise SystemExit("no 'Node Voltage' table in the log") from None
    voltages = {}
    for line in lines[start + 2:]:
        fields = line.split()
        if len(fields) != 2:
            break
        voltages[fields[0]] = float(fields[1])
    if not voltages:
        raise SystemExit("the 'Node Voltage' table is empty")
    return voltages


def guess(name, value, vdd, supply_side):
    """One .nodeset line: relative to {vdd} for a supply-side node, with the RANGE shift where one moves."""
    if name in supply_side:
        return f".nodeset v({name})={{vdd-{vdd - value:.3f}}}"
    if name in RANGE_SHIFT:
        return f".nodeset v({name})={{{value:.3f}{RANGE_SHIFT[name]:+.1f}*rng}}"
    return f".nodeset v({name})={value:.3f}"


def main(log_path, vdd, out_path, hot=False):
    vdd = float(vdd)
    voltages = listing(open(log_path).read())
    missing = (SUPPLY_SIDE | set(RANGE_SHIFT) | OUTPUTS | TEMPERATURE_MOVED) - set(voltages)
    if missing:
        raise SystemExit(f"the listing lacks {', '.join(sorted(missing))}")
    if hot:
        lines = [
            "* Starting guesses at 125 C for the nodes that move with temperature, written by",
            f"* tools/nodeset.py --hot from the operating point at ff_hot ({vdd:g} V, 125 C). Do not edit by hand.",
        ]
        lines += [guess(name, voltages[name], vdd, HOT_SUPPLY_SIDE) for name in sorted(TEMPERATURE_MOVED)]
    else:
        lines = [
            "* Starting guesses for the macro's operating point, written by tools/nodeset.py from the",
            f"* operating point at tt ({vdd:g} V, 27 C). Do not edit by hand.",
        ]
        lines += [guess(name, value, vdd, SUPPLY_SIDE) for name, value in voltages.items()
                  if (NODE.match(name) or name in OUTPUTS) and not TAPS.match(name) and name not in TEMPERATURE_MOVED]
        lines.append(".nodeset v(xdut.xblocks.xtree.range_low)={vdd*(1-rng)} v(xdut.xblocks.xtree.range_high)={vdd*rng}")
    open(out_path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--hot"]
    if len(arguments) != 3:
        raise SystemExit(__doc__)
    main(*arguments, hot="--hot" in sys.argv[1:])
