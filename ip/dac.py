# Tuning DAC netlist writer
#
# Types out ip/dac.spice, whose arrays are too regular to write by hand: python3 ip/dac.py

import math
from pathlib import Path

# array and loop sizes
LOOP_CELLS = 36                 # cells of each loop mirror, half the code 16 current of the old array
SINK_SOURCE_WIDTH = 1.37        # fixed sink source width at vbp, trimmed for the lower vcp
DIVIDER_UNITS = 10              # divider units, one on top
# Units are 2.4/2, four times the area of 1.2/1, for matched binary steps.
UNIT_FINGERS = 4                # fingers of 0.6 um per unit cell
UNIT_LENGTH = 2                 # unit cell length
CASCODE_FINGERS = 1             # cascode fingers of 0.6 um per unit
CASCODE_LENGTH = 0.5
CASCODE_GATE = "vcd"            # array cascode gate
CASCODE_DIODE_WIDTH = 0.75
CASCODE_DIODE_LENGTH = 1
LOOP_DIODE_EXTRA = 0.45         # extra cells on the loop diode, centres the target code
SINK_MIRROR_LENGTH = 4
GENERATOR_CASCODE_GATE = "vcl"
QUARTER_SCALE_LOOP = True       # quarter-scale loop copies
KICK_WIDTH = 1                  # start-up kick width
LONGEST_FINGER = 16             # longest finger of a fractional cell, stacked beyond it
DUMP = 'dump'                   # node that takes the current of the cells switched off
DUMP_DIODE_WIDTH = 2
DUMP_DIODE_LENGTH = 2

# Array cells in units, keyed by the code bits that must all be high to switch a cell on.
# gm grows about as the 1.7th power of the array current, so equal ratios of gm need a
# current that grows faster than the code, and the products of bits carry that growth.
# Products of four or five bits and the two smallest of three (210, 310) are left out.
# A fraction of a finger is one narrow finger at a longer length, and a long finger's current
# does not follow its length exactly, so the weights were trimmed on the tuning bench at tt, with
# 20 uA into iref, for gm from 0.6472 to 1.3568 of 355 uS in equal steps (2.388 to 2.437 % a code).
# Both ends sit about 0.5 % past the 0.65 and 1.35 that the span needs, so the span survives that
# much error in the reference current or the overall scale.
# A retrim must keep every cell's count of devices and stacked segments, because the kit draws
# mismatch device by device in netlist order and a new device list redraws every fixed-seed
# sample of the devices after the DAC. Some cells sit at the edge of that range.
BASE_UNITS = 57.7719
CELLS = {
    (0,): 0.7013, (1,): 1.4451, (2,): 2.9807, (3,): 6.2499, (4,): 13.6959,
    (1, 0): 0.0392, (2, 0): 0.0685, (3, 0): 0.1182, (4, 0): 0.3077, (2, 1): 0.1135, (3, 1): 0.2696,
    (4, 1): 0.6052, (3, 2): 0.5713, (4, 2): 1.2719, (4, 3): 2.6618,
    (4, 1, 0): 0.0109, (3, 2, 0): 0.0109, (4, 2, 0): 0.0227, (4, 3, 0): 0.0742, (3, 2, 1): 0.0218,
    (4, 2, 1): 0.0739, (4, 3, 1): 0.1222, (4, 3, 2): 0.2718,
}


def pmos(name, drain, gate, source, w, l, nf, lvt=False):
    model = 'sky130_fd_pr__pfet_01v8_lvt' if lvt else 'sky130_fd_pr__pfet_01v8'
    area = round(w * 0.29, 3)
    perimeter = round(2 * (w + 0.29 * nf), 2)
    return (f'{name} {drain} {gate} {source} vdd {model} w={w:g} l={l:g} nf={nf} '
            f'ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}')


def nmos(name, drain, gate, source, w, l, nf, lvt=False, bulk='vss'):
    model = 'sky130_fd_pr__nfet_01v8_lvt' if lvt else 'sky130_fd_pr__nfet_01v8'
    area = round(w * 0.29, 3)
    perimeter = round(2 * (w + 0.29 * nf), 2)
    return (f'{name} {drain} {gate} {source} {bulk} {model} w={w:g} l={l:g} nf={nf} '
            f'ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}')


