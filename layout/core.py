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


def place(pcell, x, y, mirror=False, **params):
    """PCell instance at (x, y); mirror flips it about its own y axis, so it
    then extends to the left of x."""
    cell = layout.create_cell(pcell, 'SG13_dev', params)
    rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))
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
# grows to cover every stub that lands on it and is drawn at the end, unless
# it is given a fixed span.

class Track:
    def __init__(self, y, name=None, span=None, width=0.6):
        self.y, self.name, self.span, self.width, self.xs = y, name, span, width, []

    def land(self, x, layer='M2'):
        self.xs.append(x)
        via(x, self.y, *(('M2', 'M3') if layer == 'M2' else ('M3', layer)))

    def ends(self):
        return self.span or (min(self.xs) - 0.5, max(self.xs) + 0.5)

    def draw(self):
        left, right = self.ends()
        box('M3', left, self.y - self.width / 2, right, self.y + self.width / 2)
        if self.name:
            label('M3', self.name, left + 0.3, self.y)


class Rail(Track):
    def __init__(self, y, tap='ptap1', name=None):
        super().__init__(y, name)
        self.tap = tap

    def land(self, x, layer='M2'):
        self.xs.append(x)
        via(x, self.y, 'M1', layer)

    def draw(self):
        left, right = min(self.xs) - 1.2, max(self.xs) + 1.2
        place(self.tap, left, self.y - 0.5, w=f'{right - left:.2f}u', l='1u')
        box('M1', left + 0.2, self.y - 0.3, right - 0.2, self.y + 0.3)
        if self.name:
            label('M1', self.name, left + 0.5, self.y)


class Through:
    """A bus reached by a wire that runs on to a fixed height, so that every
    wire of a bundle has one length and crosses every other track once."""

    def __init__(self, bus, reach, layer='M2'):
        self.bus, self.reach, self.layer = bus, reach, layer


BUSES = []


def bus(kind, *args, **kwargs):
    BUSES.append(kind(*args, **kwargs))
    return BUSES[-1]


def stub(x, y, target):
    """Vertical wire from a device pad at (x, y) to a bus, or to a bare height."""
    if target is None:
        return
    layer, reach = 'M2', None
    if isinstance(target, Through):
        target, reach, layer = target.bus, target.reach, target.layer
    end = target if isinstance(target, float) else target.y
    end = end if reach is None else reach
    if layer != 'M2':
        via(x, y, 'M2', layer)
        for pad in ('M2', 'M3'):
            box(pad, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if abs(end - y) > 0.01:
        box(layer, x - 0.11, y, x + 0.11, end)
    else:
        box('M2', x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    if not isinstance(target, float):
        target.land(x, layer)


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


def mos(pcell, x, y, w, l, ng, s=None, d=None, g=None, dummy=False, gate_x=None, mirror=False):
    """One transistor with its gate strap, source and drain bars and stubs.

    x is the left edge of Activ either way. Even strips are the source side,
    odd strips the drain side. The gate is strapped in poly above the device
    and taken out on Metal2, at gate_x from the device's own left edge if
    given. A mirrored device is the mirror image of an unmirrored one,
    stubs included."""
    cell, strips, fingers, width, height = device(pcell, w, l, ng)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0,
                                                                 x + width if mirror else x, y)))

    def at(local):
        return x + width - local if mirror else x + local

    def span(layer, left, y1, right, y2):
        box(layer, at(left), y1, at(right), y2)

    sources, drains = strips[0::2], strips[1::2]
    centers = [(a + b) / 2 for a, b in fingers]
    xg = min(centers[0], drains[0] - 0.6) if gate_x is None else gate_x

    # gate strap
    span('GatPoly', fingers[0][0], y + height + 0.18, fingers[-1][1], y + height + 0.78)
    for center in centers:
        span('Cont', center - 0.08, y + height + 0.4, center + 0.08, y + height + 0.56)
    right = max(fingers[-1][1], drains[0] + 0.08) if dummy else fingers[-1][1]
    span('M1', min(fingers[0][0], xg - 0.145), y + height + 0.33, right, y + height + 0.63)
    if not dummy:
        via(at(xg), y + height + 0.48, 'M1', 'M2')

    # source and drain bars
    for strip in sources:
        via(at(strip), y + 0.45, 'M1', 'M2')
    for strip in drains:
        via(at(strip), y + height - 0.45, 'M1', 'M2')
    low = [*sources, drains[0]] if dummy else sources
    span('M2', min(low) - 0.145, y + 0.3, max(low) + 0.145, y + 0.6)
    span('M2', drains[0] - 0.145, y + height - 0.6, drains[-1] + 0.145, y + height - 0.3)

    # shorted dummy
    if dummy:
        span('M1', drains[0] - 0.08, y + height - 0.1, drains[0] + 0.08, y + height + 0.4)
        span('M2', drains[0] - 0.11, y + 0.3, drains[0] + 0.11, y + height - 0.3)

    stub(at(sources[0]), y + 0.45, s)
    stub(at(drains[0]), y + height - 0.45, d)
    stub(at(xg), y + height + 0.48, g)
    return width, height


