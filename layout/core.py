#!/usr/bin/env python3
"""Layout of the Paitra bandgap core, written to build/gds/core.gds."""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2'
KLAYOUT = KIT / 'libs.tech' / 'klayout'
sys.path.append(str(KLAYOUT / 'python'))
sys.path.append(str(KLAYOUT / 'python' / 'pycell4klayout-api' / 'source' / 'python'))
technology = db.Technology.create_technology('sg13g2')
technology.load(str(KLAYOUT / 'tech' / 'sg13g2.lyt'))
# The kit's PCell library writes and then deletes a preprocessed copy of each module in the temp
# folder under a fixed name, so two builds at once (the faults rebuild the core in parallel) remove
# each other's copies. Each build gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix='paitra-layout-')
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYER = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0),
         'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
         'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
         'TopVia1': (125, 0), 'TopMetal1': (126, 0)}
TEXT = 25

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('core')


# drawing primitives

def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYER[name])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, lower, x, y):
    cut = {1: 'Via1', 2: 'Via2', 3: 'Via3', 4: 'Via4'}[lower]
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # 0.4 um pads meet the 0.144 um2 minimum area of Metal2 to Metal5
    for metal in (f'Metal{lower}', f'Metal{lower + 1}'):
        rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(cell, low, high, x, y):
    for level in range(low, high):
        via(cell, level, x, y)


def place(cell, child, x, y, rotation=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, x, y)))


def pcell(name, **params):
    return layout.create_cell(name, 'SG13_dev', params)


def kit_cell(name):
    library = db.Layout()
    library.read(str(KIT / 'libs.ref' / 'sg13g2_pr' / 'gds' / 'sg13g2_pr.gds'))
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell


def um(value):
    return f'{value:g}u'


# A row is drawn in its own cell at the origin. Its pins are (net, x, y, side), where side is
# 'up' (Metal1 pin, Metal2 stub up into the channel above) or 'down' (Metal4 stub into the channel
# below). Every net has a Metal4 spine on the left, and every channel has one Metal3 track for each
# net that it serves.

class Row:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.height = 0.0
        self.buses = []

    def pin(self, net, x, y, side='up'):
        self.pins.append((net, x, y, side))


# MOS, tap rail below, gates contacted on a poly bar above

PITCH_EXTRA = 0.38  # finger pitch of the SG13_dev MOS is l + 0.38 um
DEVICE_Y = 2.6


def mos_row(name, kind, devices, gap=3.0):
    """devices: (width, length, fingers, drain, gate, source) each, left to right."""
    row = Row(name)
    cell = row.cell
    x = 3.0
    tallest = 0.0
    for width, length, fingers, drain, gate, source in devices:
        finger = width / fingers
        pitch = length + PITCH_EXTRA
        device = pcell('nmosHV' if kind == 'n' else 'pmosHV', w=um(width), l=um(length), ng=fingers)
        place(cell, device, x, DEVICE_Y)
        strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        top_y = DEVICE_Y + finger

        # sources to a bar below
        for strip in strips[0::2]:
            rect(cell, 'Metal1', strip - 0.08, DEVICE_Y - 0.9, strip + 0.08, DEVICE_Y + 0.2)
        rect(cell, 'Metal1', x - 1.0, DEVICE_Y - 0.9, strips[-1 if fingers % 2 == 0 else -2] + 0.08, DEVICE_Y - 0.6)
        row.pin(source, x - 0.8, DEVICE_Y - 0.75)

        # drains by a Metal2 bar at mid height
        middle = DEVICE_Y + finger / 2
        for strip in strips[1::2]:
            via(cell, 1, strip, middle)
        rect(cell, 'Metal2', strips[1] - 0.15, middle - 0.15, strips[1::2][-1] + 0.15, middle + 0.15)
        row.pins.append((drain, strips[1], middle, 'up2'))

        # gate bar
        gate_left = x + 0.34
        gate_right = x + 0.34 + (fingers - 1) * pitch + length
        rect(cell, 'GatPoly', gate_left, top_y + 0.1, gate_right, top_y + 0.7)
        contact = gate_left + 0.25
        while contact + 0.25 <= gate_right:
            rect(cell, 'Cont', contact - 0.08, top_y + 0.36, contact + 0.08, top_y + 0.52)
            contact += 0.5
        rect(cell, 'Metal1', gate_left, top_y + 0.29, gate_right, top_y + 0.59)
        row.pin(gate, gate_left + length / 2, top_y + 0.44)

        tallest = max(tallest, finger)
        x = strips[-1] + 0.08 + gap
    row.height = DEVICE_Y + tallest + 1.2

    # tap rail and well
    tap = pcell('ptap1' if kind == 'n' else 'ntap1', w='1u', l=um(round(x - 1.0, 2)))
    place(cell, tap, x - 0.5, 0.2, rotation=1)
    row.pin('VSS' if kind == 'n' else 'VDD', 1.0, 0.7)
    if kind == 'p':
        rect(cell, 'NWell', -0.5, -0.6, x + 0.5, row.height - 0.3)
    rect(cell, 'ThickGateOx', -0.5, -0.6, x + 0.5, row.height - 0.3)
    row.width = x
    return row