def finger_width(count, fingers=1):
    return round(0.6 * count * fingers, 2)


def unit_parts(units):
    # whole units as fingers at the unit length, one fraction as a single finger at a longer length
    whole = int(units)
    fraction = units - whole
    parts = []
    if whole:
        parts.append((whole * UNIT_FINGERS, UNIT_LENGTH))
    if fraction > 1e-9:
        parts.append((1, UNIT_LENGTH / (UNIT_FINGERS * fraction)))
    return parts


def finger_parts(units):
    # whole fingers at the unit length, the rest as one narrow finger, stacked when it gets too long
    fingers = int(units * UNIT_FINGERS + 1e-9)
    rest = units * UNIT_FINGERS - fingers
    parts = []
    if fingers:
        parts.append((round(0.6 * fingers, 2), UNIT_LENGTH, fingers, 1))
    if rest > 1e-6:
        width = 0.6 if UNIT_LENGTH / rest <= LONGEST_FINGER else 0.42
        length = UNIT_LENGTH * width / 0.6 / rest
        stack = math.ceil(length / LONGEST_FINGER - 1e-9)
        parts.append((width, round(length / stack, 3), 1, stack))
    return parts


lines = []
lines.append('* Tuning DAC, typed out by ip/dac.py')
lines.append('.subckt dac vdd vss vbp vcp vref d4 d3 d2 d1 d0 pd vtune')
lines.append('')
lines.append('* bit and power-down drivers')
for bit in range(5):
    lines.append(pmos(f'xmip{bit}', f'db{bit}', f'd{bit}', 'vdd', 1, 0.15, 1))
    lines.append(nmos(f'xmin{bit}', f'db{bit}', f'd{bit}', 'vss', 0.5, 0.15, 1))
lines.append(pmos('xmipd', 'pdb', 'pd', 'vdd', 1, 0.15, 1))
lines.append(nmos('xmind', 'pdb', 'pd', 'vss', 0.5, 0.15, 1))
lines.append('')
lines.append('* gm reference divider, vref to 0.9 vref')
lines.append('* The loop below holds a current that gives a fixed gm, not a fixed current, because a fixed')
lines.append('* current gives far more gm when cold. Only the divider ratio and the reference current set it.')
lines.append('xrd0 vref gl vss sky130_fd_pr__res_high_po w=0.35 l=40')
upper = 'gl'
for unit in range(1, DIVIDER_UNITS):
    lower = 'vss' if unit == DIVIDER_UNITS - 1 else f'rd{unit}'
    lines.append(f'xrd{unit} {upper} {lower} vss sky130_fd_pr__res_high_po w=0.35 l=40')
    upper = lower
lines.append('')
lines.append('* fixed sink from the reference current')
lines.append(pmos('xmks', 'kc', 'vbp', 'vdd', SINK_SOURCE_WIDTH, 1, 1))
lines.append(pmos('xmksk', 'ks', 'vcp', 'kc', 4, 1, 1, True))
lines.append(nmos('xmkd', 'ks', 'ks', 'vss', 2, SINK_MIRROR_LENGTH, 1))
lines.append(nmos('xmkm', 'vp', 'ks', 'vss', 6, SINK_MIRROR_LENGTH, 3))
lines.append('')
if GENERATOR_CASCODE_GATE == 'vcl':
    lines.append('* local copy of vcn for the generator cascodes')
    lines.append('* It keeps the generator input drains at the ota\'s, so the input devices stay out of triode at ss_hot.')
    lines.append(pmos('xmvc', 'vcl', 'vbp', 'vdd', 8, 1, 1))
    lines.append(nmos('xmvcd', 'vcl', 'vcl', 'cnl', 2, 1, 1))
    lines.append(nmos('xmvct', 'cnl', 'vcl', 'vss', 0.6, 1, 1))
    lines.append(nmos('xmvcp', 'vcl', 'pd', 'vss', 1, 0.15, 1))
