# ---------------------------------------------------------------------------
# core.py  drawn Birdet core from SG13G2 PCells
# ---------------------------------------------------------------------------
import os
import sys

import pya

KIT = os.environ['KLAYOUT_PATH']
sys.path += [os.path.join(KIT, 'python'), os.path.join(KIT, 'python/pycell4klayout-api/source/python')]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0), 'TGO': (44, 0),
          'M1': (8, 0), 'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0), 'TM1': (126, 0)}
STACK = {'M1': 'Metal1', 'M2': 'Metal2', 'M3': 'Metal3', 'M4': 'Metal4', 'M5': 'Metal5', 'TM1': 'TopMetal1'}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('core')


# ---------------------------------------------------------------- drawing

def box(layer, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, x, y))


def place(pcell, x, y, angle=0, **params):
    cell = layout.create_cell(pcell, 'SG13_dev', params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))
    return cell


def via(x, y, bottom, upper, n=1):
    place('via_stack', x, y, b_layer=STACK[bottom], t_layer=STACK[upper],
          vn_columns=n, vn_rows=n, vt1_columns=n, vt1_rows=n)


def extent(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted(polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())


GEOMETRY = {}


def device(pcell, w, l, ng):
    """PCell variant and its strips, fingers, width and height."""
    key = (pcell, w, l, ng)
    if key not in GEOMETRY:
        cell = layout.create_cell(pcell, 'SG13_dev', {'w': w, 'l': l, 'ng': str(ng)})
        activ = extent(cell, 'Activ')[0]
        strips = [strip.center().x for strip in extent(cell, 'M1')]
        fingers = [(gate.left, gate.right) for gate in extent(cell, 'GatPoly')]
        GEOMETRY[key] = cell, strips, fingers, activ.right, activ.top
    return GEOMETRY[key]


# ---------------------------------------------------------------- buses
# Tracks are horizontal Metal3 bars and rails are tap strips on Metal1. Each
# grows to cover every stub that lands on it and is drawn at the end.

class Track:
    def __init__(self, y, name=None):
        self.y, self.name, self.xs = y, name, []

    def land(self, x):
        self.xs.append(x)
        via(x, self.y, 'M2', 'M3')

    def draw(self):
        left, right = min(self.xs) - 0.5, max(self.xs) + 0.5
        box('M3', left, self.y - 0.3, right, self.y + 0.3)
        if self.name:
            label('M3', self.name, left + 0.3, self.y)


class Rail(Track):
    def __init__(self, y, tap='ptap1', name=None):
        super().__init__(y, name)
        self.tap = tap

    def land(self, x):
        self.xs.append(x)
        via(x, self.y, 'M1', 'M2')

    def draw(self):
        left, right = min(self.xs) - 1.2, max(self.xs) + 1.2
        place(self.tap, left, self.y - 0.5, w=f'{right - left:.2f}u', l='1u')
        box('M1', left + 0.2, self.y - 0.3, right - 0.2, self.y + 0.3)
        if self.name:
            label('M1', self.name, left + 0.5, self.y)


BUSES = []


def bus(kind, *args, **kwargs):
    BUSES.append(kind(*args, **kwargs))
    return BUSES[-1]


def stub(x, y, target):
    """Metal2 from y to a bus, or to a bare height."""
    if target is None:
        return
    end = target if isinstance(target, float) else target.y
    if abs(end - y) > 0.01:
        box('M2', x - 0.11, y, x + 0.11, end)
    else:
        box('M2', x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    if not isinstance(target, float):
        target.land(x)


def wire(layer, x, y1, y2, half=0.4):
    """Vertical wire that covers the via pads at both ends."""
    box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def link(x, *buses, layer='M4'):
    """Vertical Metal4 joining buses at x."""
    for one in buses:
        one.xs.append(x)
        via(x, one.y, 'M1' if isinstance(one, Rail) else 'M3', layer, 2)
    ys = [one.y for one in buses]
    box(layer, x - 0.4, min(ys) - 0.4, x + 0.4, max(ys) + 0.4)


def mos(pcell, x, y, w, l, ng, s=None, d=None, g=None, dummy=False, gate_x=None):
    """One transistor with its gate strap, source and drain bars and stubs.

    Even strips are the source side, odd strips the drain side. The gate is
    strapped in poly above the device and taken out on Metal2 at xg, or at
    gate_x from the device's left edge."""
    cell, strips, fingers, width, height = device(pcell, w, l, ng)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    sources, drains = [x + s for s in strips[0::2]], [x + s for s in strips[1::2]]
    centers = [x + (a + b) / 2 for a, b in fingers]
    xg = min(centers[0], drains[0] - 0.6) if gate_x is None else x + gate_x

    # gate strap
    box('GatPoly', x + fingers[0][0], y + height + 0.18, x + fingers[-1][1], y + height + 0.78)
    for center in centers:
        box('Cont', center - 0.08, y + height + 0.4, center + 0.08, y + height + 0.56)
    right = max(x + fingers[-1][1], drains[0] + 0.08) if dummy else x + fingers[-1][1]
    box('M1', min(x + fingers[0][0], xg - 0.145), y + height + 0.33, right, y + height + 0.63)
    if not dummy:
        via(xg, y + height + 0.48, 'M1', 'M2')

    # source and drain bars
    for strip in sources:
        via(strip, y + 0.45, 'M1', 'M2')
    for strip in drains:
        via(strip, y + height - 0.45, 'M1', 'M2')
    low = [*sources, drains[0]] if dummy else sources
    box('M2', min(low) - 0.145, y + 0.3, max(low) + 0.145, y + 0.6)
    box('M2', drains[0] - 0.145, y + height - 0.6, drains[-1] + 0.145, y + height - 0.3)

    # shorted dummy
    if dummy:
        box('M1', drains[0] - 0.08, y + height - 0.1, drains[0] + 0.08, y + height + 0.4)
        box('M2', drains[0] - 0.11, y + 0.3, drains[0] + 0.11, y + height - 0.3)

    stub(sources[0], y + 0.45, s)
    stub(drains[0], y + height - 0.45, d)
    stub(xg, y + height + 0.48, g)
    return width, height


# ---------------------------------------------------------------- follower array
# One row of 39 slots at 3.2 um: ABCDDCBA four times, with dummies at both
# ends and tap columns between the quarters and at the ends, because 50 um
# fingers are too tall for latch-up taps along the top and bottom alone.
# A and B are M1 and M2 of REF, C and D of FB.

PITCH = 3.2
Y_ARRAY = 86.0
Y_BIAS = Y_ARRAY + 64.5
Y_COUPLING = Y_ARRAY + 73.0
HV = dict(w='100u', l='0.5u', ng=2)
array = ['tap', 'dummy'] + (list('ABCDDCBA') + ['tap']) * 4
array[-1:] = ['dummy', 'tap']

vss_array = bus(Rail, Y_ARRAY - 1.8, name='VSS')
# Track order is mirrored (REF, REF, FB, FB) so that each channel's nets see
# the same neighbours. The follower gates sit 3 um apart from the rest.
source = {net: bus(Track, Y_ARRAY - 3.6 - 1.2 * n, name)
          for n, (net, name) in enumerate([('X_REF', 'X_REF'), ('Y_REF', None), ('Y_FB', None), ('X_FB', 'X_FB')])}
gate = {net: bus(Track, Y_ARRAY + offset, name)
        for offset, net, name in [(51.6, 'G_REF', 'G_REF'), (54.6, 'gate_REF', None), (57.6, 'gate_FB', None),
                                  (60.6, 'G_FB', 'G_FB'), (61.8, 'VDD', 'VDD')]}
groups = {'A': ('X_REF', 'gate_REF'), 'B': ('Y_REF', 'G_REF'), 'C': ('X_FB', 'gate_FB'), 'D': ('Y_FB', 'G_FB')}

half = len(array) * PITCH / 2
box('TGO', -half, Y_ARRAY - 0.8, half, Y_ARRAY + 50.8)
for slot, kind in enumerate(array):
    center = (slot - (len(array) - 1) / 2) * PITCH
    if kind == 'tap':
        place('ptap1', center - 0.5, Y_ARRAY, w='1u', l='50u')
        box('M1', center - 0.3, Y_ARRAY - 1.8, center + 0.3, Y_ARRAY + 1.0)
        vss_array.xs.append(center)
    elif kind == 'dummy':
        mos('nmosHV', center - 1.03, Y_ARRAY, **HV, s=vss_array, dummy=True)
    else:
        x_net, g_net = groups[kind]
        mos('nmosHV', center - 1.03, Y_ARRAY, **HV, s=source[x_net], d=gate['VDD'], g=gate[g_net], gate_x=-0.3)


# ---------------------------------------------------------------- tail array
# Twenty columns of a 10/4 sink under a 10/1 cascode, one column per tail
# unit. P and Q are the follower and replica tails of REF, R and S of FB.
# The fifth units sit at the middle in mirror order. Each tail's midpoints
# join on its own Metal3 track between the rows.

COLUMN = 6.9
Y_SINK, Y_CASCODE = 42.0, 59.0
tails = ['dummy'] + list('PQRSSRQP') + list('PQSR') + list('PQRSSRQP') + ['dummy']
drain_of = {'P': 'X_REF', 'Q': 'Y_REF', 'R': 'X_FB', 'S': 'Y_FB'}

vss_tail = bus(Rail, Y_SINK - 1.8)
vss_tail_top = bus(Rail, Y_CASCODE + 11.7)
vbn = bus(Track, Y_SINK + 10.48, 'VBN')
node = {kind: bus(Track, Y_SINK + 11.7 + 1.2 * n) for n, kind in enumerate('PQRS')}
vbnc = bus(Track, Y_CASCODE + 13.0, 'VBNC')
drain = {net: bus(Track, Y_CASCODE + 14.2 + 1.2 * n) for n, net in enumerate(['X_REF', 'Y_REF', 'Y_FB', 'X_FB'])}

half = len(tails) * COLUMN / 2
box('TGO', -half, Y_SINK - 0.8, half, Y_CASCODE + 10.8)
for column, kind in enumerate(tails):
    left = (column - (len(tails) - 1) / 2) * COLUMN - 3.03
    dummy = kind == 'dummy'
    mos('nmosHV', left, Y_SINK, '10u', '4u', 1, s=vss_tail, d=Y_CASCODE + 0.45,
        g=None if dummy else vbn, dummy=dummy)
    mos('nmosHV', left + 4.38, Y_CASCODE, '10u', '1u', 1, d=None if dummy else drain[drain_of[kind]],
        g=None if dummy else vbnc, dummy=dummy)
    if not dummy:
        node[kind].land(left + 4.53)
for x in (-half - 0.9, half + 0.9):
    box('M1', x - 0.2, Y_SINK - 1.8, x + 0.2, Y_CASCODE + 11.7)
    vss_tail.xs.append(x)
    vss_tail_top.xs.append(x)


# ---------------------------------------------------------------- servo amplifiers
# One row a side, mirrored about the axis: the shared VDD well (load, tail,
# tail cascode), the input pair in its own well on the tail node, then the
# NMOS mirror and second stage.

Y_SERVO = 0.0
GAP = 6.0
vdd_servo = bus(Track, Y_SERVO - 3.6)
vbp = bus(Track, Y_SERVO + 30.0, 'VBP')
vbpc = bus(Track, Y_SERVO + 31.2, 'VBPC')
ntap_vdd = bus(Rail, Y_SERVO - 1.8, tap='ntap1')
ntap_vdd_top = bus(Rail, Y_SERVO + 25 + 1.7, tap='ntap1')
servo = {}


def put(pcell, w, l, ng, **terminals):
    """Next device of the row, outward from the axis."""
    global u
    width = device(pcell, w, l, ng)[3]
    mos(pcell, u if sign > 0 else -u - width, Y_SERVO, w, l, ng, **terminals)
    u += width + 1.0


def group(rails, height, well, shared=False):
    """Taps, thick oxide and well around the devices put since start."""
    inner, outer = start * sign, (u - 1.0) * sign
    low, high = min(inner, outer), max(inner, outer)
    edge = outer + 0.9 * sign
    box('M1', edge - 0.2, Y_SERVO - 1.8, edge + 0.2, Y_SERVO + height + 1.7)
    for rail in rails:
        rail.xs += [low, high, edge]
    box('TGO', low - 0.5, Y_SERVO - 0.8, high + 0.5, Y_SERVO + height + 0.8)
    if well:
        if shared:
            low, high = min(low, 0), max(high, 0)
        box('NWell', low - 1.6, Y_SERVO - 2.92, high + 1.6, Y_SERVO + height + 2.82)
    return edge


for side, sign in (('REF', -1), ('FB', 1)):
    net = {name: bus(Track, Y_SERVO + 32.4 + 1.2 * n, name=f'ENV_{side}' if name == 'OUT' else None)
           for n, name in enumerate(['stail', 'Y', 'XF', 'd1', 'o1', 'OUT'])}
    net['tail'] = bus(Track, Y_SERVO - 4.8)
    servo[side] = net

    # load, tail and tail cascode
    u = start = 1.5
    put('pmosHV', '200u', '4u', 8, s=vdd_servo, d=net['OUT'], g=vbp)
    put('pmosHV', '100u', '4u', 4, s=vdd_servo, d=net['stail'], g=vbp)
    put('pmosHV', '100u', '1u', 4, s=net['tail'], d=net['stail'], g=vbpc)
    edge = group([ntap_vdd, ntap_vdd_top], 25.0, True, shared=True)
    ntap_vdd.land(edge)
    stub(edge, ntap_vdd.y, vdd_servo)

    # input pair, ABBA ABBA quarters in the tail well
    u = start = u + GAP
    ntap_tail = bus(Rail, Y_SERVO - 1.8, tap='ntap1')
    ntap_tail_top = bus(Rail, Y_SERVO + 20 + 1.7, tap='ntap1')
    put('pmosHV', '40u', '2u', 2, s=net['tail'], dummy=True)
    for kind in 'ABBAABBA':
        d, g = ('d1', 'Y') if kind == 'A' else ('o1', 'XF')
        put('pmosHV', '40u', '2u', 2, s=net['tail'], d=net[d], g=net[g])
    put('pmosHV', '40u', '2u', 2, s=net['tail'], dummy=True)
    edge = group([ntap_tail, ntap_tail_top], 20.0, True)
    ntap_tail.land(edge)
    stub(edge, ntap_tail.y, net['tail'])

    # mirror and second stage
    u = start = u + GAP
    vss_servo = bus(Rail, Y_SERVO - 1.8)
    vss_servo_top = bus(Rail, Y_SERVO + 26 + 1.7)
    put('nmosHV', '26u', '13u', 1, s=vss_servo, d=net['d1'], g=net['d1'])
    put('nmosHV', '26u', '13u', 1, s=vss_servo, d=net['o1'], g=net['d1'])
    put('nmosHV', '40u', '1u', 2, s=vss_servo, d=net['OUT'], g=net['o1'])
    group([vss_servo, vss_servo_top], 26.0, False)


# ---------------------------------------------------------------- capacitor blocks
# Top plates join on TopMetal1 across the middle of each gap, bottom plates
# on Metal5 near the corners.

def capacitors(x_inner, y_bottom, size, pitch, columns, rows, sign):
    """Unit origins of a block that grows away from the axis."""
    units = []
    for row in range(rows):
        for column in range(columns):
            x = x_inner + column * pitch
            units.append((x if sign > 0 else -x - size, y_bottom + row * pitch))
            place('cmim', *units[-1], w=f'{size}u', l=f'{size}u')
    return units


def join_plates(units, size, pitch, top=True, bottom=True):
    middle = size / 2
    for x, y in units:
        for other_x, other_y in units:
            if abs(other_x - x - pitch) < 0.01 and other_y == y:
                if top:
                    box('TM1', x + size - 1.5, y + middle - 2, other_x + 1.5, y + middle + 2)
                if bottom:
                    box('M5', x + size, y + 1, other_x, y + 4)
            if other_x == x and abs(other_y - y - pitch) < 0.01:
                if top:
                    box('TM1', x + middle - 2, y + size - 1.5, x + middle + 2, other_y + 1.5)
                if bottom:
                    box('M5', x + 1, y + size, x + 4, other_y)


# ---------------------------------------------------------------- coupling capacitors
# C_C above the follower array, three by two a side, top plates on the gate.
# The gate comes straight up from its Metal3 track on TopMetal1.

for side, sign in (('REF', -1), ('FB', 1)):
    units = capacitors(3.0, Y_COUPLING, 36.5, 39.5, 3, 2, sign)
    join_plates(units, 36.5, 39.5)
    label('M5', f'RF_{side}', units[0][0] + 18, units[0][1] - 0.3)

    # gate riser and R_B
    riser = gate[f'gate_{side}']
    riser.xs.append(20 * sign)
    via(20 * sign, riser.y, 'M3', 'TM1', 2)
    box('TM1', 20 * sign - 1, riser.y - 1.05, 20 * sign + 1, Y_COUPLING + 2)
    place('rhigh', 25 * sign - 1, Y_BIAS, w='2u', l='4.2u', b='0')
    via(25 * sign, Y_BIAS - 0.2, 'M1', 'TM1', 2)
    box('TM1', 20 * sign, Y_BIAS - 1.2, 25 * sign, Y_BIAS + 0.8)
    via(25 * sign, Y_BIAS + 4.4, 'M1', 'M4', 2)
box('M4', -25.4, Y_BIAS + 4.0, 25.4, Y_BIAS + 4.8)
label('M4', 'VB', 0, Y_BIAS + 4.4)


# ---------------------------------------------------------------- hold and filter capacitors
# C_H (rows 0 and 1) and C_F (row 2) beside the tail array, with R_F and the
# servo's Miller capacitor and zero resistor further out.

Y_HOLD = 41.0
for side, sign in (('REF', -1), ('FB', 1)):
    units = capacitors(84.0, Y_HOLD, 25.8, 28.5, 2, 3, sign)
    join_plates(units[:4], 25.8, 28.5, bottom=False)
    join_plates(units[4:], 25.8, 28.5, bottom=False)
    join_plates(units, 25.8, 28.5, top=False)
    net = servo[side]
    inner, outer = units[0][0] + (25.8 if sign < 0 else 0), units[1][0] + (0 if sign < 0 else 25.8)

    # X from the tail array to C_H
    x_link = 81 * sign
    drain[f'X_{side}'].xs.append(x_link)
    via(x_link, drain[f'X_{side}'].y, 'M3', 'M4', 2)
    wire('M4', x_link, drain[f'X_{side}'].y, Y_HOLD + 13)
    via(x_link, Y_HOLD + 13, 'M4', 'TM1', 2)
    box('TM1', x_link, Y_HOLD + 12, inner + 1.5 * sign, Y_HOLD + 14)

    # R_F between C_H and C_F
    x_filter = 144 * sign
    y_filter = Y_HOLD + 32.0
    place('rppd', x_filter - 1, y_filter, w='2u', l='12u', b='0')
    via(x_filter, y_filter - 0.2, 'M1', 'TM1', 2)
    box('TM1', x_filter, y_filter - 1.2, outer - 1.5 * sign, y_filter + 0.8)
    via(x_filter, y_filter + 12.2, 'M1', 'TM1', 2)
    wire('TM1', x_filter, y_filter + 12.2, Y_HOLD + 2 * 28.5 + 13, 1.0)
    box('TM1', x_filter, Y_HOLD + 2 * 28.5 + 12, outer - 1.5 * sign, Y_HOLD + 2 * 28.5 + 14)

    # XF down to the servo input
    x_xf = 148 * sign
    via(x_xf, Y_HOLD + 2 * 28.5 + 13, 'M4', 'TM1', 2)
    box('TM1', x_filter, Y_HOLD + 2 * 28.5 + 12, x_xf, Y_HOLD + 2 * 28.5 + 14)
    net['XF'].xs.append(x_xf)
    via(x_xf, net['XF'].y, 'M3', 'M4', 2)
    wire('M4', x_xf, net['XF'].y, Y_HOLD + 2 * 28.5 + 13)

    # VSS of the servo NMOS to the C_H bottom plates
    x_vss = 153.5 * sign
    via(x_vss, Y_SERVO + 27.7, 'M1', 'M5', 2)
    wire('M5', x_vss, Y_SERVO + 27.7, Y_HOLD + 4)
    box('M5', x_vss, Y_HOLD + 3, outer, Y_HOLD + 5)

    # Miller capacitor and zero resistor
    miller = capacitors(157.0, Y_HOLD, 30.0, 0, 1, 1, sign)[0]
    x_zero = 191 * sign
    place('rppd', x_zero - 1, Y_HOLD, w='2u', l='60u', b='0')
    via(x_zero, Y_HOLD - 0.2, 'M1', 'M4', 2)
    net['o1'].xs.append(x_zero)
    via(x_zero, net['o1'].y, 'M3', 'M4', 2)
    wire('M4', x_zero, net['o1'].y, Y_HOLD - 0.2)
    via(x_zero, Y_HOLD + 60.2, 'M1', 'TM1', 2)
    wire('TM1', x_zero, Y_HOLD + 22, Y_HOLD + 60.2, 1.0)
    box('TM1', x_zero, Y_HOLD + 20, miller[0] + 15, Y_HOLD + 24)
    x_out = 172 * sign
    net['OUT'].xs.append(x_out)
    via(x_out, net['OUT'].y, 'M3', 'M5', 2)
    wire('M5', x_out, net['OUT'].y, Y_HOLD)


# ---------------------------------------------------------------- links between blocks

for side, sign in (('REF', -1), ('FB', 1)):
    link(40 * sign, source[f'X_{side}'], drain[f'X_{side}'])
    link(44 * sign, source[f'Y_{side}'], drain[f'Y_{side}'])
    link(72 * sign, drain[f'Y_{side}'], servo[side]['Y'])
    link(79 * sign, gate['VDD'], vdd_servo)
    link(77.8 * sign, vss_array, vss_tail)
    via(77.8 * sign, Y_HOLD + 4, 'M4', 'M5', 2)
    box('M5', 77.8 * sign, Y_HOLD + 3, 83.4 * sign, Y_HOLD + 5)


# ---------------------------------------------------------------- write

for one in BUSES:
    one.draw()
layout.write(sys.argv[1])