# rppd strings: units side by side, joined head to head by Metal1

BENT_SPACE = 0.18  # the rppd PCell's poly space between stripes


def resistor_row(name, resistors, gap=2.0):
    """resistors: (width, unit length, units, first net, last net); both ends at the top.

    A string of units has a joint net between each two, which the extraction keeps. Where units
    is negative, the resistor is one PCell of that many stripes instead, with both ends at the
    bottom. The extraction counts each bend as about 1.18 um of length, so such a stripe is drawn
    that much shorter than the string's unit.
    """
    row = Row(name)
    x = 1.0
    for width, length, units, first, last in resistors:
        if units < 0:
            stripes = -units
            place(row.cell, pcell('rppd', w=um(width), l=um(length), b=str(stripes - 1)), x, 1.0)
            row.pin(first, x + width / 2, 1.0 - 0.28, 'down')
            row.pin(last, x + (stripes - 1) * (width + BENT_SPACE) + width / 2, 1.0 - 0.28, 'down')
            x += stripes * (width + BENT_SPACE) + gap
            row.height = max(row.height, length + 2.0)
            continue
        unit = pcell('rppd', w=um(width), l=um(length))
        pitch = width + 0.9
        for i in range(units):
            place(row.cell, unit, x + i * pitch, 1.0)
        for i in range(units - 1):
            head = 1.0 - 0.43 if i % 2 == 0 else 1.0 + length + 0.13
            rect(row.cell, 'Metal1', x + i * pitch + 0.02, head, x + (i + 1) * pitch + width - 0.02, head + 0.3)
        row.pin(first, x + width / 2, 1.0 + length + 0.28)
        row.pin(last, x + (units - 1) * pitch + width / 2, 1.0 + length + 0.28)
        x += units * pitch + gap
        row.height = max(row.height, length + 2.0)
    row.width = x
    return row