lines.append('')
loop_cells = LOOP_CELLS if QUARTER_SCALE_LOOP else 2 * LOOP_CELLS
if CASCODE_GATE == 'vcd':
    lines.append('* array cascode gate, above vcp')
    lines.append('* vcp leaves the cascodes out of saturation at ss_hot and code 31, so the arrays get their own.')
    lines.append(nmos('xmcs', 'vcd', 'ks', 'vss', 2, SINK_MIRROR_LENGTH, 1))
    lines.append(pmos('xmcd', 'vcd', 'vcd', 'vdd', CASCODE_DIODE_WIDTH, CASCODE_DIODE_LENGTH, 1, True))
    lines.append('')
lines.append('* loop mirrors')
diode_cells = loop_cells + LOOP_DIODE_EXTRA
for part, (fingers, length) in enumerate(unit_parts(diode_cells)):
    lines.append(pmos('xmpd' + ('x' if part else ''), 'cpd', 'vp', 'vdd', round(0.6 * fingers, 2), length, fingers))
lines.append(pmos('xmpdk', 'vp', CASCODE_GATE, 'cpd', round(0.6 * diode_cells * CASCODE_FINGERS, 2), CASCODE_LENGTH,
                  int(diode_cells * CASCODE_FINGERS), True))
lines.append(pmos('xmpr', 'cpr', 'vp', 'vdd', finger_width(loop_cells, UNIT_FINGERS), UNIT_LENGTH, loop_cells * UNIT_FINGERS))
lines.append(pmos('xmprk', 'vtref', CASCODE_GATE, 'cpr', round(0.6 * loop_cells * CASCODE_FINGERS, 2), CASCODE_LENGTH,
                  int(loop_cells * CASCODE_FINGERS), True))
lines.append('')
lines.append('* quarter-scale generator at vref')
if QUARTER_SCALE_LOOP:
    lines.append(nmos('xmgcf', 'vtref', GENERATOR_CASCODE_GATE, 'gdf', 6, 0.25, 2, True))
    lines.append(nmos('xmgf', 'gdf', 'vref', 'gsf', 4, 0.5, 1))
    lines.append(nmos('xmgtf', 'gsf', 'vtref', 'vss', 1.5, 0.5, 1))
else:
    lines.append(nmos('xmgcf', 'vtref', GENERATOR_CASCODE_GATE, 'gdf', 12, 0.25, 3, True))
    lines.append(nmos('xmgf', 'gdf', 'vref', 'gsf', 8, 0.5, 2))
    lines.append(nmos('xmgtf', 'gsf', 'vtref', 'vss', 3, 0.5, 1))
lines.append('')
lines.append('* copy at 0.9 vref on the same triode gate')
lines.append('* It sinks the fixed current less than the generator above, so gm is about that current over 90 mV.')
if QUARTER_SCALE_LOOP:
    lines.append(nmos('xmgcl', 'vp', GENERATOR_CASCODE_GATE, 'gdl', 6, 0.25, 2, True))
    lines.append(nmos('xmgl', 'gdl', 'gl', 'gsl', 4, 0.5, 1))
    lines.append(nmos('xmgtl', 'gsl', 'vtref', 'vss', 1.5, 0.5, 1))
else:
    lines.append(nmos('xmgcl', 'vp', GENERATOR_CASCODE_GATE, 'gdl', 12, 0.25, 3, True))
    lines.append(nmos('xmgl', 'gdl', 'gl', 'gsl', 8, 0.5, 2))
    lines.append(nmos('xmgtl', 'gsl', 'vtref', 'vss', 3, 0.5, 1))
lines.append('')
lines.append('* start-up kick until the reference generator conducts')
lines.append('* vp and vcd carry every array gate, so the sink alone would take about 1 us to pull them down.')
lines.append(pmos('xmsp', 'sk', 'pd', 'sx', 0.42, 1, 1))
lines.append(pmos('xmsq', 'sx', 'vss', 'vdd', 0.42, 6, 1))
lines.append(nmos('xmsn', 'sk', 'vtref', 'vss', 2, 0.5, 1))
lines.append(nmos('xmsd', 'sk', 'pd', 'vss', 1, 0.15, 1))
lines.append(nmos('xmsu', 'vp', 'sk', 'vss', KICK_WIDTH, 0.5, 1))
lines.append(nmos('xmsv', 'vcd', 'sk', 'vss', KICK_WIDTH, 0.5, 1))
lines.append('')
lines.append('* loop off in power-down')
lines.append(pmos('xmpup', 'vp', 'pdb', 'vdd', 1, 0.15, 1))
lines.append(nmos('xmpdf', 'vtref', 'pd', 'vss', 1, 0.15, 1))
lines.append('')


