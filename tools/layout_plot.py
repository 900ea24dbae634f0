#!/usr/bin/env python3
"""Merged polygons of a GDS's top cell, per drawing layer, as JSON for tools/plots.py to draw."""

import argparse
import json
from pathlib import Path

import klayout.db as db
from layout_rules import InputError, read

# bottom to top, as they are drawn
LAYERS = [('NWell', 31, 0), ('Activ', 1, 0), ('GatPoly', 5, 0), ('PolyRes', 128, 0), ('EmWind', 33, 0),
          ('Metal1', 8, 0), ('Metal2', 10, 0), ('Metal3', 30, 0), ('Metal4', 50, 0), ('Metal5', 67, 0),
          ('MIM', 36, 0), ('TopMetal1', 126, 0)]

# port labels sit on Metal4's text datatype
LABEL_LAYER = (50, 25)


def shapes(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f'error: {path} does not exist: run make gds first')
    try:
        layout, top = read(path, None)
    except InputError as error:
        raise SystemExit(f'error: {error}') from None
    dbu = layout.dbu

    layers = []
    for name, number, datatype in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        polygons = []
        # holes are cut open, so every polygon is one closed outline
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            outline = polygon.resolved_holes()
            polygons.append([round(coordinate * dbu, 3) for point in outline.each_point_hull()
                             for coordinate in (point.x, point.y)])
        if polygons:
            layers.append({'name': name, 'polygons': polygons})

    labels = []
    index = layout.find_layer(*LABEL_LAYER)
    if index is not None:
        for shape in top.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                labels.append({'text': text.string, 'x': round(text.x * dbu, 3), 'y': round(text.y * dbu, 3)})

    box = top.dbbox()
    return {'cell': top.name, 'box': [round(edge, 3) for edge in (box.left, box.bottom, box.right, box.top)],
            'layers': layers, 'labels': labels}


if __name__ == '__main__':
    parser = argparse.ArgumentParser()
    parser.add_argument('gds', type=Path)
    parser.add_argument('output', type=Path)
    arguments = parser.parse_args()
    drawing = shapes(arguments.gds)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(json.dumps(drawing, separators=(',', ':')))
    print(f'{arguments.output}: {sum(len(layer["polygons"]) for layer in drawing["layers"])} polygons of '
          f'{drawing["cell"]}')
