# Tuning DAC netlist writer
#
# Types out ip/dac.spice, whose arrays are too regular to write by hand: python3 ip/dac.py

from pathlib import Path

# array and loop sizes
B = 57          # base cells of the vtune array
WK = 1.40       # fixed sink source width at vbp
NDIV = 10       # divider units, one on top
# Units are 2.4/2, four times the area of 1.2/1, because the two arrays'
# mismatch lands directly in the cutoff.
UF = 4          # fingers of 0.6 um per unit cell
UL = 2          # unit cell length
KF = 1          # cascode fingers of 0.6 um per unit
KL = 0.5        # cascode length
VC = "vcd"      # array cascode gate
DW = 0.75       # array cascode diode width
DL = 1          # array cascode diode length
M = 0.45        # extra cells on the loop diode, centres the target code
KL2 = 4         # sink mirror length
CG = "vcl"      # generator cascode gate
Q = 1           # quarter-scale loop copies
SEG = 1         # quarter-unit steps above code 15
SUW = 1         # start-up kick width

def pmos(name, d, g, s, w, l, nf, lvt=False):
    m = 'sky130_fd_pr__pfet_01v8_lvt' if lvt else 'sky130_fd_pr__pfet_01v8'
    a = round(w * 0.29, 3)
    p = round(2 * (w + 0.29 * nf), 2)
    return f'{name} {d} {g} {s} vdd {m} w={w:g} l={l:g} nf={nf} ad={a:g} as={a:g} pd={p:g} ps={p:g}'

def nmos(name, d, g, s, w, l, nf, lvt=False, b='vss'):
    m = 'sky130_fd_pr__nfet_01v8_lvt' if lvt else 'sky130_fd_pr__nfet_01v8'
    a = round(w * 0.29, 3)
    p = round(2 * (w + 0.29 * nf), 2)
    return f'{name} {d} {g} {s} {b} {m} w={w:g} l={l:g} nf={nf} ad={a:g} as={a:g} pd={p:g} ps={p:g}'

def cells(n, f=1):
    return round(0.6 * n * f, 2)

def parts(units):
    # whole units as fingers at UL, one fraction as a single finger at a longer L
    whole = int(units)
    frac = units - whole
    out = []
    if whole:
        out.append((whole * UF, UL))
    if frac > 1e-9:
        out.append((1, UL / (UF * frac)))
    return out

L = []
L.append('* Tuning DAC, typed out by ip/dac.py')
L.append('.subckt dac vdd vss vbp vcp vref d4 d3 d2 d1 d0 pd vtune vtuner')
L.append('')
L.append('* bit and power-down drivers')
for i in range(5):
    L.append(pmos(f'xmip{i}', f'db{i}', f'd{i}', 'vdd', 1, 0.15, 1))
    L.append(nmos(f'xmin{i}', f'db{i}', f'd{i}', 'vss', 0.5, 0.15, 1))
L.append(pmos('xmipd', 'pdb', 'pd', 'vdd', 1, 0.15, 1))
L.append(nmos('xmind', 'pdb', 'pd', 'vss', 0.5, 0.15, 1))
L.append('')
L.append('* gm reference divider, vref to 0.9 vref')
L.append('* The loop below holds a current that gives a fixed gm, not a fixed current, because a fixed')
L.append('* current gives far more gm when cold. Only the divider ratio and the reference current set it.')
L.append(f'xrd0 vref gl vss sky130_fd_pr__res_high_po w=0.35 l=40')
prev = 'gl'
for i in range(1, NDIV):
    nxt = 'vss' if i == NDIV - 1 else f'rd{i}'
    L.append(f'xrd{i} {prev} {nxt} vss sky130_fd_pr__res_high_po w=0.35 l=40')
    prev = nxt
