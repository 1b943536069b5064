# ==============================================================================
# biquad.py : layout of the biquad from the kit's PCells
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2/libs.tech/klayout'
sys.path[:0] = [str(TECH / 'python'), str(TECH / 'python/pycell4klayout-api/source/python')]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom up, each (kind, centre, sides). Centre items sit
# astride the axis; side items run outward from it, mirrored on the right
# with the last p or n of the device name swapped, or given as [left, right].
# Sizes come from circuits/*.sp.
#   'xtp:48'               48 fingers of xtp (all that are left if no count)
#   'xrt1/2'               a resistor drawn as two halves in series
#   ('tails', a, b)        a and b in one diffusion, ABBA in 2-finger units
#   ('quad', a, b)         half of a left and half of b right, one well each
#   ('pair', a, b)         all of a left and all of b right
#   ('chain', r1, r2, ..)  resistors in series side by side, dummies at the ends
#   ('series', r1, r2, ..) the same without dummies
# Kinds: 'n' and 'p' rows get taps, 'r' holds resistors and capacitors, and
# the capacitors of 'down' and 'up' rows are reached from that side only.
# A string names the nets whose trunks run in the channel there, bottom up.


def ota_int(prefix, extra):
    core, degeneration = prefix + 'xcore.', prefix + 'xrs.'
    return [
        ('n', [], [core + 'xsfp:54', core + 'xscp']),
        ('n', [core + 'xcd'], [core + 'xsfp', core + 'xncp', core + 'xb3p', core + 'xb4p', core + 'xb5p',
                                core + 'xb6p']),
        ('r', [('chain', *[f'{degeneration}xs{k}' for k in range(1, 17)])], extra),
        ('p', [('quad', core + 'xin', core + 'xip')], [core + 'xocp:48', core + 'xb1p', core + 'xb2p', core + 'xcsp',
                                                       core + 'xcrp']),
        ('p', [('quad', core + 'xip', core + 'xin')], [core + 'xopp', core + 'xbtp', core + 'xctp']),
        ('p', [('tails', core + 'xtp', core + 'xtn')], [core + 'xocp']),
    ]


def series(name, first, last):
    return ('series', *[f'{name}{k}' for k in range(first, last + 1)])


def gates(core):
    """Enable gating of an ota_gm: no mirror twins, so left and right are named."""
    return [[core + 'xinvp', core + 'xpassp'], [core + 'xpullp', None]], \
           [[core + 'xinvn', core + 'xpassn'], [core + 'xpulln', None]]


LEVEL, PR, PA, GM = 'xt.xlevel.', 'xt.xlevel.xpr.xcore.', 'xt.xlevel.xpa.xcore.', 'xd.xcore.'

BIQUAD = [
    ('r', [], [[LEVEL + 'xcbp', 'xt.xcf'], [LEVEL + 'xca', LEVEL + 'xcr'], 'xkp', LEVEL + 'xcgp',
               [series(LEVEL + 'xrd', 1, 20),
                ('series', LEVEL + 'xrb0', LEVEL + 'xrb1', LEVEL + 'xrb2/2', LEVEL + 'xrb3/2', LEVEL + 'xrb4/2')],
               [('series', *[f'{LEVEL}xrt{k}/2' for k in range(1, 6)]), series('xt.xrf', 1, 2)],
               [series(LEVEL + 'xra', 1, 4), series(LEVEL + 'xrr', 1, 2)],
               [LEVEL + 'xrbp', LEVEL + 'xrm']]),
    ('n', [PR + 'xcd'], [PR + 'xsfp', PR + 'xscp', [LEVEL + 'xea', LEVEL + 'xeb'], [LEVEL + 'xnld', None]]),
    ('n', [PA + 'xcd'], [PR + 'xncp', PA + 'xsfp', PA + 'xscp', PA + 'xncp', GM + 'xsfp', GM + 'xscp', GM + 'xncp',
                         [GM + 'xcd', None], [LEVEL + 'xma1', LEVEL + 'xmb1'], [LEVEL + 'xma2', LEVEL + 'xmb2'],
                         [LEVEL + 'xrsw', 'xt.xclamp'], ['xt.xinvn', LEVEL + 'xinvn'],
                         *gates(PR)[1], *gates(PA)[1], *gates(GM)[1]]),
    ('p', [('tails', PR + 'xtp', PR + 'xtn')],
     [PR + 'xocp:24', PR + 'xopp:24', PR + 'xctp', PR + 'xcsp', PR + 'xcrp', PA + 'xopp', PA + 'xocp', PA + 'xctp',
      PA + 'xcsp', PA + 'xcrp']),
    ('p', [('pair', PR + 'xip', PR + 'xin')],
     [PR + 'xocp', PR + 'xopp', [LEVEL + 'xnlp', 'xt.xtail'], [LEVEL + 'xfdt', LEVEL + 'xfrt'],
      [LEVEL + 'xfct', LEVEL + 'xfqt'], [LEVEL + 'xcbd', LEVEL + 'xcbm'], ['xt.xdiode', 'xt.xpullt'],
      [LEVEL + 'xinvp', LEVEL + 'xpassp'], [LEVEL + 'xpullp', 'xt.xinvp'], *gates(PR)[0], *gates(PA)[0],
      [LEVEL + 'xfc', LEVEL + 'xfq']]),
    ('p', [('pair', 'xt.xqp', 'xt.xqn')],
     [GM + 'xtp', ('pair', GM + 'xip', GM + 'xin'), GM + 'xopp', GM + 'xocp', GM + 'xctp', GM + 'xcsp',
      GM + 'xcrp', *gates(GM)[0], [('tails', PA + 'xtp', PA + 'xtn'), None], ('pair', PA + 'xip', PA + 'xin'),
      LEVEL + 'xfdp', LEVEL + 'xfrp']),
    'vbp vbpc vbn vbnc vref vcm',
    *ota_int('xib.', [[series('xt.xlevel.xpr.xrs.xs', 1, 16), series('xt.xlevel.xpr.xrs.xs', 17, 32)]]),
    *ota_int('xia.', [[series('xt.xlevel.xpa.xrs.xs', 1, 32), series('xd.xrs.xs', 1, 32)]]),
    ('up', [], [['xcl5', 'xcl1'], ['xcl2', 'xcl6'], ['xcl7', 'xcl3'], ['xcl4', 'xcl8'], 'xglp']),
    'lpp vss bpp bpn vss lpn',
    ('down', [], [['xcb5', 'xcb1'], ['xcb2', 'xcb6'], ['xcb7', 'xcb3'], ['xcb4', 'xcb8'], 'xgbp']),
]

