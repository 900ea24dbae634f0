"""Error and noise model of Paitra, with its parameters from block simulations at one corner."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Brokaw pair, unit instances of npn13G2
Q1_UNITS = 16
Q2_UNITS = 128
AREA_RATIO = Q2_UNITS / Q1_UNITS

# two-point fit of the temperature output
FIT_LOW_C = -40.0
FIT_HIGH_C = 125.0


class ModelError(ValueError):
    """A block result that is missing, garbled or out of the model's range."""


def thermal_voltage(temperature_c):
    return BOLTZMANN / CHARGE * (np.asarray(temperature_c, dtype=float) + KELVIN)


@dataclass
class UnitTransistor:
    """One npn13G2 unit at one temperature: its terminal currents against VBE.

    The emitter current is taken as simulated, not as IC + IB: at 125 C about 0.4% of a Q2 unit's
    collector current leaks to the substrate and never reaches R2.
    """

    vbe: np.ndarray
    collector: np.ndarray
    base: np.ndarray
    emitter: np.ndarray

    def __post_init__(self):
        columns = [np.asarray(column, dtype=float) for column in (self.vbe, self.collector, self.base, self.emitter)]
        self.vbe, self.collector, self.base, self.emitter = columns
        if len({len(column) for column in columns}) != 1 or len(self.vbe) < 3:
            raise ModelError("the unit transistor's sweep needs at least three points of VBE, IC, IB and IE")
        if not all(np.all(np.isfinite(column)) for column in columns):
            raise ModelError("the unit transistor's sweep holds a number that is not finite")
        if np.any(self.base <= 0) or np.any(self.emitter <= 0) or np.any(np.diff(self.collector) <= 0) or self.collector[0] <= 0:
            raise ModelError("the unit transistor's currents must be positive, and IC must rise with VBE")

    @classmethod
    def from_sweep(cls, vbe, collector, base, emitter, least_current=1e-9):
        """The part of a VBE sweep where IC is well above the junctions' leakage, in rising VBE."""
        order = np.argsort(vbe)
        vbe, collector, base, emitter = (np.asarray(column, dtype=float)[order] for column in (vbe, collector, base, emitter))
        kept = collector >= least_current
        return cls(vbe[kept], collector[kept], base[kept], emitter[kept])

    def base_emitter(self, collector):
        """VBE at a collector current, interpolated in log(IC)."""
        return self._at(collector, self.vbe)

    def base_current(self, collector):
        return np.exp(self._at(collector, np.log(self.base)))

    def emitter_current(self, collector):
        return np.exp(self._at(collector, np.log(self.emitter)))

    def _at(self, collector, column):
        if np.any(np.asarray(collector) < self.collector[0]) or np.any(np.asarray(collector) > self.collector[-1]):
            raise ModelError(f"a collector current of {np.min(collector):.3g} A lies outside the unit's sweep")
        return np.interp(np.log(collector), np.log(self.collector), column)


@dataclass
class CoreResistors:
    """R1 (node E to VSS), R2 (Q2's emitters to node E) and the base divider, in ohm."""

    r1: float
    r2: float
    top: float
    bottom: float

    def __post_init__(self):
        for name in ("r1", "r2", "top", "bottom"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"resistor {name} is {value!r}, not a positive resistance")


@dataclass
class CorePoint:
    """The Brokaw cell solved at one temperature."""

    temperature: float
    collector: float
    vbe1: float
    delta_vbe: float
    vptat: float
    vb: float
    base_current: float
    vbg: float

    @property
    def emission(self):
        """nf as the pair shows it: ΔVBE over VT ln 8."""
        return self.delta_vbe / (thermal_voltage(self.temperature) * np.log(AREA_RATIO))


@dataclass(frozen=True)
class Skew:
    """Departures from the matched pair: each side's emitter area, and IC2/IC1 from the loads and amplifier."""

    area1: float = 1.0
    area2: float = 1.0
    collector_ratio: float = 1.0