def brokaw_resistors():
    """R1 and R2 interleaved in one line of equal w = 2 um units, with a dummy at each end."""
    row = Row('brokaw_resistors')
    length, width = 28.0, 2.0
    pitch = width + 0.9
    # R2 units sit symmetrically about the middle unit (15), so R1 and R2 share a centroid.
    # R1 is 23 units of 28.045 um (645 um), R2 six of 28 um (168 um).
    r2_units = (6, 10, 14, 16, 20, 24)
    lengths = {i: (length if i in r2_units else 28.045) for i in range(1, 30)}
    lengths[0] = lengths[30] = length
    for i, unit_length in lengths.items():
        place(row.cell, pcell('rppd', w=um(width), l=um(unit_length)), 1.0 + i * pitch, 1.0)

    def head(i, side):
        x = 1.0 + i * pitch + width / 2
        return x, (1.0 - 0.28 if side == 'bottom' else 1.0 + lengths[i] + 0.28)

    def jumper(i, j, side):
        (x1, y), (x2, _) = head(i, side), head(j, side)
        rect(row.cell, 'Metal1', x1 - width / 2 + 0.02, y - 0.15, x2 + width / 2 - 0.02, y + 0.15)

    def chain(units, first, last, prefix):
        side = 'top'
        x, y = head(units[0], side)
        row.pin(first, x, y, 'up')
        for k, (i, j) in enumerate(zip(units, units[1:])):
            side = 'bottom' if side == 'top' else 'top'
            if j == i + 1:
                jumper(i, j, side)
            else:
                net = f'{prefix}_link{k}'
                for unit in (i, j):
                    x, y = head(unit, side)
                    row.pin(net, x, y, 'up' if side == 'top' else 'down')
        side = 'bottom' if side == 'top' else 'top'
        x, y = head(units[-1], side)
        row.pin(last, x, y, 'up' if side == 'top' else 'down')

    chain([i for i in range(1, 30) if i not in r2_units], 'VPTAT', 'VSS', 'r1')
    chain(list(r2_units), 'emitter2', 'VPTAT', 'r2')
    for dummy in (0, 30):
        left = 1.0 + dummy * pitch
        outer = left - 0.5 if dummy == 0 else left + width + 0.5
        for y in (1.0 - 0.43, 1.0 + length + 0.13):
            rect(row.cell, 'Metal1', outer, y, left + (width - 0.02 if dummy == 0 else 0.02), y + 0.3)
        rect(row.cell, 'Metal1', outer, 1.0 - 0.43, outer + (0.3 if dummy == 0 else -0.3), 1.0 + length + 0.43)
        row.pin('VSS', *head(dummy, 'bottom'), 'down')
    row.height = length + 2.0
    row.width = 1.0 + 31 * pitch
    return row


# npn13G2 pair, exactly as the map of cells/core_pair.py, inside a ring of dummy units

SIZE = 12
Q1_LINES = (1, 4, 7, 10)
UNIT_X, UNIT_Y = 6.7, 7.11  # the kit cell's pSD outlines abut
# track heights in a unit, from its centre; Q1 and Q2 stubs have equal lengths
TRACK = {'VPTAT': 2.6, 'collector1': 2.0, 'collector2': 0.26, 'base': -1.9, 'emitter2': -2.615}


def emitterless_npn():
    """The kit's npn13G2 without its emitter window.

    Ring dummies are drawn from this cell so that the extraction finds no transistor in them. A
    VBIC npn13G2 with all four terminals on one net never passes ngspice's Newton iteration: its
    substrate node goes NaN through the self-heating branch, so no operating point is found.
    """
    cell = kit_cell('npn13G2')
    cell.name = 'npn13G2_dummy'
    cell.flatten(True)
    cell.clear(layout.layer(33, 0))
    # outside a device the contact bars need 0.05 um of Metal1 around them (CntB.h1), not 0.04
    rect(cell, 'Metal1', -0.975, -1.27, 0.975, -1.01)
    rect(cell, 'Metal1', -0.925, 1.0, 0.925, 1.26)
    return cell