FLOORPLANS = {'ota_int': ota_int('', []), 'biquad': BIQUAD}

# ------------------------------------------------------------------------------
# Pitches and clearances, nm
# ------------------------------------------------------------------------------
SLOT      = 600     # branch pitch on Metal3
TRACK     = 600     # trunk pitch on Metal4
WIRE      = 260     # branch and trunk width
END       = 145     # wire end beyond a via's centre
VIA       = 190
GAP       = 1200    # between items in one well
WELL_GAP  = 3000    # between wells on different nets
STRAP     = 600     # pitch of the straps under a strip
GATE      = 350     # poly bar above the active
TAP       = 1000    # tap height
CHANNEL   = 1200    # channel height besides its tracks
SPINE     = 2000    # supply spine width

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
    'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'NWell': (31, 0),
}
TEXT = {'Metal3': (30, 25), 'Metal4': (50, 25)}
PIN = {'Metal3': (30, 2), 'Metal4': (50, 2)}
SUPPLIES = ('vdd', 'vss')
QUIET = {'bpp': 'bp', 'bpn': 'bp', 'lpp': 'lp', 'lpn': 'lp'}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
SCALE = {'meg': 1e6, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}
NUMBER = re.compile(r'(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])?(?![\w.])', re.I)


def value(text, scope):
    text = NUMBER.sub(lambda m: repr(float(m[1]) * SCALE.get((m[2] or '').lower(), 1)), text.strip('{}'))
    return eval(text, {'max': max, 'min': min, 'floor': math.floor}, dict(scope))


def read_deck(path, subckts):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split('$')[0].strip()
        if line.startswith('+'):
            lines[-1] += ' ' + line[1:]
        elif line and not line.startswith('*'):
            lines.append(line)
    current = None
    for line in lines:
        words = re.sub(r'\s*=\s*', '=', line).split()
        key = words[0].lower()
        named = dict(word.split('=') for word in words if '=' in word)
        plain = [word for word in words[1:] if '=' not in word]
        if key == '.include':
            read_deck(Path(path).parent / words[1].strip('"'), subckts)
        elif key == '.subckt':
            current = subckts[plain[0]] = {'ports': plain[1:], 'defaults': named, 'params': [], 'parts': []}
        elif key == '.ends':
            current = None
        elif key == '.param' and current:
            current['params'].append(tuple(''.join(words[1:]).split('=', 1)))
        elif current and key[0] == 'x':
            current['parts'].append((words[0], plain[:-1], plain[-1], named))
    return subckts