def solve_core(temperature, unit, resistors, skew=Skew()):
    """Equal collector currents IC in Q1 and Q2; R2 carries Q2's emitter current, R1 both emitters'.

    VBE1 - VBE2 = IE2 R2, with VBE1 at IC/16 per unit and VBE2 at IC/128
    VPTAT = R1 (IE1 + IE2),  VB = VBE1 + VPTAT
    VBG = VB (1 + Rtop/Rbottom) + (IB1 + IB2) Rtop
    """
    units1, units2 = Q1_UNITS * skew.area1, Q2_UNITS * skew.area2

    def q1(collector, current):
        return units1 * current(collector / units1)

    def q2(collector, current):
        return units2 * current(skew.collector_ratio * collector / units2)

    def vbe1(collector):
        return float(unit.base_emitter(collector / units1))

    def vbe2(collector):
        return float(unit.base_emitter(skew.collector_ratio * collector / units2))

    def residual(collector):
        return vbe1(collector) - vbe2(collector) - q2(collector, unit.emitter_current) * resistors.r2

    low, high = unit.collector[0] * units2, unit.collector[-1] * units1 / skew.collector_ratio
    if residual(low) * residual(high) > 0:
        raise ModelError(f"the pair has no equal-current solution at {temperature} C within the unit's sweep")
    collector = brentq(residual, low, high, xtol=1e-15, rtol=1e-12)

    emitters = q1(collector, unit.emitter_current) + q2(collector, unit.emitter_current)
    bases = q1(collector, unit.base_current) + q2(collector, unit.base_current)
    vptat = resistors.r1 * float(emitters)
    vb = vbe1(collector) + vptat
    vbg = vb * (1 + resistors.top / resistors.bottom) + float(bases) * resistors.top
    return CorePoint(temperature, collector, vbe1(collector), vbe1(collector) - vbe2(collector), vptat, vb, float(bases), vbg)


def core_solver(temperature, unit, resistors):
    """solve_core at one temperature, with a skew or any resistor scaled."""

    def solve(skew=Skew(), r1=1.0, r2=1.0, top=1.0, bottom=1.0):
        scaled = CoreResistors(resistors.r1 * r1, resistors.r2 * r2, resistors.top * top, resistors.bottom * bottom)
        return solve_core(temperature, unit, scaled, skew)

    return solve


def largest_difference_mv(model, transistors):
    """Largest |model - transistors| over the temperatures, in mV."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError("the model and the transistors must give one value at each temperature")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistors)):
        raise ModelError("a VREF value is not finite")
    return float(np.max(np.abs(model - transistors)) * 1e3)


def two_point_residual_c(temperature, output):
    """Residual of an output in degrees after a straight line through its values at -40 C and 125 C."""
    temperature, output = np.asarray(temperature, dtype=float), np.asarray(output, dtype=float)
    ends = [np.flatnonzero(np.isclose(temperature, end)) for end in (FIT_LOW_C, FIT_HIGH_C)]
    if any(len(found) != 1 for found in ends) or temperature.shape != output.shape:
        raise ModelError("the temperature output needs exactly one value at -40 C and one at 125 C")
    if not np.all(np.isfinite(output)):
        raise ModelError("a temperature output value is not finite")
    low, high = ends[0][0], ends[1][0]
    slope = (output[high] - output[low]) / (temperature[high] - temperature[low])
    if slope <= 0:
        raise ModelError("the temperature output does not rise with temperature")
    line = output[low] + slope * (temperature - temperature[low])
    return (output - line) / slope


def output_at(inputs, outputs, value):
    """An amplifier's output at one input, from its DC transfer swept over the input."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise ModelError("a transfer needs a rising input sweep with one output at each point")
    if not inputs[0] <= value <= inputs[-1]:
        raise ModelError(f"the input {value:.4g} V lies outside the swept {inputs[0]:.4g} to {inputs[-1]:.4g} V")
    return float(np.interp(value, inputs, outputs))



# ---- offsets, untrimmed ----