def npn_array():
    row = Row('npn_array')
    cell = row.cell
    npn = kit_cell('npn13G2')
    dummy = emitterless_npn()
    left = 1.5
    columns = SIZE + 2
    width = columns * UNIT_X
    right_bus = {net: left + width + 1.0 + i * 0.8 for i, net in enumerate(TRACK)}
    for array_row in range(SIZE + 2):
        y = 3.33 + (SIZE + 1 - array_row) * UNIT_Y
        for column in range(columns):
            x = left + 3.35 + column * UNIT_X
            map_row, map_column = array_row - 1, column - 1
            active = 0 <= map_row < SIZE and 0 <= map_column < SIZE
            place(cell, npn if active else dummy, x, y)
            for ring_y in (3.33, -2.88):
                for i in range(17):
                    contact = x - 2.88 + i * 0.36
                    rect(cell, 'Cont', contact - 0.08, y + ring_y - 0.08, contact + 0.08, y + ring_y + 0.08)
            rect(cell, 'Metal1', x + 0.9, y + 1.01, x + 1.9, y + 1.25)
            rect(cell, 'Metal1', x - 1.9, y - 1.26, x - 0.9, y - 1.02)
            if not active:
                # dummy unit, every terminal on the substrate ring
                rect(cell, 'Metal1', x + 1.6, y + 1.01, x + 1.9, y + 3.5)
                rect(cell, 'Metal1', x - 1.9, y - 3.05, x - 1.6, y - 1.02)
                rect(cell, 'Metal2', x - 0.65, y - 3.08, x - 0.35, y - 0.7)
                via(cell, 1, x - 0.5, y - 2.88)
                continue
            q1 = map_row in Q1_LINES and map_column in Q1_LINES
            collector, emitter = ('collector1', 'VPTAT') if q1 else ('collector2', 'emitter2')
            for net, pin_x, pin_y in ((collector, 1.6, 1.13), ('base', -1.6, -1.14), (emitter, -0.5, 0.0)):
                if net != emitter:
                    via(cell, 1, x + pin_x, y + pin_y)
                rect(cell, 'Metal2', x + pin_x - 0.15, y + pin_y, x + pin_x + 0.15, y + TRACK[net])
                via(cell, 2, x + pin_x, y + TRACK[net])

        # substrate rails along the rings, and the row's buses
        rect(cell, 'Metal1', left - 1.5, y + 3.16, left + width + 0.5, y + (4.40 if array_row else 3.5))
        if array_row == SIZE + 1:
            rect(cell, 'Metal1', left - 1.5, y - 3.05, left + width + 0.5, y - 2.71)
        if 1 <= array_row <= SIZE:
            for net, offset in TRACK.items():
                rect(cell, 'Metal3', left, y + offset - 0.15, right_bus[net] + 0.15, y + offset + 0.15)
                via(cell, 3, right_bus[net], y + offset)
                row.buses.append((net, y + offset))
    height = (SIZE + 2) * UNIT_Y
    rect(cell, 'Metal1', left - 1.5, 0.0, left - 0.5, height)
    rect(cell, 'Metal1', left + width - 0.5, 0.0, left + width + 0.5, height)
    ys = [y for _, y in row.buses]
    for net, x in right_bus.items():
        rect(cell, 'Metal4', x - 0.15, min(ys) - 3.0, x + 0.15, max(ys) + 3.0)
    row.pin('VSS', left - 1.0, height - 0.3)
    row.pin('VSS', left + width, height - 0.3)
    row.height = height
    row.width = right_bus['emitter2'] + 1.0
    return row


# cmim units, plates tapped below: Metal5 for the bottom plate, TopMetal1 then TopVia1 for the top

def capacitor_row(name, capacitors, gap=4.0):
    """capacitors: (side, top plate net, bottom plate net)."""
    row = Row(name)
    x, base = 1.0, 5.0
    for side, top_net, bottom_net in capacitors:
        place(row.cell, pcell('cmim', w=um(side), l=um(side)), x, base)
        rect(row.cell, 'Metal5', x + 2.0, base - 0.3, x + 3.0, 1.2)
        via(row.cell, 4, x + 2.5, 1.5)
        rect(row.cell, 'Metal5', x + 2.0, 1.2, x + 3.0, 1.8)
        row.pin(bottom_net, x + 2.5, 1.5, 'down4')
        middle = x + side / 2
        rect(row.cell, 'TopMetal1', middle - 1.0, base + 0.5, middle + 1.0, 0.3)
        rect(row.cell, 'TopVia1', middle - 0.21, 0.72, middle + 0.21, 1.14)
        rect(row.cell, 'Metal5', middle - 0.5, 0.43, middle + 0.5, 1.43)
        via(row.cell, 4, middle, 0.93)
        row.pin(top_net, middle, 0.93, 'down4')
        x += side + gap
        row.height = max(row.height, base + side + 1.0)
    row.width = x
    return row


# floorplan, bottom to top