def flatten(subckts, name, nets, given, prefix=''):
    cell = subckts[name]
    scope = {}
    for key, text in cell['defaults'].items():
        scope[key] = value(given.get(key, text), scope)
    for key, text in cell['params']:
        scope[key] = value(text, scope)
    local = dict(zip(cell['ports'], nets))
    devices = {}
    for part, pins, kind, params in cell['parts']:
        wired = [local.get(pin, prefix + pin) for pin in pins]
        numbers = {key: value(text, scope) for key, text in params.items()}
        if kind in subckts:
            devices |= flatten(subckts, kind, wired, {k: repr(v) for k, v in numbers.items()}, prefix + part + '.')
        else:
            devices[prefix + part] = (kind, wired, numbers)
    return devices


def um(length):
    return f'{length / 1000:.3f}'.rstrip('0').rstrip('.') + 'u'


def grid(meters):
    return int(round(meters * 1e9 / 5)) * 5


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, x, y))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.Box(x - 100, y - 100, x + 100, y + 100))

    def place(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, 'SG13_dev', params)
        self.top.insert(db.CellInstArray(self.cells[key].cell_index(), db.Trans(x, y)))


class Sketch(Drawing):
    """Takes the same calls and draws nothing, to find an item's pins."""

    def __init__(self):
        pass

    def box(self, *args):
        pass

    def place(self, *args, **params):
        pass