# The kit's mismatch figures: each npn13G2 instance draws its own emitter area, MOS threshold
# sigma goes as 1/sqrt(WL), and rppd draws its sheet resistance, width and length.
NPN_AREA_SIGMA = 0.10
NMOS_VTH_UM = 7.0e-3
PMOS_VTH_UM = 4.5e-3
RPPD_SHEET_UM = 0.015
RPPD_EDGE_UM = 0.01


def vth_sigma(coefficient, width_um, length_um):
    return coefficient / np.sqrt(width_um * length_um)


def rppd_sigma(width_um, length_um):
    """Relative sigma of one rppd resistor."""
    return float(np.sqrt((RPPD_SHEET_UM / np.sqrt(width_um * length_um)) ** 2
                         + (RPPD_EDGE_UM / width_um) ** 2 / length_um + (RPPD_EDGE_UM / length_um) ** 2 / width_um))


def tap_sigma(below, above, unit_sigma):
    """Sigma of the fraction below/(below + above) of a string of equal units."""
    return unit_sigma * np.sqrt(below * above) / (below + above) ** 1.5


@dataclass(frozen=True)
class Tree:
    """One range of the REFP tree: the feedback tap and the REFN tap, as fractions of REFP."""

    name: str
    units: int
    feedback_tap: int
    refn_tap: int

    @property
    def feedback(self):
        return self.feedback_tap / self.units

    @property
    def refn(self):
        return self.refn_tap / self.units


DIVIDER_UNITS, DIVIDER_TAP = 12, 9
RANGES = (Tree("0.4 V", 11, 9, 7), Tree("0.8 V", 13, 9, 5))
OUTPUTS = ("vref", "agnd", "refp", "refn", "span")


def core_sensitivities(solve, step=1e-4):
    """dVBG per unit of each core departure, by solving the core again with that departure alone."""
    nominal = solve().vbg
    return {
        "area1": (solve(skew=Skew(area1=1 + step)).vbg - nominal) / step,
        "area2": (solve(skew=Skew(area2=1 + step)).vbg - nominal) / step,
        "collector_ratio": (solve(skew=Skew(collector_ratio=1 + step)).vbg - nominal) / step,
        "r1": (solve(r1=1 + step).vbg - nominal) / step,
        "r2": (solve(r2=1 + step).vbg - nominal) / step,
        "top": (solve(top=1 + step).vbg - nominal) / step,
        "bottom": (solve(bottom=1 + step).vbg - nominal) / step,
    }


@dataclass
class CoreDevices:
    """What the offsets need from the block simulations at the corner's temperature."""

    vbg: float
    sensitivity: dict
    load_gain: float          # (1/I) dI/dV of one degenerated diode load, per volt
    load_degeneration: float  # the volts across its resistor


# ---- amplifier offsets ----


@dataclass(frozen=True)
class Device:
    """One MOS whose threshold error the amplifier's loop must cancel.

    gain is the input-referred volts per volt of its threshold: 1 for a pair device, and for a
    device whose current the pair must balance, its gm over the pair device's, degeneration included
    (operating point at tt on the schematic, by a DC source in series with each gate).
    """

    kind: str
    width_um: float
    length_um: float
    gain: float

    def __post_init__(self):
        if self.kind not in ("n", "p") or not (self.width_um > 0 and self.length_um > 0 and self.gain >= 0):
            raise ModelError(f"not a device: {self}")

    @property
    def sigma(self):
        return self.gain * vth_sigma(NMOS_VTH_UM if self.kind == "n" else PMOS_VTH_UM, self.width_um, self.length_um)


def pair_of(device):
    """Both sides of a matched pair, each with its own draw."""
    return [device, device]


def amplifier_sigma(devices):
    """Input-referred offset sigma of an amplifier: every listed device's threshold, uncorrelated."""
    return float(np.sqrt(sum(device.sigma ** 2 for device in devices)))