# ---------------------------------------------------------------- floor plan
# REF is drawn left of the axis and FB right of it. Every block of one
# channel is the mirror image of the other's. In the follower array each
# group faces its counterpart of the other channel across the axis, and in
# the tail array 16 of the 20 units do.

Y_SERVO = 0.0
Y_SINK = 44.0
Y_CASCODE = Y_SINK + 17.0
Y_ARRAY = 86.0
Y_HOLD = 41.0
Y_BIAS = Y_ARRAY + 73.5
Y_COUPLING = Y_ARRAY + 81.0

# vertical links each side: X, Y, VDD and the VSS spine
X_LINK, Y_LINK, VDD_LINK, SPINE = 79.0, 80.5, 82.0, 86.0

# tracking transconductor rows (bottom of Activ) and inner edges
Y_NMOS, Y_TAILS, Y_SENSE, Y_REFERENCE = 116.5, 154.5, 190.5, 244.8
X_NMOS, X_TRACKER = 140.0, 122.0
Y_GAIN, Y_ZERO, Y_LOOP_CAPS = 95.5, 73.0, 117.0


# ---------------------------------------------------------------- servo amplifiers
# One row a side: the shared VDD well (load, tail, tail cascode), the input
# pair in its own well on the tail node, then the NMOS mirror and second
# stage. Each side's tracks sit between grounded spares, and the spares meet
# at the axis, where a Metal4 strap takes them to VSS.

GAP = 6.0
vdd_servo = bus(Track, Y_SERVO - 3.6)
vbp = bus(Track, Y_SERVO + 30.0, 'VBP')
vbpc = bus(Track, Y_SERVO + 31.2, 'VBPC')
ntap_vdd = bus(Rail, Y_SERVO - 1.8, tap='ntap1')
ntap_vdd_top = bus(Rail, Y_SERVO + 25 + 1.7, tap='ntap1')
servo_spares = [bus(Track, Y_SERVO + 32.4), bus(Track, Y_SERVO + 40.8)]
servo = {}
base = Y_SERVO  # row that put and group draw in


def put(pcell, w, l, ng, **terminals):
    """Next device of the row, outward from the axis."""
    global u
    width = device(pcell, w, l, ng)[3]
    mos(pcell, u if sign > 0 else -u - width, base, w, l, ng, mirror=sign < 0, **terminals)
    u += width + 1.0


def group(rails, height, well, shared=False):
    """Taps, thick oxide and well around the devices put since start."""
    inner, outer = start * sign, (u - 1.0) * sign
    low, high = min(inner, outer), max(inner, outer)
    edge = outer + 0.9 * sign
    box('M1', edge - 0.2, base - 1.8, edge + 0.2, base + height + 1.7)
    for rail in rails:
        rail.xs += [low, high, edge]
    box('TGO', low - 0.5, base - 0.8, high + 0.5, base + height + 0.8)
    if well:
        if shared:
            low, high = min(low, 0), max(high, 0)
        box('NWell', low - 1.6, base - 2.92, high + 1.6, base + height + 2.82)
    return edge