NMOS_BRANCH = [
    (10, 2, 2, 'sense1', 'cascode_gate', 'collector1'),
    (10, 2, 2, 'sense2', 'cascode_gate', 'collector2'),
    (2, 2, 1, 'cascode_gate', 'cascode_gate', 'cascode_foot'),
    (4, 10, 1, 'nbias', 'nbias', 'VSS'),
    (2, 10, 1, 'pcascode', 'nbias', 'VSS'),
    (3.6, 10, 2, 'tail', 'nbias', 'VSS'),
    (8, 20, 2, 'mirror', 'mirror', 'VSS'),
    (8, 20, 2, 'high_z', 'mirror', 'VSS'),
    (8, 2, 1, 'VBG', 'high_z', 'VSS'),
    (2, 10, 1, 'start_copy', 'start_copy', 'VSS'),
    (4, 10, 1, 'startup_gate', 'start_copy', 'VSS'),
    (0.5, 20, 1, 'sense2', 'startup_gate', 'VSS'),
]
# input pair halves in A B B A order between dummies
INPUT_A = (10, 10, 1, 'fold_out', 'sense1', 'tail')
INPUT_B = (10, 10, 1, 'fold_mirror', 'sense2', 'tail')
NMOS_DUMMY = (10, 10, 1, 'VSS', 'VSS', 'VSS')
NMOS_INPUT = [NMOS_DUMMY, INPUT_A, INPUT_B, INPUT_B, INPUT_A, NMOS_DUMMY]
# diode loads, halves in A B B A order between dummies
LOAD_A = (10, 10, 2, 'sense1', 'sense1', 'load1')
LOAD_B = (10, 10, 2, 'sense2', 'sense2', 'load2')
PMOS_DUMMY = (5, 10, 1, 'VDD', 'VDD', 'VDD')
PMOS_LOADS = [PMOS_DUMMY, LOAD_A, LOAD_B, LOAD_B, LOAD_A, PMOS_DUMMY,
              (8, 10, 2, 'IREF', 'sense2', 'iref_source'),
              (4, 10, 1, 'cascode_gate', 'pbias', 'cascode_source'),
              (4, 10, 1, 'nbias', 'sense2', 'bias_source')]
PMOS_FOLD = [
    (60, 10, 12, 'VBG', 'pbias', 'output_source'),
    (6, 10, 1, 'fold_mirror', 'pbias', 'fold_source1'),
    (6, 10, 1, 'fold_out', 'pbias', 'fold_source2'),
    (4, 2, 1, 'mirror', 'pcascode', 'fold_mirror'),
    (4, 2, 1, 'high_z', 'pcascode', 'fold_out'),
    (1, 20, 1, 'pcascode', 'pcascode', 'VDD'),
]
PMOS_START1 = [(0.5, 100, 1, 'startup_chain1', 'VSS', 'VDD'),
               (0.5, 100, 1, 'startup_chain2', 'VSS', 'startup_chain1')]
PMOS_START2 = [(0.5, 100, 1, 'startup_chain3', 'VSS', 'startup_chain2'),
               (0.5, 100, 1, 'startup_gate', 'VSS', 'startup_chain3'),
               (5, 10, 1, 'start_copy', 'sense1', 'start_copy_source'),
               (5, 10, 1, 'VSS', 'sense2', 'start_match_source')]
# rppd strings: (w, unit l, units, first net, last net); each unit count is even and divides l exactly
RESISTORS = [
    (0.5, 75.5, 4, 'VSENSE', 'base'),
    (0.5, 67, 30, 'base', 'VSS'),
    (0.5, 60, 4, 'sense2', 'pbias'),
    (0.5, 75.94, -10, 'VDD', 'cascode_source'),
    (0.5, 48, 4, 'cascode_foot', 'VBG'),
    (0.5, 77, 10, 'VDD', 'bias_source'),
    (0.5, 50, 4, 'high_z', 'miller'),
    (1, 77, 4, 'VDD', 'load1'),
    (1, 77, 4, 'VDD', 'load2'),
    (1, 77, 10, 'VDD', 'iref_source'),
    (1, 57, 18, 'VDD', 'fold_source1'),
    (1, 57, 18, 'VDD', 'fold_source2'),
    (1, 77, 2, 'VDD', 'output_source'),
    (1, 77, 16, 'VDD', 'start_copy_source'),
    (1, 77, 16, 'VDD', 'start_match_source'),
]
MILLER = (57.7, 'miller', 'VBG')
CAPACITORS1 = [MILLER] * 4 + [(25.8, 'pcascode', 'VDD')]
CAPACITORS2 = [MILLER] * 2 + [(51.6, 'pbias', 'VDD'), (44.7, 'sense1', 'VDD'), (36.5, 'sense2', 'VDD')]