# core amplifier: NMOS input pair, degenerated PMOS folding sources, PMOS folding cascodes, NMOS mirror
CORE_AMPLIFIER = (pair_of(Device("n", 20, 10, 1.0)) + pair_of(Device("p", 6, 10, 0.236))
                  + pair_of(Device("p", 4, 2, 0.120)) + pair_of(Device("n", 8, 20, 1.103)))
# VREF follower: pair, 1:1 mirror, and the control source with its twin on the mirror diode
VREF_FOLLOWER = (pair_of(Device("p", 200, 1, 1.0)) + pair_of(Device("n", 8, 16, 0.297))
                 + pair_of(Device("p", 8, 8, 0.086)))
# REFP and REFN refamps: pair, 1:1 mirror, and the control source with its twin on the mirror diode
REFAMP = (pair_of(Device("p", 100, 1, 1.0)) + pair_of(Device("n", 16, 4, 0.619))
          + pair_of(Device("p", 4, 4, 0.079)))
# AGND buffer: pair and mirror
AGND_BUFFER = pair_of(Device("p", 160, 0.5, 1.0)) + pair_of(Device("n", 4, 2, 0.258))


def vbg_departures(core):
    """Each mismatch source of the core as (name, sigma of VBG in volts)."""
    load_current_sigma = core.load_gain * np.hypot(vth_sigma(PMOS_VTH_UM, 20, 10),
                                                   core.load_degeneration * rppd_sigma(1, 308)) * np.sqrt(2)
    amplifier_current_sigma = core.load_gain * amplifier_sigma(CORE_AMPLIFIER)
    sensitivity = {name: abs(value) for name, value in core.sensitivity.items()}
    return [
        ("npn Q1 (16 units)", sensitivity["area1"] * NPN_AREA_SIGMA / np.sqrt(Q1_UNITS)),
        ("npn Q2 (128 units)", sensitivity["area2"] * NPN_AREA_SIGMA / np.sqrt(Q2_UNITS)),
        ("R1", sensitivity["r1"] * rppd_sigma(2, 645)),
        ("R2", sensitivity["r2"] * rppd_sigma(2, 168)),
        ("base divider", np.hypot(sensitivity["top"] * rppd_sigma(0.5, 302), sensitivity["bottom"] * rppd_sigma(0.5, 2010))),
        ("PMOS loads", sensitivity["collector_ratio"] * load_current_sigma),
        ("core amplifier", sensitivity["collector_ratio"] * amplifier_current_sigma),
    ]


def offset_table(core):
    """Sigma of each output from each mismatch source, untrimmed, in volts: {source: {output: sigma}} per range.

    V09 = (9/12) VBG, AGND = V09 + its buffer's offset, REFP = V09 / feedback tap,
    REFN = REFP x REFN tap, each buffer's offset carried by its own gain.
    """
    divider = DIVIDER_TAP / DIVIDER_UNITS
    unit_divider, unit_tree = rppd_sigma(0.5, 197), rppd_sigma(0.5, 97)
    refamp = amplifier_sigma(REFAMP)
    tables = {}
    for tree in RANGES:
        refp = core.vbg * divider / tree.feedback

        def through_v09(v09):
            return {"vref": 0.0, "agnd": v09, "refp": v09 / tree.feedback, "refn": v09 * tree.refn / tree.feedback,
                    "span": v09 * (1 - tree.refn) / tree.feedback}

        rows = {}
        for name, vbg in vbg_departures(core):
            rows[name] = through_v09(vbg * divider) | {"vref": vbg}
        rows["VREF follower"] = {"vref": amplifier_sigma(VREF_FOLLOWER), "agnd": 0.0, "refp": 0.0, "refn": 0.0, "span": 0.0}
        rows["V09 divider"] = through_v09(core.vbg * tap_sigma(DIVIDER_TAP, DIVIDER_UNITS - DIVIDER_TAP, unit_divider))
        rows["AGND buffer"] = {"vref": 0.0, "agnd": amplifier_sigma(AGND_BUFFER), "refp": 0.0, "refn": 0.0, "span": 0.0}
        rows["REFP refamp"] = {"vref": 0.0, "agnd": 0.0, "refp": refamp / tree.feedback,
                               "refn": refamp * tree.refn / tree.feedback,
                               "span": refamp * (1 - tree.refn) / tree.feedback}
        feedback = refp / tree.feedback * tap_sigma(tree.feedback_tap, tree.units - tree.feedback_tap, unit_tree)
        # REFN's tap divides the units below the feedback tap, which the loop holds at V09
        rows["REFP tree, feedback tap"] = {"vref": 0.0, "agnd": 0.0, "refp": feedback, "refn": 0.0, "span": feedback}
        refn_tap = core.vbg * divider * tap_sigma(tree.refn_tap, tree.feedback_tap - tree.refn_tap, unit_tree)
        rows["REFP tree, REFN tap"] = {"vref": 0.0, "agnd": 0.0, "refp": 0.0, "refn": refn_tap, "span": refn_tap}
        rows["REFN refamp"] = {"vref": 0.0, "agnd": 0.0, "refp": 0.0, "refn": refamp, "span": refamp}
        tables[tree.name] = rows
    return tables


