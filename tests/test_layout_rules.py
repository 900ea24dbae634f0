"""Tests of tools/layout_rules.py on small layouts drawn here."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'tools'))
import layout_rules  # noqa: E402

CASES = Path(__file__).parent / 'cases' / 'layout_rules'
LAYER = {'Activ': (1, 0), 'pSD': (14, 0), 'NWell': (31, 0), 'Cont': (6, 0), 'Metal1': (8, 0),
         'Metal3': (30, 0), 'TopMetal2': (134, 0)}


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('top')
    for name, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, capsys):
    code = layout_rules.main([str(path)])
    return code, capsys.readouterr().out


def rule_line(output, rule):
    return next(line for line in output.splitlines() if line.startswith(rule + ' '))


def tie(x, y, contact=True):
    boxes = [('Activ', x, y, x + 1, y + 1), ('pSD', x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    if contact:
        boxes.append(('Cont', x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return boxes


def n_plus(x, y, length=1.0):
    return [('Activ', x, y, x + length, y + 1)]


# LU.b

def test_n_plus_at_19_um_passes(tmp_path, capsys):
    code, output = run(write(tmp_path / 'near.gds', tie(0, 0) + n_plus(20, 0)), capsys)
    assert code == 0, output
    assert '0 parts beyond' in rule_line(output, 'LU.b')


def test_n_plus_at_21_um_fails(tmp_path, capsys):
    code, output = run(write(tmp_path / 'far.gds', tie(0, 0) + n_plus(22, 0)), capsys)
    assert code == 1
    assert '1 parts beyond' in rule_line(output, 'LU.b')
    assert output.rstrip().endswith('FAIL: 1 rules violated')


def test_far_end_of_a_long_n_plus_strip_fails(tmp_path, capsys):
    # the strip starts 4 um from the tie, but its far end lies 34 um away
    code, output = run(write(tmp_path / 'strip.gds', tie(0, 0) + n_plus(5, 0, length=30)), capsys)
    assert code == 1
    assert '1 parts beyond' in rule_line(output, 'LU.b')


def test_uncontacted_p_plus_is_no_tie(tmp_path, capsys):
    code, output = run(write(tmp_path / 'bare.gds', tie(0, 0, contact=False) + n_plus(3, 0)), capsys)
    assert code == 1
    assert '0 ties' in rule_line(output, 'LU.b')


def test_n_plus_inside_nwell_is_exempt(tmp_path, capsys):
    boxes = tie(0, 0) + n_plus(40, 0) + [('NWell', 39, -1, 42, 2)]
    code, output = run(write(tmp_path / 'well.gds', boxes), capsys)
    assert code == 0, output


# wide-line spacing

def pair(layer, x, width, space, run, y=0.0):
    """A line of the given width and a thin neighbour at the given space, side by side over run."""
    return [(layer, x, y, x + width, y + run), (layer, x + width + space, y, x + width + space + 0.2, y + run)]


@pytest.mark.parametrize('layer, width, bad, good', [('Metal1', 0.31, 0.20, 0.23), ('Metal3', 0.40, 0.22, 0.25)])
def test_space_beside_a_wide_line(tmp_path, capsys, layer, width, bad, good):
    rule = 'M1.e' if layer == 'Metal1' else 'M3.e'
    code, output = run(write(tmp_path / 'bad.gds', pair(layer, 0, width, bad, 2.0)), capsys)
    assert code == 1
    assert f'closest {bad:.3f} um' in rule_line(output, rule)
    code, output = run(write(tmp_path / 'good.gds', pair(layer, 0, width, good, 2.0)), capsys)
    assert code == 0, output


def test_narrow_line_or_short_run_is_exempt(tmp_path, capsys):
    narrow = pair('Metal1', 0, 0.29, 0.20, 2.0)
    short = pair('Metal1', 10, 0.31, 0.20, 0.9)
    code, output = run(write(tmp_path / 'exempt.gds', narrow + short), capsys)
    assert code == 0, output
    code, output = run(write(tmp_path / 'long.gds', pair('Metal1', 10, 0.31, 0.20, 1.1)), capsys)
    assert code == 1


@pytest.mark.parametrize('order', [1, -1])
def test_worst_space_is_reported_in_either_order(tmp_path, capsys, order):
    lines = [pair('Metal3', 0, 0.5, 0.10, 2.0), pair('Metal3', 10, 0.5, 0.20, 2.0)][::order]
    code, output = run(write(tmp_path / 'two.gds', lines[0] + lines[1]), capsys)
    assert code == 1
    assert '2 violations, closest 0.100 um' in rule_line(output, 'M3.e')


def test_very_wide_line_needs_0_6_um(tmp_path, capsys):
    code, output = run(write(tmp_path / 'plate.gds', pair('Metal3', 0, 11, 0.5, 11)), capsys)
    assert code == 1
    assert 'closest 0.500 um' in rule_line(output, 'M3.f')
    code, output = run(write(tmp_path / 'spaced.gds', pair('Metal3', 0, 11, 0.62, 11)), capsys)
    assert code == 0, output


def test_top_metal2(tmp_path, capsys):
    code, output = run(write(tmp_path / 'near.gds', pair('TopMetal2', 0, 6, 4.0, 51)), capsys)
    assert code == 1
    assert 'closest 4.000 um' in rule_line(output, 'TM2.bR')
    code, output = run(write(tmp_path / 'clear.gds', pair('TopMetal2', 0, 6, 5.2, 51)), capsys)
    assert code == 0, output
    code, output = run(write(tmp_path / 'short.gds', pair('TopMetal2', 0, 6, 4.0, 40)), capsys)
    assert code == 0, output


# bad input

def test_missing_file_fails(tmp_path, capsys):
    code, output = run(tmp_path / 'absent.gds', capsys)
    assert code == 2
    assert 'no such file' in output


def test_garbled_file_fails(capsys):
    code, output = run(CASES / 'garbled_gds.dat', capsys)
    assert code == 2
    assert 'unreadable' in output


def test_empty_layout_fails(tmp_path, capsys):
    code, output = run(write(tmp_path / 'empty.gds', []), capsys)
    assert code == 2
    assert 'empty' in output