rows = [npn_array(), brokaw_resistors(),
        mos_row('nmos_branch', 'n', NMOS_BRANCH), mos_row('nmos_input', 'n', NMOS_INPUT),
        mos_row('pmos_loads', 'p', PMOS_LOADS), mos_row('pmos_fold', 'p', PMOS_FOLD),
        mos_row('pmos_start1', 'p', PMOS_START1), mos_row('pmos_start2', 'p', PMOS_START2),
        resistor_row('resistors', RESISTORS),
        capacitor_row('capacitors1', CAPACITORS1), capacitor_row('capacitors2', CAPACITORS2)]

nets = sorted({pin[0] for row in rows for pin in row.pins} | set(TRACK))
SUPPLY_WIDTH = 3.0
spine_x, x = {}, 1.0
for net in nets:
    width = SUPPLY_WIDTH if net in ('VDD', 'VSS') else 0.3
    spine_x[net] = x + width / 2
    x += width + 0.6
ROW_X = x + 2.0
TRACK_PITCH = 0.7

# channels between rows: one track for each net of the pins that reach them
tracks = {net: [] for net in nets}
y = 0.0
for index, row in enumerate(rows):
    row.y = y
    if index + 1 == len(rows):
        break
    above = rows[index + 1]
    served = sorted({p[0] for p in row.pins if p[3].startswith('up')} |
                    {p[0] for p in above.pins if p[3].startswith('down')})
    channel_y = y + row.height + 1.0
    row.track_y = {net: channel_y + i * TRACK_PITCH for i, net in enumerate(served)}
    above.track_below = row.track_y
    y = channel_y + len(served) * TRACK_PITCH + 1.0

for row in rows:
    place(top, row.cell, ROW_X, row.y)
    channel_pins = {}
    for net, pin_x, pin_y, side in row.pins:
        x, y = ROW_X + pin_x, row.y + pin_y
        if side.startswith('up'):
            track = row.track_y[net]
            if side == 'up':
                via(top, 1, x, y)
            rect(top, 'Metal2', x - 0.15, y, x + 0.15, track)
            via(top, 2, x, track)
        else:
            track = row.track_below[net]
            if side == 'down':
                stack(top, 1, 4, x, y)
            rect(top, 'Metal4', x - 0.15, y, x + 0.15, track)
            via(top, 3, x, track)
        channel_pins.setdefault(track, [net, x])[1:] += [x]
    for track, (net, *xs) in channel_pins.items():
        rect(top, 'Metal3', spine_x[net], track - 0.15, max(xs) + 0.15, track + 0.15)
        via(top, 3, spine_x[net], track)
        tracks[net].append(track)

# npn buses run on to their spines
for net, bus_y in rows[0].buses:
    rect(top, 'Metal3', spine_x[net], bus_y - 0.15, ROW_X + 1.5, bus_y + 0.15)
    via(top, 3, spine_x[net], bus_y)
    tracks[net].append(bus_y)

for net in nets:
    half = (SUPPLY_WIDTH if net in ('VDD', 'VSS') else 0.3) / 2
    low, high = min(tracks[net]), max(tracks[net])
    rect(top, 'Metal4', spine_x[net] - half, low - 0.3, spine_x[net] + half, high + 0.3)

for port in ('VDD', 'VSS', 'VBG', 'VSENSE', 'VPTAT', 'IREF'):
    top.shapes(layout.layer(LAYER['Metal4'][0], TEXT)).insert(
        db.DText(port, spine_x[port], max(tracks[port])))

output = Path(sys.argv[1] if len(sys.argv) > 1 else 'build/gds/core.gds')
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