L.append('')
L.append('* fixed sink from the reference current')
L.append(pmos('xmks', 'kc', 'vbp', 'vdd', WK, 1, 1))
L.append(pmos('xmksk', 'ks', 'vcp', 'kc', 4, 1, 1, True))
L.append(nmos('xmkd', 'ks', 'ks', 'vss', 2, KL2, 1))
L.append(nmos('xmkm', 'vp', 'ks', 'vss', 6, KL2, 3))
L.append('')
if CG == 'vcl':
    L.append('* local copy of vcn for the generator cascodes')
    L.append('* It keeps the generator input drains at the ota\'s, so the input devices stay out of triode at ss_hot.')
    L.append(pmos('xmvc', 'vcl', 'vbp', 'vdd', 8, 1, 1))
    L.append(nmos('xmvcd', 'vcl', 'vcl', 'cnl', 2, 1, 1))
    L.append(nmos('xmvct', 'cnl', 'vcl', 'vss', 0.6, 1, 1))
    L.append(nmos('xmvcp', 'vcl', 'pd', 'vss', 1, 0.15, 1))
L.append('')
n16 = B + 16
nl = n16 // 2 if Q else n16
if VC == 'vcd':
    L.append('* array cascode gate, above vcp')
    L.append('* vcp leaves the cascodes out of saturation at ss_hot and code 31, so the arrays get their own.')
    L.append(nmos('xmcs', 'vcd', 'ks', 'vss', 2, KL2, 1))
    L.append(pmos('xmcd', 'vcd', 'vcd', 'vdd', DW, DL, 1, True))
    L.append('')
L.append('* loop mirrors, half the code 16 current')
for k, (f, l) in enumerate(parts(nl + M)):
    L.append(pmos('xmpd' + ('x' if k else ''), 'cpd', 'vp', 'vdd', round(0.6 * f, 2), l, f))
L.append(pmos('xmpdk', 'vp', VC, 'cpd', round(0.6*(nl+M)*KF,2), KL, int((nl+M)*KF), True))
L.append(pmos('xmpr', 'cpr', 'vp', 'vdd', cells(nl,UF), UL, nl*UF))
L.append(pmos('xmprk', 'vtref', VC, 'cpr', round(0.6*nl*KF,2), KL, int(nl*KF), True))
L.append('')
L.append('* quarter-scale generator at vref')
if Q:
    L.append(nmos('xmgcf', 'vtref', CG, 'gdf', 6, 0.25, 2, True))
    L.append(nmos('xmgf', 'gdf', 'vref', 'gsf', 4, 0.5, 1))
    L.append(nmos('xmgtf', 'gsf', 'vtref', 'vss', 1.5, 0.5, 1))
else:
    L.append(nmos('xmgcf', 'vtref', CG, 'gdf', 12, 0.25, 3, True))
    L.append(nmos('xmgf', 'gdf', 'vref', 'gsf', 8, 0.5, 2))
    L.append(nmos('xmgtf', 'gsf', 'vtref', 'vss', 3, 0.5, 1))
L.append('')
L.append('* copy at 0.9 vref on the same triode gate')
L.append('* It sinks the fixed current less than the generator above, so gm is about that current over 90 mV.')
if Q:
    L.append(nmos('xmgcl', 'vp', CG, 'gdl', 6, 0.25, 2, True))
    L.append(nmos('xmgl', 'gdl', 'gl', 'gsl', 4, 0.5, 1))
    L.append(nmos('xmgtl', 'gsl', 'vtref', 'vss', 1.5, 0.5, 1))
else:
    L.append(nmos('xmgcl', 'vp', CG, 'gdl', 12, 0.25, 3, True))
    L.append(nmos('xmgl', 'gdl', 'gl', 'gsl', 8, 0.5, 2))
    L.append(nmos('xmgtl', 'gsl', 'vtref', 'vss', 3, 0.5, 1))
L.append('')
L.append('* start-up kick until the reference generator conducts')
L.append('* vp and vcd carry every array gate, so the sink alone would take about 1 us to pull them down.')
L.append(pmos('xmsp', 'sk', 'pd', 'sx', 0.42, 1, 1))
L.append(pmos('xmsq', 'sx', 'vss', 'vdd', 0.42, 6, 1))
L.append(nmos('xmsn', 'sk', 'vtref', 'vss', 2, 0.5, 1))
L.append(nmos('xmsd', 'sk', 'pd', 'vss', 1, 0.15, 1))
L.append(nmos('xmsu', 'vp', 'sk', 'vss', SUW, 0.5, 1))
L.append(nmos('xmsv', 'vcd', 'sk', 'vss', SUW, 0.5, 1))
L.append('')
L.append('* loop off in power-down')
L.append(pmos('xmpup', 'vp', 'pdb', 'vdd', 1, 0.15, 1))
L.append(nmos('xmpdf', 'vtref', 'pd', 'vss', 1, 0.15, 1))
L.append('')