# ------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------
class Pin:
    """A bar on a layer from x0 to x1 at y, where a branch can start."""

    def __init__(self, net, layer, x0, x1, y, margin=150):
        self.net, self.layer, self.x0, self.x1, self.y = net, layer, x0, x1, y
        self.margin = {'Metal5': 150, 'TopMetal1': 0}.get(layer, margin)
        self.twin = None

    def slots(self):
        first = math.ceil((self.x0 + self.margin - SLOT // 2) / SLOT)
        last = math.floor((self.x1 - self.margin - SLOT // 2) / SLOT)
        return list(range(first, last + 1))


class Strip:
    """One PCell of fingers: a Metal2 strap per stripe net below, a gate bar above."""

    def __init__(self, kind, width, length, stripes, gates, well=None, nets=None):
        self.kind, self.width, self.length = kind, width, length
        self.stripes, self.gates, self.well = stripes, gates, well
        self.nets = nets or list(dict.fromkeys(stripes))
        self.pitch = length + 380
        self.active = len(gates) * self.pitch + 300
        self.span = max(self.active, 5 * SLOT + 300)
        self.bottom = -(500 + STRAP * (len(self.nets) - 1) + 300)
        self.top = width + GATE + 320

    def mirrored(self):
        return Strip(self.kind, self.width, self.length, self.stripes[::-1], self.gates[::-1], self.well, self.nets)

    def draw(self, drawing, x, y):
        ax = x + (self.span - self.active) // 2
        count = len(self.gates)
        drawing.place('pmos' if self.kind == 'p' else 'nmos', ax, y,
                      w=um(count * self.width), l=um(self.length), ng=str(count))
        pins = []
        straps = {net: y - 500 - STRAP * k for k, net in enumerate(self.nets)}
        for net, strap in straps.items():
            drawing.box('Metal2', x, strap - 150, x + self.span, strap + 150)
            pins.append(Pin(net, 'Metal2', x, x + self.span, strap))
        for k, net in enumerate(self.stripes):
            cx = ax + 150 + k * self.pitch
            drawing.box('Metal1', cx - 105, straps[net] - END, cx + 105, y + 50)
            drawing.via('Via1', cx, straps[net])
        bar = y + self.width + GATE
        real = []
        for k, gate in enumerate(self.gates):
            fx = ax + 340 + k * self.pitch
            cx = fx + self.length // 2
            if gate:
                real.append(fx)
                drawing.box('GatPoly', fx, y + self.width, fx + self.length, bar + 320)
                drawing.via('Cont', cx, bar + 160, 160)
                continue
            # dummy finger, its gate tied down to the stripes on both sides
            assert self.stripes[k] == self.stripes[k + 1]
            strap = straps[self.stripes[k]]
            drawing.box('GatPoly', fx, strap, fx + self.length, y)
            drawing.box('GatPoly', cx - 150, strap - 160, cx + 150, strap + 160)
            drawing.via('Cont', cx, strap, 160)
            drawing.box('Metal1', cx - self.pitch // 2, strap - 130, cx + self.pitch // 2, strap + 130)
        gates = {gate for gate in self.gates if gate}
        assert len(gates) == 1, self.gates
        drawing.box('GatPoly', real[0] - 150, bar, real[-1] + self.length + 150, bar + 320)
        drawing.box('Metal1', x, bar + 30, x + self.span, bar + 290)
        pins.append(Pin(gates.pop(), 'Metal1', x, x + self.span, bar + 160))
        return pins


class Tap:
    def __init__(self, kind, net, span):
        self.kind, self.net, self.span = kind, net, span

    def draw(self, drawing, x, y):
        drawing.place('ntap1' if self.kind == 'p' else 'ptap1', x, y, w=um(self.span), l=um(TAP))
        return [Pin(self.net, 'Metal1', x + 160, x + self.span - 160, y + TAP // 2)]


class Resistor:
    """An rppd bar; ends are the nets at its bottom and top head."""
    well = None

    def __init__(self, width, length, ends, dummy=False):
        self.width, self.length, self.ends, self.dummy = width, length, list(ends), dummy
        self.bottom, self.top = -700, length + 700
        self.span = math.ceil(max(2 * SLOT, width + 1000) / SLOT) * SLOT
        self.bridges = {}     # end: 'right', 'right pin' or 'left'

    def mirrored(self):
        return self

    def draw(self, drawing, x, y):
        bx = x + SLOT // 2 - min(self.width, SLOT) // 2
        if self.dummy:
            # plain poly: a shorted rppd would stay in the netlist
            drawing.box('GatPoly', bx, y - 430, bx + self.width, y + self.length + 430)
            return []
        drawing.place('rppd', bx, y, w=um(self.width), l=um(self.length))
        heads = [(bx + 20, bx + self.width - 20, y - 280), (bx + 20, bx + self.width - 20, y + self.length + 280)]
        pins = []
        for end, (x0, x1, hy) in enumerate(heads):
            bridge = self.bridges.get(end, '')
            if bridge == 'left':
                continue
            if bridge:
                x1 += self.span
                drawing.box('Metal1', x0, hy - 150, x1, hy + 150)
            elif self.width < 2 * SLOT and end == 0:
                # a narrow head takes its branch one slot to the right
                x1 = bx + min(self.width, SLOT) // 2 + SLOT + 145
                drawing.box('Metal1', x0, hy - 150, x1, hy + 150)
            if bridge != 'right':
                pins.append(Pin(self.ends[end], 'Metal1', x0, x1, hy, margin=105))
        return pins


class Chain:
    """Resistors side by side, each sharing a head with the next at alternate ends."""
    well = None

    def __init__(self, items):
        self.items = items
        self.span = sum(item.span for item in items)
        self.bottom = min(item.bottom for item in items)
        self.top = max(item.top for item in items)

    def mirrored(self):
        return self

    def draw(self, drawing, x, y):
        pins = []
        for item in self.items:
            pins += item.draw(drawing, x, y)
            x += item.span
        return pins


class Capacitor:
    """A cap_cmim reached on its Metal5 plate and on TopMetal1: below and above
    it, or both from one side ('down', 'up'), the plate's tab on the left."""
    well = None

    def __init__(self, width, length, top, bottom, face='both', flip=False):
        self.width, self.length, self.nets = width, length, (top, bottom)
        self.face, self.flip = face, flip
        self.span = width + 1200
        self.bottom, self.top = (-2800, length + 600) if face == 'down' else (-1700, length + 2500)
        if face == 'up':
            self.bottom, self.top = -600, length + 2800

    def mirrored(self):
        return Capacitor(self.width, self.length, *self.nets, self.face, not self.flip)

    def facing(self, face):
        return Capacitor(self.width, self.length, *self.nets, face, self.flip)

    def draw(self, drawing, x, y):
        cx, width, length = x + 600, self.width, self.length
        drawing.place('cmim', cx, y, w=um(width), l=um(length))
        if self.face == 'both':
            drawing.box('Metal5', cx - 600, y - 1600, cx + width + 600, y - 600)
            drawing.box('TopMetal1', cx + 550, y + length - 1000, cx + width - 550, y + length + 2300)
            return [Pin(self.nets[1], 'Metal5', cx, cx + width, y - 1100),
                    Pin(self.nets[0], 'TopMetal1', cx + 1180, cx + width - 1180, y + length + 1600)]

        def at(u, v):
            """(u, v) from the plate's lower left corner, as drawn facing down."""
            return (cx + width - u if self.flip else cx + u), (y + length - v if self.face == 'up' else y + v)

        def box(layer, u0, v0, u1, v1):
            drawing.box(layer, *at(u0, v0), *at(u1, v1))

        half = width // 2
        box('Metal5', -600, -2600, half - 800, -600)
        box('TopMetal1', half + 800, -2600, width - 550, 1000)
        pins = []
        for net, layer, u0, u1 in ((self.nets[1], 'Metal5', -600, half - 800),
                                   (self.nets[0], 'TopMetal1', half + 1430, width - 1180)):
            (x0, pin_y), (x1, _) = at(u0, -1600), at(u1, -1600)
            pins.append(Pin(net, layer, min(x0, x1), max(x0, x1), pin_y))
        return pins


# ------------------------------------------------------------------------------
# Items from the schematic
# ------------------------------------------------------------------------------
def mirror_name(name):
    swap = {'p': 'n', 'n': 'p'}
    return name[:-1] + swap[name[-1]] if name[-1] in swap else name


def mirror_spec(spec):
    if isinstance(spec, tuple):
        return (spec[0],) + tuple(mirror_name(name) for name in spec[1:])
    name, colon, count = spec.partition(':')
    return mirror_name(name) + colon + count


class Builder:
    def __init__(self, devices):
        self.devices = devices
        self.used = {}
        self.log = []

    def take(self, name, count=None):
        kind, nets, params = self.devices[name]
        total = int(round(params.get('ng', 1)))
        left = total - self.used.get(name, 0)
        count = count or left
        assert 0 < count <= left, f'{name}: {count} of {left} fingers left'
        self.used[name] = self.used.get(name, 0) + count
        self.log.append(f'{name}:{count}' if count < total else name)
        return kind, nets, params, grid(params['w']) // total, count

    def mos(self, name, count=None):
        kind, (drain, gate, source, bulk), params, width, count = self.take(name, count)
        stripes = [source if k % 2 == 0 else drain for k in range(count + 1)]
        side = 'p' if kind.endswith('pmos') else 'n'
        return Strip(side, width, grid(params['l']), stripes, [gate] * count, bulk if side == 'p' else None)

    def tails(self, first, second):
        kind, (drain_a, gate, source, bulk), params, width, count = self.take(first)
        drain_b = self.take(second)[1][0]
        stripes, gates = [source, source], [None]
        for unit in range(count):
            stripes += [drain_a if unit % 4 in (0, 3) else drain_b, source]
            gates += [gate, gate]
        return Strip('p', width, grid(params['l']), stripes + [source], gates + [None], bulk)

    def half(self, name, count=None):
        kind, (drain, gate, source, bulk), params, width, count = self.take(name, count)
        stripes = [source if k % 2 == 0 else drain for k in range(count + 1)]
        stripes = [source] + stripes + stripes[-1:]
        return Strip('p', width, grid(params['l']), stripes, [None] + [gate] * count + [None], bulk)

    def resistors(self, name):
        """A resistor, or with '/2' one in two halves in series."""
        name, _, parts = name.partition('/')
        self.used[name] = 1
        self.log.append(name)
        _, (a, b, _), params = self.devices[name]
        parts = int(parts or 1)
        length = grid(params['l'] / parts)
        nets = [a] + [f'{name}.{k}' for k in range(1, parts)] + [b]
        return [Resistor(grid(params['w']), length, nets[k:k + 2]) for k in range(parts)]

    def chain(self, names, dummies):
        items = [item for name in names for item in self.resistors(name)]
        plain = {name.partition('/')[0] for name in names}
        outside = {net for name, (_, nets, _) in self.devices.items() if name not in plain for net in nets}
        for k, (left, right) in enumerate(zip(items, items[1:])):
            end = 1 if k % 2 == 0 else 0
            net = (set(left.ends) & set(right.ends)).pop()
            for item in (left, right):
                if item.ends[end] != net:
                    item.ends.reverse()
            assert left.ends[end] == net == right.ends[end], names
            left.bridges[end] = 'right pin' if net in outside else 'right'
            right.bridges[end] = 'left'
        if dummies:
            items = [Resistor(items[0].width, items[0].length, (None, None), dummy=True)] + items + \
                    [Resistor(items[0].width, items[0].length, (None, None), dummy=True)]
        return Chain(items)

    def capacitor(self, name):
        self.used[name] = 1
        self.log.append(name)
        _, (top, bottom), params = self.devices[name]
        return Capacitor(grid(params['w']), grid(params['l']), top, bottom)

    def item(self, spec):
        """One floorplan entry: an item, or a (left, right) pair about the axis."""
        if spec is None:
            return None
        if isinstance(spec, list):
            return tuple(self.item(part) for part in spec)
        if isinstance(spec, tuple):
            kind, *names = spec
            if kind == 'tails':
                return self.tails(*names)
            if kind == 'quad':
                # half of each device the first time, the rest the second
                return tuple(self.half(name, None if name in self.used else int(self.devices[name][2]['ng']) // 2)
                             for name in names)
            if kind == 'pair':
                return tuple(self.half(name) for name in names)
            return self.chain(names, kind == 'chain')
        name, _, count = spec.partition(':')
        kind = self.devices[name.partition('/')[0]][0]
        if kind == 'rppd':
            return self.chain([name], False)
        if kind == 'cap_cmim':
            return self.capacitor(name)
        return self.mos(name, int(count) if count else None)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
class Row:
    """Items about the axis x = 0: centre items astride it, centre pairs
    around it, then side pairs outward. Pairs are twins for the wiring."""

    def __init__(self, kind, centre, sides):
        self.kind = kind
        self.placed, self.twins = [], []
        half = 0
        for entry in centre:
            if not isinstance(entry, tuple):
                x = -(entry.span // 2)
                if isinstance(entry, (Chain, Capacitor)):
                    x = x // SLOT * SLOT
                self.placed.append((entry, x))
                half = max(half, -x, entry.span + x)
        for a, b in (entry for entry in centre if isinstance(entry, tuple)):
            self.pair(a, b, WELL_GAP // 2 if kind == 'p' else GAP // 2)
            half = max(half, WELL_GAP // 2 + a.span)
        edge, wells = half + GAP, None
        for a, b, alike in sides:
            if kind == 'p' and (a and a.well, b and b.well) != wells:
                edge += WELL_GAP - GAP
            wells = (a and a.well, b and b.well)
            edge = self.pair(a, b, edge, alike) + GAP
        self.bottom = min(item.bottom for item, _ in self.placed)
        self.top = max(item.top for item, _ in self.placed)
        self.x0 = min(x for _, x in self.placed)
        self.x1 = max(x + item.span for item, x in self.placed)
        if kind in 'np':
            self.tap = self.top + 500
            self.top = self.tap + TAP + 700

    def pair(self, a, b, edge, alike=True):
        """a left and b right of the axis, edge away from it; returns the far edge."""
        span = max(item.span for item in (a, b) if item)
        if isinstance(a or b, (Chain, Capacitor)):
            edge = -(-edge // SLOT) * SLOT
        if a and b and alike:
            self.twins.append((len(self.placed), len(self.placed) + 1))
        if a:
            self.placed.append((a, -edge - a.span))
        if b:
            self.placed.append((b.mirrored(), edge))
        return edge + span

    def wells(self):
        """(net, x0, x1) of each tap: one per well, or one across an NMOS row."""
        if self.kind == 'n':
            return [('vss', self.x0, self.x1)]
        groups = []
        for item, x in sorted(self.placed, key=lambda entry: entry[1]):
            if groups and groups[-1][0] == item.well and x - groups[-1][2] < WELL_GAP:
                groups[-1][2] = x + item.span
            else:
                groups.append([item.well, x, x + item.span])
        return groups

    def draw(self, drawing, y):
        """Every item and tap at height y; returns the pins with their twins."""
        pins = [item.draw(drawing, x, y) for item, x in self.placed]
        for a, b in self.twins:
            if len(pins[a]) == len(pins[b]):
                for pin_a, pin_b in zip(pins[a], pins[b]):
                    pin_a.twin, pin_b.twin = pin_b, pin_a
        flat = [pin for group in pins for pin in group]
        if self.kind in 'np':
            for net, x0, x1 in self.wells():
                flat += Tap(self.kind, net, x1 - x0).draw(drawing, x0, y + self.tap)
                if self.kind == 'p':
                    drawing.box('NWell', x0 - 450, y - 450, x1 + 450, y + self.tap + TAP + 300)
        for pin in flat:
            if pin.twin is None and abs(pin.x0 + pin.x1) < SLOT:
                pin.twin = pin
        return flat


def build_rows(devices, plan):
    builder = Builder(devices)
    rows, forced, logged = [], {}, 0
    for entry in plan:
        if isinstance(entry, str):
            # a supply named twice gets two trunks, to shield the nets between
            for net in entry.split():
                forced[net + '#2' if net in forced and forced[net] == len(rows) else net] = len(rows)
            continue
        kind, centre, sides = entry
        centre = [builder.item(spec) for spec in centre]
        pairs = []
        for spec in sides:
            if isinstance(spec, list):
                pairs.append((*builder.item(spec), False))
            elif isinstance(spec, tuple) and spec[0] in ('quad', 'pair'):
                pairs.append((*builder.item(spec), True))
            else:
                pairs.append((builder.item(spec), builder.item(mirror_spec(spec)), True))
        if kind in ('down', 'up'):
            centre = [item.facing(kind) for item in centre]
            pairs = [(*[item.facing(kind) if item else None for item in pair[:2]], pair[2]) for pair in pairs]
        rows.append(Row(kind, centre, pairs))
        rows[-1].devices = builder.log[logged:]
        logged = len(builder.log)
    missing = [name for name, (kind, _, params) in devices.items()
               if builder.used.get(name, 0) < int(round(params.get('ng', 1)))]
    assert not missing, f'not placed: {missing}'
    return rows, forced


# ------------------------------------------------------------------------------
# Routing: a Metal3 branch from every pin to its net's Metal4 trunk
# ------------------------------------------------------------------------------
def slot_x(k):
    return k * SLOT + SLOT // 2


def stack(drawing, layer, x, y):
    """Vias from the pin's layer to Metal3 at (x, y)."""
    if layer == 'Metal1':
        drawing.via('Via1', x, y)
        drawing.box('Metal2', x - 150, y - 250, x + 150, y + 250)
    if layer in ('Metal1', 'Metal2'):
        drawing.via('Via2', x, y)
        return
    if layer == 'TopMetal1':
        drawing.via('TopVia1', x, y, 420)
        drawing.box('Metal5', x - 500, y - 500, x + 500, y + 500)
    drawing.via('Via4', x, y)
    drawing.box('Metal4', x - 150, y - 250, x + 150, y + 250)
    drawing.via('Via3', x, y)


class Router:
    def __init__(self, drawing, target):
        self.drawing, self.target = drawing, target
        self.busy = {}
        self.reach = {}        # (net, trunk y): [x0, x1]
        self.alone = []        # nets of twin pins that could not be wired alike

    def fits(self, pin, slot):
        y = self.target(pin)
        y0, y1 = min(pin.y, y) - END, max(pin.y, y) + END
        if slot not in pin.slots():
            return False
        if not all(y1 + 300 <= a or y0 - 300 >= b for a, b, _ in self.busy.get(slot, [])):
            return False
        # the BP and LP nodes keep a slot apart, as their coupling moves Q
        group = QUIET.get(pin.net)
        return not group or all(y1 <= a or y0 >= b or QUIET.get(net, group) == group
                                for side in (slot - 1, slot + 1) for a, b, net in self.busy.get(side, []))

    def branch(self, pin, slot):
        x, y = slot_x(slot), self.target(pin)
        y0, y1 = min(pin.y, y) - END, max(pin.y, y) + END
        self.busy.setdefault(slot, []).append((y0, y1, pin.net))
        stack(self.drawing, pin.layer, x, pin.y)
        self.drawing.box('Metal3', x - WIRE // 2, y0, x + WIRE // 2, y1)
        self.drawing.via('Via3', x, y)
        reach = self.reach.setdefault((pin.net, y), [x, x])
        reach[0], reach[1] = min(reach[0], x), max(reach[1], x)

    def choices(self, pin):
        middle = (pin.x0 + pin.x1) // 2
        return sorted(pin.slots(), key=lambda k: abs(slot_x(k) - middle))

    def connect(self, pins):
        done = set()
        for pin in sorted(pins, key=lambda pin: len(pin.slots())):
            if id(pin) in done:
                continue
            twin = pin.twin
            done |= {id(pin), id(twin)}
            if twin is not None:
                for k in self.choices(pin):
                    if self.fits(pin, k) and self.fits(twin, -1 - k):
                        self.branch(pin, k)
                        self.branch(twin, -1 - k)
                        break
                else:
                    twin = twin if twin is not pin else None
                    self.alone.append(pin.net)
                    self.single(pin)
                    if twin:
                        self.single(twin)
            else:
                self.single(pin)

    def single(self, pin):
        for k in self.choices(pin):
            if self.fits(pin, k):
                return self.branch(pin, k)
        raise RuntimeError(f'no slot for {pin.net} on {pin.layer} at y {pin.y}, x {pin.x0}..{pin.x1}')


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
def pack(spans, order=()):
    """Left-edge packing of (net, x0, x1) into tracks, the nets in order first
    on a track each; returns ({net: track}, count)."""
    ends, result = [], {}
    for net in order:
        if any(span[0] == net.partition('#')[0] for span in spans):
            result[net] = len(ends)
            ends.append(math.inf)
    for net, x0, x1 in sorted((span for span in spans if span[0] not in result), key=lambda span: span[1]):
        for k, end in enumerate(ends):
            if end + 800 <= x0:
                ends[k], result[net] = x1, k
                break
        else:
            result[net] = len(ends)
            ends.append(x1)
    return result, len(ends)


def assemble(name, devices, plan, ports, verbose=False):
    rows, forced = build_rows(devices, plan)
    drawing = Drawing(name)

    # pins of every row at its own height 0
    sketches = [row.draw(Sketch(), 0) for row in rows]
    x0 = min(row.x0 for row in rows) - 1000
    x1 = max(row.x1 for row in rows) + 1000
    spines = {'vdd': (x0 - 2000, x1 + 2000), 'vss': (x0 - 5000, x1 + 5000)}
    edge = (x0 - 7000, x1 + 7000)

    def heights(tracks):
        y, channels = 0, []
        for k, row in enumerate(rows):
            channels.append((y, y + tracks[k] * TRACK + CHANNEL))
            row.y = channels[-1][1] - row.bottom
            y = row.y + row.top
        channels.append((y, y + tracks[-1] * TRACK + CHANNEL))
        return channels

    channels = heights([6] * (len(rows) + 1))

    # a net's trunk lies in one channel; a supply has one in every channel it needs
    where, twins = {}, {}
    for index, pins in enumerate(sketches):
        for pin in pins:
            where.setdefault(pin.net, []).append((index, pin))
            if pin.twin is not None:
                twins.setdefault(pin.net, set()).add(pin.twin.net)

    def side(index, pin):
        row = rows[index]
        return index if pin.y < (row.bottom + row.top) / 2 else index + 1

    home = {}
    for net, found in where.items():
        if net in forced:
            home[net] = forced[net]
        elif net not in SUPPLIES:
            ys = [rows[index].y + pin.y for index, pin in found]
            home[net] = min(range(len(channels)), key=lambda c: sum(abs(y - sum(channels[c]) / 2) for y in ys))

    reach = {}
    spans = [[] for _ in channels]
    for net, found in where.items():
        if net in SUPPLIES:
            for channel in {side(index, pin) for index, pin in found}:
                spans[channel].append((net, edge[0], edge[1]))
            continue
        lo, hi = min(pin.x0 for _, pin in found), max(pin.x1 for _, pin in found)
        if net in ports:
            other = twins.get(net, {net}) - {net}
            mean = sum(pin.x0 + pin.x1 for _, pin in found)
            if not other or mean <= 0:
                lo = edge[0]
            if not other or mean > 0:
                hi = edge[1]
        reach[net] = (lo, hi)
        spans[home[net]].append((net, lo, hi))
    tracks = [pack(spans[channel], [net for net, index in forced.items() if index == channel])
              for channel in range(len(channels))]
    channels = heights([count for _, count in tracks])

    def trunk(channel, net):
        return channels[channel][0] + CHANNEL // 2 + tracks[channel][0][net] * TRACK + TRACK // 2

    # rows drawn in place
    pins, owner = [], {}
    for index, row in enumerate(rows):
        for pin in row.draw(drawing, row.y):
            pins.append(pin)
            owner[id(pin)] = index

    def target(pin):
        if pin.net in SUPPLIES:
            index = owner[id(pin)]
            channel = side(index, Pin(pin.net, pin.layer, 0, 0, pin.y - rows[index].y))
            ys = [trunk(channel, key) for key in tracks[channel][0] if key.partition('#')[0] == pin.net]
            return min(ys, key=lambda y: abs(y - pin.y))
        return trunk(home[pin.net], pin.net)

    router = Router(drawing, target)
    router.connect(pins)
    if verbose:
        for index, row in enumerate(rows):
            print(f'row {index:2d} {row.kind:4s} at {row.y / 1000:6.1f} um, {(row.x1 - row.x0) / 1000:5.1f} um wide, '
                  f'{tracks[index][1]:2d} tracks below: {" ".join(row.devices)}')
        print('wired unlike their twins:', ' '.join(sorted(set(router.alone))) or 'none')

    # trunks, supply spines and port labels
    for channel, (assigned, _) in enumerate(tracks):
        for key in assigned:
            net, y = key.partition('#')[0], trunk(channel, key)
            lo, hi = router.reach.get((net, y), (0, 0))
            if net in SUPPLIES:
                lo, hi = spines[net][0] - SPINE // 2, spines[net][1] + SPINE // 2
                for x in spines[net]:
                    for dx in (-600, 0, 600):
                        drawing.via('Via3', x + dx, y)
            elif net in ports:
                lo, hi = min(lo, reach[net][0]), max(hi, reach[net][1])
                drawing.label('Metal4', lo if lo == edge[0] else hi, y, net)
            drawing.box('Metal4', lo - END, y - WIRE // 2, hi + END, y + WIRE // 2)
    height = channels[-1][1]
    for net in SUPPLIES:
        for x in spines[net]:
            drawing.box('Metal3', x - SPINE // 2, 0, x + SPINE // 2, height)
        drawing.label('Metal3', spines[net][0], 500, net)
    return drawing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--cell', default='biquad')
    parser.add_argument('--out')
    parser.add_argument('--verbose', action='store_true', help='print each row with its devices')
    args = parser.parse_args()
    subckts = read_deck(ROOT / 'circuits' / f'{args.cell}.sp', {})
    ports = subckts[args.cell]['ports']
    devices = flatten(subckts, args.cell, ports, {})
    drawing = assemble(args.cell, devices, FLOORPLANS[args.cell], ports, args.verbose)
    out = Path(args.out or ROOT / 'build/gds' / f'{args.cell}.gds')
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    box = drawing.top.dbbox()
    print(f'{out}: {box.width():.1f} um x {box.height():.1f} um')


if __name__ == '__main__':
    main()
