#!/usr/bin/env python3
"""Draw mult_core on the SG13_dev PCells: python3 layout/mult_core.py OUT.gds"""
import os
import sys

import klayout.db as db

sys.modules['pya'] = db
KLAYOUT_PYTHON = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path += [KLAYOUT_PYTHON, KLAYOUT_PYTHON + '/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401

# kit rules (SG13G2 layout rules 5.16, 5.17 and 7.2)
M1_E = 0.22
M1_F = 0.6
M2_E = 0.24
M2_F = 0.6
LU_B = 20.0

# tail section
TAIL_PAIR_W = 60.0
TAIL_PAIR_L = 1.0
TAIL_PAIR_UNITS = 8
TAIL_SOURCE_W = 2.0
TAIL_SOURCE_L = 8.0
DEGEN_W = 0.5
DEGEN_L = 70.0

# layers
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# wiring
TRACK = 0.5
SPACE = max(M1_E, M1_F, M2_E, M2_F)
PITCH = TRACK + SPACE
STUB = 0.3
UNIT_GAP = 1.5
RESISTOR_PITCH = 2.0

# Tie bars are 1 um wide because a narrower ntap1 trips NBL.a.
TIE = 1.0
WELL_GAP = 2.5

PORTS = ['VDD', 'VSS', 'XP', 'XN', 'YP', 'YN', 'IOUT', 'IB']
TAIL_P = 'TSP'
TAIL_N = 'TSN'
TAIL_NETS = [TAIL_N, TAIL_P]
NETS = PORTS + ['A', 'NA', 'NB', 'T1', 'T2', 'FP', 'FN'] + TAIL_NETS

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('mult_core')
pcells = {}
nmos_active = []
ptap_active = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def microns(value):
    return f'{round(value, 3):g}u'


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, 'SG13_dev', params)
    return pcells[key]


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2)
    box(METAL2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(METAL3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


class Trunks:
    """Vertical Metal3 trunks in the left channel, one a net."""

    def __init__(self, nets, left):
        self.x = {net: left + index * PITCH + TRACK / 2 for index, net in enumerate(nets)}
        self.right = left + len(nets) * PITCH
        self.span = {}

    def tap(self, net, y):
        via2(self.x[net], y)
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, top_y):
        for net, (low, high) in self.span.items():
            x = self.x[net]
            if net in PORTS:
                high = top_y
            box(METAL3, x - TRACK / 2, low - 0.25, x + TRACK / 2, high + 0.25)
            if net in PORTS:
                box(METAL3_PIN, x - TRACK / 2, high - 1.0, x + TRACK / 2, high + 0.25)
                for layer in (METAL3_PIN, METAL3_TEXT):
                    top.shapes(layout.layer(*layer)).insert(
                        db.DText(net, db.DTrans(snap(x), snap(high - 0.5))))


def tracks(nets, first_y, right):
    """Horizontal Metal2 tracks from the channel to the row end, each tapped onto its trunk."""
    ys = {}
    for index, net in enumerate(nets):
        y = first_y + index * PITCH
        box(METAL2, channel_left, y - TRACK / 2, right, y + TRACK / 2)
        trunks.tap(net, y)
        ys[net] = y
    return ys


def row_origin(floor, below):
    return floor + 1.0 + TRACK / 2 + (len(below) - 1) * PITCH + 1.0


def row(kind, units, floor, width, length, below, above):
    """Equal MOS units side by side, each (left net, gate net, right net).

    Source and drain go down to the tracks in below, gates up to those in above.
    Returns the top of the highest track, the row end and the below track positions.
    """
    cell = pcell(kind, w=microns(width), l=microns(length), ng='1')
    pitch = length + 0.68 + UNIT_GAP
    x_end = x0 + len(units) * pitch - UNIT_GAP
    y0 = row_origin(floor, below)
    gate_top = y0 + width + 0.7
    below_y = tracks(below[::-1], y0 - 1.0 - (len(below) - 1) * PITCH, x_end)
    above_y = tracks(above, gate_top + 1.0, x_end)

    for index, (left, gate, right) in enumerate(units):
        x = x0 + index * pitch
        place(cell, x, y0)
        if kind == 'nmosHV':
            nmos_active.append((x, y0, x + length + 0.68, y0 + width))

        # source and drain
        for centre, net in ((x + 0.15, left), (x + length + 0.53, right)):
            box(METAL1, centre - STUB / 2, below_y[net], centre + STUB / 2, y0 + 0.2)
            via1(centre, below_y[net])

        # gate contacts above the channel
        gx1, gx2 = x + 0.34, x + 0.34 + length
        box(POLY, gx1, y0 + width, gx2, gate_top)
        count = max(1, int((length - 0.36) / 0.36) + 1)
        start = (gx1 + gx2) / 2 - (count - 1) * 0.36 / 2
        for contact in range(count):
            cx = start + contact * 0.36
            box(CONT, cx - 0.08, y0 + width + 0.4, cx + 0.08, y0 + width + 0.56)
        box(METAL1, gx1, y0 + width + 0.3, gx2, y0 + width + 0.66)
        centre = (gx1 + gx2) / 2
        box(METAL1, centre - STUB / 2, y0 + width + 0.3, centre + STUB / 2, above_y[gate])
        via1(centre, above_y[gate])

    side, bottom = (0.27, 0.52) if kind == 'nmosHV' else (0.62, 0.62)
    box(THICK_OXIDE, x0 - side, y0 - bottom, x_end + side, gate_top + 0.3)
    return max(above_y.values()) + TRACK / 2, x_end, below_y


def ptap_bar(y):
    """Substrate tie across the cell, joined to the guard ring and the VSS trunk."""
    global last_tie
    x1, x2 = ring_left + TIE + 0.7, ring_right - TIE - 0.7
    place(pcell('ptap1', w=microns(x2 - x1), l=microns(TIE)), x1, y)
    box(METAL1, ring_left + 0.5, y + 0.1, ring_right - 0.5, y + TIE - 0.1)
    ptap_active.append((x1, y, x2, y + TIE))
    via1(trunks.x['VSS'], y + TIE / 2)
    trunks.tap('VSS', y + TIE / 2)
    last_tie = y + TIE
    return y + TIE


def nmos_row(units, floor, width, length, below, above):
    """An NMOS row, with a substrate tie below it where LU.b asks for one."""
    if floor > last_tie and row_origin(floor, below) + width - last_tie > LU_B - 1.0:
        floor = ptap_bar(floor)
    return row('nmosHV', units, floor, width, length, below, above)


def ntap_bar(y, x1, x2, straps, track_y):
    """Well tie under a PMOS row, strapped up to its well track between the units."""
    place(pcell('ntap1', w=microns(x2 - x1), l=microns(TIE)), x1, y)
    for x in straps:
        box(METAL1, x - STUB / 2, y + 0.5, x + STUB / 2, track_y)
        via1(x, track_y)


def with_dummies(units, rail):
    return [(rail, rail, rail)] + units + [(rail, rail, rail)]


def gaps(count, length):
    pitch = length + 0.68 + UNIT_GAP
    return [x0 + index * pitch - UNIT_GAP / 2 for index in (1, count - 1)]


def resistor_row(floor, order):
    """rppd bars lying along x, stacked upwards, each (left net, right net).

    Both ends of the outer dummies go straight to the tie bars below and above.
    The inner ends meet on a Metal1 strap, and the outer ones step right to the tracks.
    """
    cell = pcell('rppd', w=microns(DEGEN_W), l=microns(DEGEN_L), b='0')
    below_y = tracks(TAIL_NETS, floor + 1.0 + TRACK / 2, x0 + DEGEN_L + 2 + len(order) * 1.2)
    base = max(below_y.values()) + TRACK / 2 + 1.5
    x_right = x0 + DEGEN_L + 0.7
    ends = {'left': x_right - DEGEN_L - 0.28, 'right': x_right + 0.28}
    top_y = base + (len(order) - 1) * RESISTOR_PITCH + 0.7 + 1.5
    for index, nets in enumerate(order):
        y = base + index * RESISTOR_PITCH
        place(cell, x_right, y, rotation=1)
        for side, net in zip(('left', 'right'), nets):
            x, y_pin = ends[side], y + 0.25
            if net == 'VSS':
                target = floor - 0.5 if index == 0 else top_y + 0.5
                box(METAL1, x - STUB / 2, y_pin, x + STUB / 2, target)
            elif net in below_y:
                step = x + 1.2 * index
                box(METAL1, x, y_pin - STUB / 2, step + STUB / 2, y_pin + STUB / 2)
                box(METAL1, step - STUB / 2, below_y[net], step + STUB / 2, y_pin + STUB / 2)
                via1(step, below_y[net])
    inner = [index for index, nets in enumerate(order) if nets[0] == 'TM']
    box(METAL1, ends['left'] - STUB / 2, base + min(inner) * RESISTOR_PITCH + 0.25,
        ends['left'] + STUB / 2, base + max(inner) * RESISTOR_PITCH + 0.25)
    return top_y


# floor plan: guard ring, left channel for the trunks, rows stacked upwards
ring_left = 0.0
channel_left = ring_left + TIE + 1.0
trunks = Trunks(NETS, channel_left + 0.5)
x0 = trunks.right + 2.0
ring_right = x0 + 6 * (24.68 + UNIT_GAP) - UNIT_GAP + 3.0
last_tie = ring_left + TIE
y = ring_left + TIE + 1.5

# output mirror bottom pair, ABBA over BAAB
for order in (('NA', 'NB', 'NB', 'NA'), ('NB', 'NA', 'NA', 'NB')):
    units = with_dummies([('VSS', 'A', drain) for drain in order], 'VSS')
    y, _, _ = nmos_row(units, y, 12.0, 24.0, ['VSS', 'NA', 'NB'], ['A', 'VSS'])
    y += 1.5

# cascodes, ABBA
cascode = {'ca': ('NA', 'IB', 'A'), 'cb': ('NB', 'IB', 'IOUT')}
units = with_dummies([cascode[name] for name in ('ca', 'cb', 'cb', 'ca')], 'VSS')
y, _, _ = nmos_row(units, y, 8.0, 2.0, ['NA', 'NB', 'A', 'IOUT', 'VSS'], ['IB', 'VSS'])
y += 1.5

# tail sources about the bias diode
sources = [(TAIL_P, 'IB', 'VSS'), (TAIL_N, 'IB', 'VSS'), ('IB', 'IB', 'VSS'),
           (TAIL_N, 'IB', 'VSS'), (TAIL_P, 'IB', 'VSS')]
y, _, _ = nmos_row(with_dummies(sources, 'VSS'), y, TAIL_SOURCE_W, TAIL_SOURCE_L,
                   TAIL_NETS + ['IB', 'VSS'], ['IB', 'VSS'])
y += 1.5

# degeneration, dummies outside
y = ptap_bar(y)
y = resistor_row(y, [('VSS', 'VSS'), ('TM', TAIL_P), ('TM', TAIL_N), ('VSS', 'VSS')])
y = ptap_bar(y)

# tail pair, ABBA repeated
pair = {'p': ('FP', 'YP', TAIL_P), 'n': ('FN', 'YN', TAIL_N)}
order = ('p', 'n', 'n', 'p') * (TAIL_PAIR_UNITS // 2)
units = with_dummies([pair[name] for name in order], 'VSS')
y, _, _ = nmos_row(units, y, TAIL_PAIR_W / TAIL_PAIR_UNITS, TAIL_PAIR_L,
                   ['FP', 'FN'] + TAIL_NETS + ['VSS'], ['YP', 'YN', 'VSS'])
y += 1.5
y = ptap_bar(y)

# fold mirrors in one VDD well, the second row crossed
y += WELL_GAP
well_bottom = y
fold = {'fp_d': ('VDD', 'FP', 'FP'), 'fp_o': ('VDD', 'FP', 'T1'),
        'fn_d': ('VDD', 'FN', 'FN'), 'fn_o': ('VDD', 'FN', 'T2')}
fold_tracks = ['VDD', 'FP', 'T1', 'FN', 'T2']
for order in (('fp_d', 'fp_o', 'fn_d', 'fn_o'), ('fn_o', 'fn_d', 'fp_o', 'fp_d')):
    tie_y = y + 1.0
    units = with_dummies([fold[name] for name in order], 'VDD')
    y, fold_end, below_y = row('pmosHV', units, tie_y + TIE, 1.0, 8.0, fold_tracks, ['FP', 'FN', 'VDD'])
    ntap_bar(tie_y, x0, fold_end, gaps(len(units), 8.0), below_y['VDD'])
box(NWELL, x0 - 1.0, well_bottom, fold_end + 1.0, y + 1.0)
y = ptap_bar(y + 1.0 + WELL_GAP)

# signal quad, each pair in its own well at its own source
quad = {'1a': ('A', 'XP', 'T1'), '1b': ('IOUT', 'XN', 'T1'),
        '2a': ('IOUT', 'XP', 'T2'), '2b': ('A', 'XN', 'T2')}
for well, order in (('T1', ('1a', '1b', '1b', '1a')), ('T2', ('2b', '2a', '2a', '2b'))):
    y += WELL_GAP
    well_bottom = y
    tie_y = y + 1.0
    units = with_dummies([quad[name] for name in order], well)
    y, quad_end, below_y = row('pmosHV', units, tie_y + TIE, 4.0, 20.0, [well, 'A', 'IOUT'],
                               ['XP', 'XN', well])
    ntap_bar(tie_y, x0, quad_end, gaps(len(units), 20.0), below_y[well])
    box(NWELL, x0 - 1.0, well_bottom, quad_end + 1.0, y + 1.0)
    y = ptap_bar(y + 1.0 + WELL_GAP)

# guard ring
ring_top = y + 1.5 + TIE
for x in (ring_left, ring_right - TIE):
    place(pcell('ptap1', w=microns(TIE), l=microns(ring_top - ring_left)), x, ring_left)
    ptap_active.append((x, ring_left, x + TIE, ring_top))
for y_bar in (ring_left, ring_top - TIE):
    x1, x2 = ring_left + TIE + 0.7, ring_right - TIE - 0.7
    place(pcell('ptap1', w=microns(x2 - x1), l=microns(TIE)), x1, y_bar)
    ptap_active.append((x1, y_bar, x2, y_bar + TIE))
    box(METAL1, ring_left + 0.5, y_bar + 0.1, ring_right - 0.5, y_bar + TIE - 0.1)
trunks.draw(y - 1.0)


# drawn margins
def distance(px, py, rect):
    dx = max(rect[0] - px, 0.0, px - rect[2])
    dy = max(rect[1] - py, 0.0, py - rect[3])
    return (dx * dx + dy * dy) ** 0.5


def farthest_tie():
    worst = 0.0
    for x1, y1, x2, y2 in nmos_active:
        steps_x, steps_y = int((x2 - x1) / 0.5) + 1, int((y2 - y1) / 0.5) + 1
        for i in range(steps_x + 1):
            for j in range(steps_y + 1):
                px = x1 + (x2 - x1) * i / steps_x
                py = y1 + (y2 - y1) * j / steps_y
                worst = max(worst, min(distance(px, py, tie) for tie in ptap_active))
    return worst


def closest_space():
    nearest = None
    for layer in (METAL1, METAL2):
        region = db.Region(top.shapes(layout.layer(*layer))).merged()
        for pair in region.space_check(int(2.0 / layout.dbu)).each():
            gap = pair.distance() * layout.dbu
            nearest = gap if nearest is None else min(nearest, gap)
    return nearest


bbox = top.dbbox()
print(f'mult_core {bbox.width():.2f} x {bbox.height():.2f} um, area {bbox.area():.0f} um2')
print(f'largest tie distance {farthest_tie():.2f} um (LU.b {LU_B} um)')
print(f'smallest wide-line space {closest_space():.2f} um '
      f'(M1.e {M1_E}, M1.f {M1_F}, M2.e {M2_E}, M2.f {M2_F} um)')

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