def current_source(name, drain, units, unit_gate, prefix='xmu'):
    for part, (width, length, fingers, stack) in enumerate(finger_parts(units)):
        suffix = '' if part == 0 else 'f'
        top = 'vdd'
        for level in range(stack):
            bottom = drain if level == stack - 1 else f'{drain}x{level}'
            lines.append(pmos(f'{prefix}{name}{suffix}{"" if level == 0 else f"s{level}"}', bottom, unit_gate, top,
                              width, length, fingers))
            top = bottom


def cascode(name, drain, output, units):
    fingers = max(1, int(round(units * CASCODE_FINGERS)))
    lines.append(pmos(name, output, CASCODE_GATE, drain, round(0.6 * fingers, 2), CASCODE_LENGTH, fingers, True))


def array(side, output, unit_gate):
    lines.append(f'* {output} array, base cell')
    current_source(side, f'cb{side}', BASE_UNITS, unit_gate, prefix='xmb')
    cascode(f'xmbk{side}', f'cb{side}', output, BASE_UNITS)
    lines.append('')
    lines.append(f'* {output} array, one cell a product of code bits')
    lines.append('* A cell reaches vtune through one series switch for each of its bits, and is dumped')
    lines.append('* through parallel ones while any of them is low.')
    for bits, units in CELLS.items():
        name = side + ''.join(str(bit) for bit in bits)
        source = f's{name}'
        current_source(name, f'c{name}', units, unit_gate)
        cascode(f'xmk{name}', f'c{name}', source, units)
        width = 1 if units >= 1 else 0.42
        node = source
        for index, bit in enumerate(bits):
            after = output if index == len(bits) - 1 else f't{name}{index}'
            switch = f'xmso{name}' if len(bits) == 1 else f'xmso{name}_{bit}'
            lines.append(pmos(switch, after, f'db{bit}', node, width, 0.35, 1, True))
            node = after
        for bit in bits:
            switch = f'xmsd{name}' if len(bits) == 1 else f'xmsd{name}_{bit}'
            lines.append(pmos(switch, DUMP, f'd{bit}', source, width, 0.35, 1, True))
    lines.append('')
    lines.append('* dump diode')
    lines.append('* The cells dump into a diode rather than vss, so a cell that turns on moves its source node')
    lines.append('* a few hundred mV instead of the whole of vtune, and takes less charge from vtune.')
    lines.append(nmos('xmdump', DUMP, DUMP, 'vss', DUMP_DIODE_WIDTH, DUMP_DIODE_LENGTH, 1))
    lines.append('')


def generator(side, output):
    lines.append(f'* {output} generator, half-scale ota half')
    lines.append('* Input and triode are series-parallel copies of the w=8 and w=3 devices, four')
    lines.append('* times their area, for a smaller uncalibrated spread.')
    lines.append(nmos(f'xmgc{side}', output, GENERATOR_CASCODE_GATE, f'gd{side}', 12, 0.25, 3, True))
    lines.append(nmos(f'xmg{side}', f'gd{side}', 'vref', f'gi{side}', 16, 0.5, 4))
    lines.append(nmos(f'xmgi{side}', f'gi{side}', 'vref', f'gs{side}', 16, 0.5, 4))
    for half in range(2):
        lines.append(nmos(f'xmgt{side}{half}', f'gs{side}', output, f'gm{side}{half}', 3, 0.5, 1))
        lines.append(nmos(f'xmgu{side}{half}', f'gm{side}{half}', output, 'vss', 3, 0.5, 1))
    lines.append(nmos(f'xmpd{side}', output, 'pd', 'vss', 1, 0.15, 1))
    lines.append('')


array('t', 'vtune', 'vp')
generator('t', 'vtune')

lines.append('* wire loads (estimated, remove when drawn)')
lines.append('cwvp vp vss 20f')
lines.append('cwvt vtref vss 5f')
lines.append('.ends')
Path(__file__).with_name('dac.spice').write_text('\n'.join(lines) + '\n')