def total_sigma(rows, output):
    return float(np.sqrt(sum(row[output] ** 2 for row in rows.values())))


# ---- supply rejection and noise ----

def refp_rejection_db(v09_per_supply, refp_per_v09, refp_per_supply):
    """REFP's supply rejection: the core and V09 filter through the REFP loop, plus the refamp's own path."""
    transfer = np.asarray(v09_per_supply) * np.asarray(refp_per_v09) + np.asarray(refp_per_supply)
    if np.any(transfer == 0) or not np.all(np.isfinite(transfer)):
        raise ModelError("a supply transfer is zero or not finite")
    return -20 * np.log10(np.abs(transfer))


def vref_density(core_density, follower_density):
    """VREF noise density: VBG's through the follower, and the follower's own, uncorrelated."""
    return np.hypot(np.abs(core_density), np.abs(follower_density))


def filtered_density(source_density, transfer, own_density):
    """A node's noise density: a source's density through a transfer, and the node's own, uncorrelated."""
    source, transfer, own = (np.asarray(value) for value in (source_density, transfer, own_density))
    if not (source.shape == transfer.shape == own.shape) or source.size == 0:
        raise ModelError("a density, its transfer and the node's own density must share one frequency grid")
    for name, value in (("source density", source), ("transfer", transfer), ("own density", own)):
        if not np.all(np.isfinite(value)):
            raise ModelError(f"the {name} holds a value that is not finite")
    if np.any(np.iscomplex(source)) or np.any(np.iscomplex(own)) or np.any(source.real < 0) or np.any(own.real < 0):
        raise ModelError("a noise density must be real and not negative")
    return np.hypot(np.abs(transfer) * source.real, own.real)


@dataclass
class ReferenceBlock:
    """One range of the REFP and REFN refamps with their tree, from an ideal V09.

    refp_gain and refn_gain are the complex transfers from V09. The own densities are the refamps'
    and the tree's noise at REFP, at REFN and across REFP - REFN.
    """

    refp_gain: np.ndarray
    refn_gain: np.ndarray
    refp_own: np.ndarray
    refn_own: np.ndarray
    span_own: np.ndarray


def reference_densities(v09_density, block):
    """REFP, REFN and span noise densities in one range.

    V09's noise reaches REFP and REFN through one loop and one tree, so it is coherent at the two
    outputs and the span sees it through the difference of the two transfers. The REFP refamp's own
    noise reaches REFN through the tree as well, which the block's span density already holds.
    """
    return {
        "refp": filtered_density(v09_density, block.refp_gain, block.refp_own),
        "refn": filtered_density(v09_density, block.refn_gain, block.refn_own),
        "span": filtered_density(v09_density, np.asarray(block.refp_gain) - np.asarray(block.refn_gain), block.span_own),
    }