def cell(tag, name, c, s, units):
    p = parts(units)
    for k, (f, l) in enumerate(p):
        suffix = '' if k == 0 else 'f'
        L.append(pmos(f'xmu{name}{suffix}', c, 'vp', 'vdd', round(0.6 * f, 2), l, f))
    kf = max(1, int(round(units * KF)))
    L.append(pmos(f'xmk{name}', s, VC, c, round(0.6 * kf, 2), KL, kf, True))

def array(tag, out, base, half):
    L.append(f'* {out} array, base and binary cells')
    L.append(pmos(f'xmb{tag}', f'cb{tag}', 'vp', 'vdd', cells(base,UF), UL, base*UF))
    L.append(pmos(f'xmbk{tag}', out, VC, f'cb{tag}', round(0.6*base*KF,2), KL, int(base*KF), True))
    if half:
        L.append('* base less half an lsb')
        cell(tag, f'h{tag}', f'ch{tag}', out, 0.5)
    for i in range(5):
        u = 2 ** i
        if SEG and i == 4:
            u += 0.25 * SEG
            if half:
                u -= 0.125 * SEG
        cell(tag, f'{tag}{i}', f'c{tag}{i}', f's{tag}{i}', u)
        L.append(pmos(f'xmso{tag}{i}', out, f'db{i}', f's{tag}{i}', 1, 0.35, 1, True))
        L.append(pmos(f'xmsd{tag}{i}', 'vss', f'd{i}', f's{tag}{i}', 1, 0.35, 1, True))
    if SEG:
        L.append(f'* upper half steps, on when d4 and the bit are both high')
        L.append('* A quarter unit per lsb above code 15 keeps every step near 2 to 3% of gm.')
        for i in range(4):
            cell(tag, f'e{tag}{i}', f'ce{tag}{i}', f'se{tag}{i}', 0.25 * SEG * 2 ** i)
            L.append(pmos(f'xmsoe{tag}{i}', f'te{tag}{i}', f'db{i}', f'se{tag}{i}', 1, 0.35, 1, True))
            L.append(pmos(f'xmsoo{tag}{i}', out, 'db4', f'te{tag}{i}', 1, 0.35, 1, True))
            L.append(pmos(f'xmsde{tag}{i}', 'vss', f'd{i}', f'se{tag}{i}', 1, 0.35, 1, True))
            L.append(pmos(f'xmsdd{tag}{i}', 'vss', 'd4', f'se{tag}{i}', 1, 0.35, 1, True))
    L.append('')

def generator(tag, out):
    L.append(f'* {out} generator, half-scale ota half')
    L.append('* Input and triode are series-parallel copies of the w=8 and w=3 devices, four')
    L.append('* times their area: the two generators\' threshold mismatch lands directly in the cutoff.')
    L.append(nmos(f'xmgc{tag}', out, CG, f'gd{tag}', 12, 0.25, 3, True))
    L.append(nmos(f'xmg{tag}', f'gd{tag}', 'vref', f'gi{tag}', 16, 0.5, 4))
    L.append(nmos(f'xmgi{tag}', f'gi{tag}', 'vref', f'gs{tag}', 16, 0.5, 4))
    for k in range(2):
        L.append(nmos(f'xmgt{tag}{k}', f'gs{tag}', out, f'gm{tag}{k}', 3, 0.5, 1))
        L.append(nmos(f'xmgu{tag}{k}', f'gm{tag}{k}', out, 'vss', 3, 0.5, 1))
    L.append(nmos(f'xmpd{tag}', out, 'pd', 'vss', 1, 0.15, 1))
    L.append('')

array('t', 'vtune', B, False)
generator('t', 'vtune')
array('r', 'vtuner', B - 1, True)
generator('r', 'vtuner')
L.append('* wire loads (estimated, remove when drawn)')
L.append('cwvp vp vss 20f')
L.append('cwvt vtref vss 5f')
L.append('.ends')
Path(__file__).with_name('dac.spice').write_text('\n'.join(L) + '\n')