for side, sign in (('REF', -1), ('FB', 1)):
    net = {name: bus(Track, Y_SERVO + 33.6 + 1.2 * n, name=f'ENV_{side}' if name == 'OUT' else None)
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


# ---------------------------------------------------------------- tail array
# 23 columns of a 10/4 sink under a 10/1 cascode, one column per tail unit,
# with dummies at both ends and at the axis. P and Q are the follower and
# replica tails of REF, R and S of FB. Each tail has its centroid on the
# axis, no unit stands beside its own kind, and each kind has one side on a
# dummy, four on each of two other kinds and one on the last. 16 of the 20
# units face their counterpart of the other channel across the axis. Each
# tail's midpoints join on their own track between the rows, in an order
# that reads the same with the channels exchanged.

COLUMN = 6.2
tails = ['dummy'] + list('PQSRQSRPRS') + ['dummy'] + list('QPRPSQPQSR') + ['dummy']
drain_of = {'P': 'X_REF', 'Q': 'Y_REF', 'R': 'X_FB', 'S': 'Y_FB'}

vss_tail = bus(Rail, Y_SINK - 1.8)
vss_tail_top = bus(Rail, Y_CASCODE + 11.7)
vbn = bus(Track, Y_SINK + 10.48, 'VBN')
node = {kind: bus(Track, Y_SINK + 11.7 + 1.2 * n) for n, kind in enumerate('PQSR')}
vbnc = bus(Track, Y_CASCODE + 13.0, 'VBNC')


# ---------------------------------------------------------------- hold and source bundle
# X and Y of both channels run between the tail array and the follower
# array: REF's pair, then FB's pair, each between grounded spares. The
# follower sources reach down and the cascode drains up (on Metal4) to the
# bundle's far edge, so every stub of a kind crosses the same tracks.

Y_BUNDLE = Y_CASCODE + 14.2
spare_low = bus(Track, Y_BUNDLE)
hold = {'X_REF': bus(Track, Y_BUNDLE + 1.2, 'X_REF'), 'Y_REF': bus(Track, Y_BUNDLE + 2.4)}
spare_middle = bus(Track, Y_BUNDLE + 3.6)
hold.update({'X_FB': bus(Track, Y_BUNDLE + 4.8, 'X_FB'), 'Y_FB': bus(Track, Y_BUNDLE + 6.0)})
spare_high = bus(Track, Y_BUNDLE + 7.2)

half = len(tails) * COLUMN / 2
box('TGO', -half - 0.5, Y_SINK - 0.8, half + 0.5, Y_CASCODE + 10.8)
for column, kind in enumerate(tails):
    center = (column - (len(tails) - 1) / 2) * COLUMN
    mirror = center < 0
    sink_x = center - 1.65 if mirror else center - 3.03
    cascode_x = center - 3.03 if mirror else center + 1.35
    if abs(center) < 0.01:
        sink_x, cascode_x = -2.34, -0.84
    if kind == 'dummy':
        mos('nmosHV', sink_x, Y_SINK, '10u', '4u', 1, s=vss_tail, dummy=True, mirror=mirror)
        mos('nmosHV', cascode_x, Y_CASCODE, '10u', '1u', 1, d=vss_tail_top, dummy=True, mirror=mirror)
        continue
    mos('nmosHV', sink_x, Y_SINK, '10u', '4u', 1, s=vss_tail, d=Y_CASCODE + 0.45, g=vbn, mirror=mirror)
    mos('nmosHV', cascode_x, Y_CASCODE, '10u', '1u', 1, d=Through(hold[drain_of[kind]], spare_high.y, 'M4'),
        g=vbnc, mirror=mirror)
    node[kind].land(center + (-1.50 if mirror else 1.50))
for x in (-half - 0.9, half + 0.9):
    box('M1', x - 0.2, Y_SINK - 1.8, x + 0.2, Y_CASCODE + 11.7)
    vss_tail.xs.append(x)
    vss_tail_top.xs.append(x)


# ---------------------------------------------------------------- follower array
# One row of 45 slots at 3.2 um. Tap columns sit at both ends and between the
# quarters, because 50 um fingers are too tall for taps along the top and
# bottom alone, and a dummy stands on both sides of every tap column. The
# quarters rotate the group order (ABCD, BCDA, DABC, CDAB, each followed by
# its reverse), so each kind has two sides on a dummy, two on its own kind
# and six on each of two other kinds, its centroid on the axis and the same
# second moment as the others. A and B are M1 and M2 of REF, C and D of FB,
# and C mirrors A and D mirrors B across the axis.

PITCH = 3.2
HV = dict(w='100u', l='0.5u', ng=2)
quarters = ['ABCDDCBA', 'BCDAADCB', 'DABCCBAD', 'CDABBADC']
array = ['tap']
for quarter in quarters:
    array += ['dummy', *quarter, 'dummy', 'tap']

vss_array = bus(Rail, Y_ARRAY - 1.8, name='VSS')
vdd_array = bus(Track, Y_ARRAY + 49.55, 'VDD')

# Follower gates: two levels, each split at the axis. REF takes the lower
# level on the left and the upper on the right, FB the reverse, so both
# gates have four short and four long stubs and cross once in the middle.
# Spares at 3 um keep them apart, and the gate tracks are drawn 0.3 um wide
# to save area capacitance. The replica gates follow, reached by stubs that
# run on to the top spare.
Y_GATE = Y_ARRAY + 55.5
gate_spares = [bus(Track, Y_ARRAY + 52.5), bus(Track, Y_GATE + 3.0, span=(-SPINE - 0.5, -5.2)),
               bus(Track, Y_GATE + 3.0, span=(5.2, SPINE + 0.5)), bus(Track, Y_GATE + 9.0)]
low_gate = {'REF': bus(Track, Y_GATE, width=0.3), 'FB': bus(Track, Y_GATE, width=0.3)}
high_gate = {'REF': bus(Track, Y_GATE + 6.0, width=0.3), 'FB': bus(Track, Y_GATE + 6.0, width=0.3)}
replica_gate = {'REF': bus(Track, Y_GATE + 10.5, 'G_REF'), 'FB': bus(Track, Y_GATE + 13.5, 'G_FB')}
gate_spares += [bus(Track, Y_GATE + 12.0), bus(Track, Y_GATE + 15.0)]
y_top = gate_spares[-1].y

half = len(array) * PITCH / 2
box('TGO', -half, Y_ARRAY - 0.8, half, Y_ARRAY + 50.8)
for slot, kind in enumerate(array):
    center = (slot - (len(array) - 1) / 2) * PITCH
    mirror = center < 0
    if kind == 'tap':
        place('ptap1', center - 0.5, Y_ARRAY, w='1u', l='50u')
        box('M1', center - 0.3, Y_ARRAY - 1.8, center + 0.3, Y_ARRAY + 1.0)
        vss_array.xs.append(center)
    elif kind == 'dummy':
        mos('nmosHV', center - 1.03, Y_ARRAY, **HV, s=vss_array, dummy=True, mirror=mirror)
    else:
        channel = 'REF' if kind in 'AB' else 'FB'
        source = hold[('X_' if kind in 'AC' else 'Y_') + channel]
        if kind in 'AC':
            gate = low_gate[channel] if mirror == (channel == 'REF') else high_gate[channel]
        else:
            gate = Through(replica_gate[channel], y_top)
        mos('nmosHV', center - 1.03, Y_ARRAY, **HV, s=Through(source, spare_low.y), d=vdd_array, g=gate,
            gate_x=-0.3, mirror=mirror)

# crossing of the two follower gates at the axis
low_gate['REF'].xs.append(-2.0)
high_gate['REF'].xs.append(-2.0)
via(-2.0, low_gate['REF'].y, 'M3', 'M4')
via(-2.0, high_gate['REF'].y, 'M3', 'M4')
wire('M4', -2.0, low_gate['REF'].y, high_gate['REF'].y, 0.15)
high_gate['FB'].xs.append(-3.6)
low_gate['FB'].xs.append(3.6)
y_bridge = gate_spares[1].y
for x, y in ((-3.6, high_gate['FB'].y), (3.6, low_gate['FB'].y)):
    via(x, y, 'M3', 'M4')
    via(x, y_bridge, 'M4', 'M5')
    wire('M4', x, y, y_bridge, 0.15)
box('M5', -3.75, y_bridge - 0.15, 3.75, y_bridge + 0.15)


# ---------------------------------------------------------------- coupling capacitors
# C_C above the follower array, three by two a side. The units sit at the
# MIM spacing under one top-plate sheet and over one bottom-plate sheet, so
# the gate sees the block's outline instead of every unit's edges. The gate rises
# on TopMetal1 from the lower gate level beyond the other channel's track.
# A grounded TopMetal1 and Metal5 shield runs up the axis between the blocks.

C_SIZE, C_PITCH, C_INNER = 36.5, 37.1, 7.62
RISER = 66.0

for side, sign in (('REF', -1), ('FB', 1)):
    for row in range(2):
        for column in range(3):
            inner = C_INNER + column * C_PITCH
            place('cmim', inner if sign > 0 else -inner - C_SIZE, Y_COUPLING + row * C_PITCH,
                  w=f'{C_SIZE}u', l=f'{C_SIZE}u')
    outer = C_INNER + 2 * C_PITCH + C_SIZE
    height = C_PITCH + C_SIZE
    box('TM1', (C_INNER - 0.02) * sign, Y_COUPLING - 0.02, (outer + 0.02) * sign, Y_COUPLING + height + 0.02)
    box('M5', (C_INNER - 0.6) * sign, Y_COUPLING - 0.6, (outer + 0.6) * sign, Y_COUPLING + height + 0.6)
    label('M5', f'RF_{side}', (C_INNER + 18) * sign, Y_COUPLING - 0.3)

    # gate riser and R_B
    riser = low_gate[side]
    riser.xs.append(RISER * sign)
    via(RISER * sign, riser.y, 'M3', 'TM1', 2)
    box('TM1', RISER * sign - 1, riser.y - 1.05, RISER * sign + 1, Y_COUPLING + 2)
    resistor = (RISER + 3) * sign
    place('rhigh', resistor - 2, Y_BIAS, w='4u', l='4.2u', b='0')
    via(resistor, Y_BIAS - 0.2, 'M1', 'TM1', 2)
    box('TM1', RISER * sign, Y_BIAS - 1.25, resistor, Y_BIAS + 0.85)
    via(resistor, Y_BIAS + 4.4, 'M1', 'M4', 2)
box('M4', -RISER - 3.4, Y_BIAS + 4.0, RISER + 3.4, Y_BIAS + 4.8)
label('M4', 'VB', 0, Y_BIAS + 4.4)

# shield up the axis
via(0.0, y_top, 'M3', 'TM1', 2)
y_shield = Y_COUPLING + C_PITCH + C_SIZE + 0.6
box('M5', -0.5, y_top, 0.5, y_shield)
box('TM1', -0.82, y_top, 0.82, y_shield)


# ---------------------------------------------------------------- hold and filter capacitors
# C_H (rows 0 and 1) and C_F (row 2) beside the tail array, with R_F and the
# servo's Miller capacitor and zero resistor further out.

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


def capacitors(x_inner, y_bottom, size, pitch, columns, rows, sign):
    """Unit origins of a block that grows away from the axis."""
    units = []
    for row in range(rows):
        for column in range(columns):
            x = x_inner + column * pitch
            units.append((x if sign > 0 else -x - size, y_bottom + row * pitch))
            place('cmim', *units[-1], w=f'{size}u', l=f'{size}u')
    return units


for side, sign in (('REF', -1), ('FB', 1)):
    units = capacitors(84.0, Y_HOLD, 25.8, 28.5, 2, 3, sign)
    join_plates(units[:4], 25.8, 28.5, bottom=False)
    join_plates(units[4:], 25.8, 28.5, bottom=False)
    join_plates(units, 25.8, 28.5, top=False)
    net = servo[side]
    inner, outer = units[0][0] + (25.8 if sign < 0 else 0), units[1][0] + (0 if sign < 0 else 25.8)

    # X from the bundle to C_H
    x_link = X_LINK * sign
    hold[f'X_{side}'].xs.append(x_link)
    via(x_link, hold[f'X_{side}'].y, 'M3', 'M4', 2)
    wire('M4', x_link, hold[f'X_{side}'].y, Y_HOLD + 13)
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
# Each side's X and Y leave their bundle beyond the other channel's tracks,
# so every link crosses one spare there. The VSS spine of each side grounds
# the spares of both bundles, the rails and the C_H bottom plates, and the
# servo's spares go to VSS at the axis.

for side, sign in (('REF', -1), ('FB', 1)):
    link(Y_LINK * sign, hold[f'Y_{side}'], servo[side]['Y'])
    link(VDD_LINK * sign, vdd_array, vdd_servo)
    near = [spare for spare in gate_spares if spare.span is None or spare.span[0] * sign > 0]
    link(SPINE * sign, vss_tail_top, spare_low if sign < 0 else spare_high, spare_middle, vss_array, *near)
    via(SPINE * sign, Y_HOLD + 32.0, 'M4', 'M5', 2)
link(0.0, *servo_spares, vss_tail)

# spans of the spares
reach = max(max(hold['X_REF'].xs), max(hold['Y_REF'].xs)) + 1.0
spare_low.span = (-SPINE - 0.5, reach)
spare_high.span = (-reach, SPINE + 0.5)
for spare in [spare_middle, *gate_spares]:
    spare.span = spare.span or (-SPINE - 0.5, SPINE + 0.5)
for spare in servo_spares:
    spare.span = (-174.0, 174.0)


# ---------------------------------------------------------------- tracking transconductors
# Each channel's transconductor fills the corner beside its channel's C_C
# block, REF's the mirror image of FB's. From the bottom: the gain resistor
# above both zero resistors, the NMOS row (the sink Mt and its copy Mout as
# ABBA ABBA between dummies, then the follower onto S and its sink), the
# PMOS tails with the standing source into T, and the sense and reference
# pairs, ABBA ABBA each in a well on its own tail with its loop mirror
# beside it. Both loop capacitors sit over the NMOS row, between Metal5 and
# TopMetal1, because the rows below Metal4 leave no room beside them.
# Tracks between the rows take the drains and gates of the row below and
# the sources of the row above, and Metal4 columns join a net's tracks. X0
# crosses the axis on VBS, above the gate bundle's top spare.

vbs = bus(Track, 158.0, 'VBS')

# gain resistor unit length in um, which sets k (circuits/tracker.sp)
GAIN_UNIT = 12.4


def lane(y, names):
    """Tracks at 1.2 um pitch from y upward."""
    return {name: bus(Track, y + 1.2 * n) for n, name in enumerate(names)}


def mirrored(pcell, x, y, width, **params):
    """PCell whose left edge is at x on FB's side."""
    return place(pcell, x if sign > 0 else -x - width, y, **params)


def head(y, l, top):
    """Centre of an rppd unit's contact head, for a unit placed at y."""
    return y + l + 0.28 if top else y - 0.28


for side, sign in (('REF', -1), ('FB', 1)):
    low = lane(112.9, ['S'])
    first = lane(140.0, ['spare_low', 'T', 'Y', 'G', 'spare_high', 'VBN', 'H', 'VSS', 'sts', 'rts'])
    first['hs'] = bus(Track, first['sts'].y)
    first['tis'] = bus(Track, first['rts'].y)
    second = lane(178.0, ['VDD', 'VBP', 'VBPC', 'H', 'so', 'T', 'rtail', 'stail'])
    third = lane(234.0, ['sd', 'so', 'spare_low', 'XF', 'S', 'spare_high', 'rtail'])
    fourth = lane(288.3, ['rd', 'G', 'spare_low', 'T', 'VBS', 'spare_high'])

    # NMOS row: sink and copy, then the follower's sink and the follower
    base = Y_NMOS
    u = start = X_NMOS
    floor = bus(Rail, Y_NMOS - 1.8)
    ceiling = bus(Rail, Y_NMOS + 21.7)
    put('nmosHV', '20u', '4u', 1, s=floor, dummy=True)
    for kind in 'ABBAABBA':
        put('nmosHV', '20u', '4u', 1, s=floor, d=first['T' if kind == 'A' else 'Y'], g=first['G'])
    put('nmosHV', '20u', '4u', 1, s=floor, dummy=True)
    put('nmosHV', '40u', '4u', 2, s=low['S'], d=ceiling, g=first['VBN'])
    put('nmosHV', '40u', '0.5u', 2, s=low['S'], d=vdd_array, g=first['H'])
    group([floor, ceiling], 20.0, False)

    # PMOS tails, the level shifter's load and the standing source, each
    # with its cascode node below
    base = Y_TAILS
    u = start = X_TRACKER
    ntap_low = bus(Rail, Y_TAILS - 1.8, tap='ntap1')
    ntap_high = bus(Rail, Y_TAILS + 21.7, tap='ntap1')
    put('pmosHV', '40u', '4u', 2, s=first['sts'], d=second['VDD'], g=second['VBP'])
    put('pmosHV', '40u', '1u', 2, s=first['sts'], d=second['stail'], g=second['VBPC'])
    put('pmosHV', '80u', '4u', 4, s=first['rts'], d=second['VDD'], g=second['VBP'])
    put('pmosHV', '80u', '1u', 4, s=first['rts'], d=second['rtail'], g=second['VBPC'])
    put('pmosHV', '10u', '4u', 1, s=first['hs'], d=second['VDD'], g=second['VBP'])
    put('pmosHV', '10u', '1u', 1, s=first['hs'], d=second['H'], g=second['VBPC'])
    put('pmosHV', '5u', '4u', 1, s=first['tis'], d=second['VDD'], g=second['VBP'])
    put('pmosHV', '5u', '1u', 1, s=first['tis'], d=second['T'], g=second['VBPC'])
    edge = group([ntap_low, ntap_high], 20.0, True)
    ntap_high.land(edge)
    stub(edge, ntap_high.y, second['VDD'])

    # level shifter in a well on H
    u = start = u + GAP
    ntap_low = bus(Rail, Y_TAILS - 1.8, tap='ntap1')
    ntap_high = bus(Rail, Y_TAILS + 11.7, tap='ntap1')
    put('pmosHV', '4u', '1u', 1, s=first['VSS'], d=second['H'], g=second['so'])
    edge = group([ntap_low, ntap_high], 10.0, True)
    ntap_high.land(edge)
    stub(edge, ntap_high.y, second['H'])

    # sense pair (XF against S) and reference pair (T against X0), each
    # with its loop mirror outside it, at the top of the row. A pair unit is
    # one 40 um finger, because the extracted netlist has a device for every
    # finger and simulation time follows the device count. A well tie
    # between the two halves keeps every finger within 20 um of one (LU.a),
    # which the ties above and below a 40 um finger alone miss. The rows start
    # 1.5 um out so that no source stub meets the tail cascode's drain on
    # the stail track.
    for y, tail, a, b, above, (diode, output) in (
            (Y_SENSE, second['stail'], ('sd', 'XF'), ('so', 'S'), third, ('sd', 'so')),
            (Y_REFERENCE, third['rtail'], ('rd', 'T'), ('G', 'VBS'), fourth, ('rd', 'G'))):
        base = y
        u = start = X_TRACKER + 1.5
        ntap_low = bus(Rail, y - 1.8, tap='ntap1')
        ntap_high = bus(Rail, y + 41.7, tap='ntap1')
        put('pmosHV', '40u', '2u', 1, s=tail, dummy=True)
        for n, kind in enumerate('ABBAABBA'):
            if n == 4:
                tie = u if sign > 0 else -u - 1.0
                place('ntap1', tie, y, w='1u', l='40u')
                box('M1', tie + 0.2, y - 1.8, tie + 0.8, y + 1.0)
                u += 2.0
            drain, gate = a if kind == 'A' else b
            put('pmosHV', '40u', '2u', 1, s=tail, d=above[drain], g=above[gate])
        put('pmosHV', '40u', '2u', 1, s=tail, dummy=True)
        edge = group([ntap_low, ntap_high], 40.0, True)
        ntap_low.land(edge)
        stub(edge, ntap_low.y, tail)

        base = y + 28.0
        u = start = u + GAP
        vss_low = bus(Rail, base - 1.8)
        vss_high = bus(Rail, base + 13.7)
        put('nmosHV', '12u', '13u', 1, s=vss_low, d=above[diode], g=above[diode])
        put('nmosHV', '12u', '13u', 1, s=vss_low, d=above[output], g=above[diode])
        edge = group([vss_low, vss_high], 12.0, False)
        link(edge, vss_high, above['spare_low'])

    # gain resistor: four units side by side, T at the first and S at the last
    centers = [154.0 + 9.4 * n for n in range(4)]
    for center in centers:
        mirrored('rppd', center - 4, Y_GAIN, 8, w='8u', l=f'{GAIN_UNIT}u', b='0')
    for n, (left, right) in enumerate(zip(centers, centers[1:])):
        y_head = head(Y_GAIN, GAIN_UNIT, n % 2 == 0)
        box('M1', left * sign, y_head - 0.15, right * sign, y_head + 0.15)
    y_low = head(Y_GAIN, GAIN_UNIT, False)

    # zero resistors under the gain resistor: the reference loop's joins T
    # at the first unit, the sense loop's goes to VSS
    for center in (154.0, 176.0):
        mirrored('rppd', center - 0.5, Y_ZERO, 1, w='1u', l='20u', b='0')
        via(center * sign, head(Y_ZERO, 20, False), 'M1', 'M5', 2)
        box('M5', (center - 0.4) * sign, head(Y_ZERO, 20, False), (center + 0.4) * sign, Y_LOOP_CAPS)
    box('M1', 153.7 * sign, head(Y_ZERO, 20, True) - 0.15, 154.3 * sign, y_low + 0.15)
    via(176.0 * sign, head(Y_ZERO, 20, True), 'M1', 'M4', 2)
    link(176.0 * sign, floor)
    wire('M4', 176.0 * sign, head(Y_ZERO, 20, True), floor.y)

    # loop capacitors over the NMOS row, each top plate out on TopMetal1 to
    # a Metal4 column
    mirrored('cmim', 142.0, Y_LOOP_CAPS, 20, w='20u', l='20u')
    mirrored('cmim', 165.0, Y_LOOP_CAPS, 30, w='30u', l='30u')
    via(150.0 * sign, 139.8, 'M4', 'TM1', 2)
    box('TM1', 149.0 * sign, Y_LOOP_CAPS + 19.0, 151.0 * sign, 140.8)
    via(160.0 * sign, 145.0, 'M4', 'TM1', 2)
    box('TM1', 159.0 * sign, 144.0, 166.5 * sign, 146.0)

    # columns from the resistors and capacitors
    via(154.0 * sign, y_low, 'M1', 'M4', 2)
    link(154.0 * sign, first['T'], second['T'], fourth['T'])
    wire('M4', 154.0 * sign, y_low, first['T'].y)
    via(centers[-1] * sign, y_low, 'M1', 'M4', 2)
    link(centers[-1] * sign, low['S'], third['S'])
    wire('M4', centers[-1] * sign, y_low, low['S'].y)
    link(150.0 * sign, first['G'], fourth['G'])
    wire('M4', 150.0 * sign, 139.8, first['G'].y)
    link(160.0 * sign, second['so'], third['so'])
    wire('M4', 160.0 * sign, 145.0, second['so'].y)
    link(148.0 * sign, third['XF'])
    wire('M4', 148.0 * sign, Y_HOLD + 2 * 28.5 + 13, third['XF'].y)

    # columns between the rows
    link(123.0 * sign, ceiling, first['spare_low'], first['spare_high'], first['VSS'], third['spare_low'],
         third['spare_high'], fourth['spare_low'], fourth['spare_high'])
    link(125.0 * sign, vdd_array, second['VDD'])
    link(127.0 * sign, first['H'], second['H'])
    link(129.0 * sign, second['rtail'], third['rtail'])
    link(120.0 * sign, vbs, fourth['VBS'])

    # bias and Y from the core
    link(75.0 * sign, vbn, first['VBN'])
    link(Y_LINK * sign, servo[side]['Y'], first['Y'])
    link(196.5 * sign, vbp, second['VBP'])
    link(198.5 * sign, vbpc, second['VBPC'])

    # Spares as long as their bundles. Y runs on to the servo's link, past
    # the follower gate levels, so the first bundle's spares stop at T and G.
    for lanes, names in ((first, ('T', 'G')), (third, ('XF', 'S')), (fourth, ('T', 'VBS'))):
        spares = [lanes['spare_low'], lanes['spare_high']]
        ends = [end for track in [*spares, *(lanes[name] for name in names)] for end in track.ends()]
        for spare in spares:
            spare.span = (min(ends), max(ends))

    # The first bundle's upper spare runs on to the VSS spine, where it
    # overlaps the gate bundle's spare. It is the transconductor's only
    # metal path to the core's VSS.
    left, right = first['spare_high'].span
    first['spare_high'].span = (min(left, SPINE * sign - 0.5), max(right, SPINE * sign + 0.5))


# ---------------------------------------------------------------- write

for one in BUSES:
    one.draw()
layout.write(sys.argv[1])
