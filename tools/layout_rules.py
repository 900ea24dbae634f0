#!/usr/bin/env python3
"""Our own check of two SG13G2 rules on a GDS: LU.b and the wide-line spacing rules."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'

LATCHUP_DISTANCE = 20.0

# (rule, layer, width above, parallel run above, least space), all in um
WIDE_LINE_RULES = [('M1.e', 'Metal1', 0.3, 1.0, 0.22), ('M1.f', 'Metal1', 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_LINE_RULES += [(f'M{number}.e', f'Metal{number}', 0.39, 1.0, 0.24),
                        (f'M{number}.f', f'Metal{number}', 10.0, 10.0, 0.6)]
WIDE_LINE_RULES.append(('TM2.bR', 'TopMetal2', 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


def kit_layers():
    """Layer and datatype of every drawing layer, from the kit's KLayout layer properties."""
    layers = {}
    for properties in ElementTree.parse(LAYER_PROPERTIES).getroot().iter('properties'):
        name, source = properties.findtext('name'), properties.findtext('source')
        if name and source and name.endswith(('.drawing', '.block')):
            number, datatype = source.split('@')[0].split('/')
            layers[name] = (int(number), int(datatype))
    return layers


def read(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f'{path}: no such file')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f'{path}: unreadable ({error})') from error
    tops = [layout.cell(top_name)] if top_name else list(layout.top_cells())
    if not tops or tops[0] is None:
        raise InputError(f'{path}: no top cell {top_name or ""}'.rstrip())
    if len(tops) > 1:
        raise InputError(f'{path}: {len(tops)} top cells, name one with --top')
    top = tops[0]
    if top.bbox().empty():
        raise InputError(f'{path}: the top cell {top.name} is empty')
    return layout, top


def region(layout, top, layers, name):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, dbu, points=256):
    # inscribed polygon, so a point it reaches is never farther than the radius
    return db.Polygon([db.Point(round(radius / dbu * math.cos(2 * math.pi * i / points)),
                                round(radius / dbu * math.sin(2 * math.pi * i / points)))
                       for i in range(points)])


def latchup(layout, top, layers):
    shapes = {name: region(layout, top, layers, name)
              for name in ('Activ.drawing', 'pSD.drawing', 'nSD.block', 'NWell.drawing', 'Cont.drawing')}
    outside = shapes['Activ.drawing'] - shapes['NWell.drawing']
    n_plus = outside - shapes['pSD.drawing'] - shapes['nSD.block']
    ties = (outside & shapes['pSD.drawing']).interacting(shapes['Cont.drawing'])
    reach = ties.minkowski_sum(circle(LATCHUP_DISTANCE, layout.dbu)) if not ties.is_empty() else db.Region()
    beyond = n_plus - reach
    places = [polygon.bbox().center().to_dtype(layout.dbu) for polygon in beyond.each()]
    return n_plus.count(), ties.count(), places


def wide_line_space(layout, top, layers, layer, width, run, space):
    metal = region(layout, top, layers, f'{layer}.drawing')
    half = round(width / 2 / layout.dbu) + 1  # strictly wider than the limit
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, []
    # every narrow space of the layer, kept where one of its two edges lies on a wide part
    pairs = metal.space_check(round(space / layout.dbu), metrics=db.Metrics.Projection,
                              min_projection=round(run / layout.dbu) + 1)
    touching = wide.sized(1)
    found = []
    for pair in pairs.each():
        edges = [pair.first, pair.second]
        if any(not touching.interacting(db.Region(db.Box(edge.p1, edge.p2).enlarged(1, 1))).is_empty()
               for edge in edges):
            found.append((pair.distance() * layout.dbu, pair.bbox().center().to_dtype(layout.dbu)))
    return wide.count(), sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('gds')
    parser.add_argument('--top', help='top cell, if the file has more than one')
    arguments = parser.parse_args(argv)
    try:
        layers = kit_layers()
        layout, top = read(arguments.gds, arguments.top)
    except (InputError, OSError, ElementTree.ParseError) as error:
        print(f'error: {error}')
        print('FAIL: the rules were not checked')
        return 2

    failed = 0
    n_plus, ties, places = latchup(layout, top, layers)
    where = ''.join(f' ({place.x:.2f}, {place.y:.2f})' for place in places[:5])
    print(f'LU.b    N+ outside NWell within {LATCHUP_DISTANCE:g} um of a contacted substrate tie: '
          f'{n_plus} N+ areas, {ties} ties, {len(places)} parts beyond{where}')
    failed += bool(places)

    for rule, layer, width, run, space in WIDE_LINE_RULES:
        wide, found = wide_line_space(layout, top, layers, layer, width, run, space)
        if found:
            closest, place = found[0]
            detail = f'{len(found)} violations, closest {closest:.3f} um at ({place.x:.2f}, {place.y:.2f})'
        else:
            detail = 'no violation'
        print(f'{rule:7} {layer} wider than {width:g} um, run above {run:g} um, space {space:g} um: '
              f'{wide} wide parts, {detail}')
        failed += bool(found)

    print('PASS: no violation' if not failed else f'FAIL: {failed} rules violated')
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
