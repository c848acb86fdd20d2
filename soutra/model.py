# Filter model fitted to block simulations

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from soutra import budget, measure

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
CODES = 32
BITS = 5
TARGET_HZ = 40e6
# The replica's capacitor is half a code larger than the filter's share. The model's replica tracks
# the filter exactly, so its crossing sits half a code above the filter's 40 MHz code and the search,
# which holds the code below the crossing, lands on the nearest code.
CENTRING_CODES = 0.5
SAMPLER_F = 0.3e-12
# the common-mode servo's sensing gates on each output (cmoffset bench, 52 to 55 fF over the corners)
SENSE_F = 53e-15
SOURCE_OHMS = 50.0
FIT_HIGH_HZ = 40e6
HD_FREQUENCY = 5e6
HD_OUTPUT_VPPD = 0.2
NOISE_BAND = (100e3, 100e6)
DC_HZ = 1e3
TRIAL_ROW = re.compile(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
HELD_ROW = re.compile(r"^held\s+(\S+)$")



class ModelError(ValueError):
    pass


def say(text):
    print(text, flush=True)


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


# Readers of the fit decks

def _numbers(fields, count, where):
    if len(fields) != count:
        raise ModelError(f"{where}: expected {count} numbers, got {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise ModelError(f"{where}: not a number ({error})") from error
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{where}: not finite")
    return values


@dataclass
class TuningSweep:
    mim_ca: float       # F/um^2
    mim_dw: float       # m
    vtune: np.ndarray
    y21: np.ndarray     # per half, [code, (low, high)]
    y11: np.ndarray
    y22: np.ndarray


def read_tuning(path):
    """The tuning fit's rows: the corner's MIM terms, then one row a code with its admittances."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "mim":
        raise ModelError(f"{path}: does not start with the MIM terms")
    if lines[-1] != ["end"]:
        raise ModelError(f"{path}: ends before the sweep's end")
    mim_ca, mim_dw = _numbers(lines[0][1:], 2, f"{path}:1")
    rows = lines[1:-1]
    if len(rows) != CODES:
        raise ModelError(f"{path}: {len(rows)} codes, expected {CODES}")
    table = []
    for code, row in enumerate(rows):
        if row[0] != "row":
            raise ModelError(f"{path}: line {code + 2} is not a sweep row")
        values = _numbers(row[1:], 14, f"{path}:{code + 2}")
        if values[0] != code:
            raise ModelError(f"{path}: row {code + 2} holds code {values[0]:g}, expected {code}")
        table.append(values)
    table = np.array(table)
    pairs = table[:, 2:].reshape(CODES, 6, 2)
    admittance = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    if not 1e-15 < mim_ca < 1e-14 or not 0 < mim_dw < 1e-6:
        raise ModelError(f"{path}: MIM terms out of range (ca {mim_ca:g}, dw {mim_dw:g})")
    return TuningSweep(mim_ca, mim_dw, table[:, 1], admittance[:, 0:2], admittance[:, 2:4], admittance[:, 4:6])


def read_current(path):
    table = measure.read_wrdata(path, ["current"])
    return table["scale"], table["current"]


def read_transfer(path):
    table = measure.read_wrdata(path, ["y21"], complex_values=True)
    return table["scale"], table["y21"]


def read_noise(path):
    table = measure.read_wrdata(path, ["inoise"])
    return table["scale"], table["inoise"]


def read_search(path, vdd):
    """The trials of the transistors' search, checked against the search's own rule."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != BITS + 3 or lines[0] != "start" or lines[-1] != "end":
        raise ModelError(f"{path}: expected a start line, {BITS} trials, the held code and an end line")
    trials = []
    for line in lines[1:BITS + 1]:
        if not (found := TRIAL_ROW.match(line)):
            raise ModelError(f"{path}: not a trial row: {line!r}")
        code, cmp, threshold, start, stop, shared = _numbers(found.groups(), 6, f"{path}: {line!r}")
        if not -0.05 <= cmp <= vdd + 0.05 or not 0.3 < threshold < 0.5:
            raise ModelError(f"{path}: a measure of the trial at code {code:g} failed: {line!r}")
        trials.append({"code": int(round(code)), "cmp": cmp, "threshold": threshold, "start": start,
                       "stop": stop, "shared": shared})
    if not (found := HELD_ROW.match(lines[BITS + 1])):
        raise ModelError(f"{path}: no held code")
    held = int(round(_numbers([found[1]], 1, f"{path}: held code")[0]))

    # replay the search from the decisions
    decisions = iter([trial["cmp"] > vdd / 2 for trial in trials])
    tried = []

    def above(code):
        tried.append(code)
        return next(decisions)

    replayed = search(above)
    if tried != [trial["code"] for trial in trials] or replayed != held:
        raise ModelError(f"{path}: the trials {[trial['code'] for trial in trials]} and held code {held} do not "
                         f"follow the search ({tried}, {replayed})")
    return trials, held


def share_ratio(trials):
    """The comparator's input difference against the ramp's, after they share charge."""
    largest = max(trials, key=lambda trial: abs(trial["stop"]))
    if abs(largest["stop"]) < 0.01:
        raise ModelError("no trial ended its ramp 10 mV or more from the crossing")
    return largest["shared"] / largest["stop"]


def header_vdd(path):
    """The supply of a run folder, from its signoff header."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = re.search(r"^\.param vdd=(\S+)$", path.read_text(), re.M)
    if not found:
        raise ModelError(f"{path}: no .param vdd line")
    return _numbers([found[1]], 1, f"{path}: vdd")[0]


# Capacitors

def unit_plate_f(ca, dw, w, l):
    """cap_mim_m3_1: ca (F/um^2) times (w + dw) times (l + dw), w and l in um, dw in m."""
    return ca * (w + dw * 1e6) * (l + dw * 1e6)


SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)")
VALUE = re.compile(r"^([0-9.eE+-]+)([fpn]?)$")
PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


@dataclass
class Netlist:
    plates: dict        # node: [(w, l), ...] of MIM to vss
    wires: dict         # node: farads of plain capacitors to vss
    outputs: dict       # node: integrators whose output is on it
    inputs: dict        # node: integrators whose input is on it


def read_netlist(text, subckt):
    """MIM plates, plain capacitors and integrator ports on each node of one subcircuit."""
    plates, wires, outputs, inputs = {}, {}, {}, {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == subckt
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        name = fields[0].lower()
        if name.startswith("x") and len(fields) > 3 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            if fields[2] != "vss":
                continue
            size = dict(SIZE.findall(line))
            plates.setdefault(fields[1], []).append((float(size["w"]), float(size["l"])))
        elif name.startswith("x") and fields[-1] == "integrator":
            for node in fields[3:5]:
                inputs[node] = inputs.get(node, 0) + 1
            for node in fields[5:7]:
                outputs[node] = outputs.get(node, 0) + 1
        elif name.startswith("c") and len(fields) == 4 and fields[2] == "vss":
            found = VALUE.match(fields[3].lower())
            if not found:
                raise ModelError(f"{subckt}: unreadable capacitor value in {line.strip()!r}")
            wires[fields[1]] = wires.get(fields[1], 0.0) + float(found[1]) * PREFIX[found[2]]
    if not plates and not outputs:
        raise ModelError(f"no subcircuit {subckt} with plates or integrators")
    return Netlist(plates, wires, outputs, inputs)


@dataclass
class FilterNodes:
    filter: Netlist
    cell_plates: list   # MIM plates on each integrator output

    @classmethod
    def from_project(cls, root=ROOT):
        filter_text = (root / "ip" / "filter.spice").read_text()
        cell_text = (root / "ip" / "integrator.spice").read_text()
        cell = read_netlist(cell_text, "integrator")
        return cls(read_netlist(filter_text, "filter"), cell.plates.get("outp", []))


@dataclass
class Capacitors:
    c1: float
    c2: float
    c1_mim: float
    c2_mim: float


def node_capacitors(nodes, ca, dw, c_out, c_in):
    """C1 and C2 per side: the MIM plates at the corner plus the fixed share.

    c_out and c_in are an integrator's own output and input capacitance from the tuning fit. Its own
    plates are taken out of c_out and counted with the filter's, so the fixed share is the rest: the
    integrators' junctions and gates, the wire loads and the sampler on the output node.
    """
    plate = lambda sizes: sum(unit_plate_f(ca, dw, w, l) for w, l in sizes)
    cell_mim = plate(nodes.cell_plates)
    cell_fixed = c_out - cell_mim
    values = []
    for node, extra in (("v1p", 0.0), ("outp", SAMPLER_F + SENSE_F)):
        outputs = nodes.filter.outputs.get(node, 0)
        inputs = nodes.filter.inputs.get(node, 0)
        mim = plate(nodes.filter.plates.get(node, [])) + outputs * cell_mim
        fixed = outputs * cell_fixed + inputs * c_in + nodes.filter.wires.get(node, 0.0) + extra
        values += [mim + fixed, mim]
    c1, c1_mim, c2, c2_mim = values
    return Capacitors(c1, c2, c1_mim, c2_mim)


# Transconductor

@dataclass
class Transconductor:
    gm: float           # S per half, at low frequency
    go: float           # S per half
    delay: float        # s, from the excess phase at the high fit frequency
    c_out: float
    c_in: float

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.gm / self.go)

    def excess_phase_deg(self, freq=FIT_HIGH_HZ):
        return math.degrees(2 * math.pi * freq * self.delay)

    def at(self, freq):
        """G(jw) = gm exp(-jw delay)."""
        return self.gm * cmath.exp(-2j * math.pi * freq * self.delay)


def transconductor(sweep, code, gm=None):
    """Fit one code's transconductor to its admittances at the low and high fit frequencies."""
    w_high = 2 * math.pi * FIT_HIGH_HZ
    y21_low, y21_high = sweep.y21[code]
    phase = -cmath.phase(y21_high)
    ota = Transconductor(gm=y21_low.real if gm is None else gm,
                         go=sweep.y22[code, 0].real,
                         delay=phase / w_high,
                         c_out=sweep.y22[code, 1].imag / w_high,
                         c_in=sweep.y11[code, 1].imag / w_high)
    if min(ota.gm, ota.go, ota.c_out, ota.c_in) <= 0 or abs(phase) > math.pi / 4:
        raise ModelError(f"tuning sweep, code {code}: not a transconductor ({ota})")
    return ota


# Code-to-gm curve

# The DAC's array cells, each named by the code bits that must all be high to switch it on, in the
# order of ip/dac.py
DAC_CELLS = ((0,), (1,), (2,), (3,), (4,),
             (1, 0), (2, 0), (3, 0), (4, 0), (2, 1), (3, 1), (4, 1), (3, 2), (4, 2), (4, 3),
             (4, 1, 0), (3, 2, 0), (4, 2, 0), (4, 3, 0), (3, 2, 1), (4, 2, 1), (4, 3, 1), (4, 3, 2))


def cell_row(code):
    bits = bits_of(code)
    return np.array([float(all(bits[bit] for bit in cell)) for cell in DAC_CELLS])


@dataclass
class CodeCurve:
    """gm(code) = g0 + I(code) + k I(code)^2, I the sum of the DAC cells switched on at the code."""
    base: float
    weights: np.ndarray     # one a cell of DAC_CELLS
    curvature: float
    residual: float         # largest |fit - sweep|, S

    def current(self, code):
        return float(cell_row(code) @ self.weights)

    def gm(self, code):
        current = self.current(code)
        return self.base + current + self.curvature * current ** 2

    def table(self):
        return np.array([self.gm(code) for code in range(CODES)])

    def steps_pct(self):
        table = self.table()
        return 100 * np.diff(table) / table[:-1]


def _cell_matrix():
    return np.array([np.append(1.0, cell_row(code)) for code in range(CODES)])


def fit_code_curve(gm):
    """Least-squares fit of the DAC cells' weights and the gm curvature to a sweep of the 32 codes."""
    gm = np.asarray(gm, float)
    if gm.shape != (CODES,) or not np.all(np.isfinite(gm)) or np.any(gm <= 0):
        raise ModelError(f"tuning sweep: expected {CODES} positive gm values")
    cells = _cell_matrix()

    count = len(DAC_CELLS)

    # start from the linear fit
    start = np.linalg.lstsq(cells, gm, rcond=None)[0]

    def error(parameters):
        current = cells[:, 1:] @ parameters[1:count + 1]
        return (parameters[0] + current + parameters[count + 1] * current ** 2 - gm) / gm[CODES // 2]

    # Tight tolerances, because the linear start already lies within about 1e-5 of the sweep and the
    # default gradient test would stop there with no curvature.
    found = optimize.least_squares(error, np.append(start, 0.0), x_scale="jac", ftol=1e-15, xtol=1e-15, gtol=1e-15)
    if not found.success:
        raise ModelError(f"code-to-gm fit did not converge: {found.message}")
    parameters = found.x
    curve = CodeCurve(parameters[0], parameters[1:count + 1], parameters[count + 1], 0.0)
    curve.residual = float(np.max(np.abs(curve.table() - gm)))
    return curve


# Filter

def node_matrix(freq, ota, caps):
    """Differential nodes v1 and v2: M [v1, v2] = injected currents.

    v1 carries OTA1 (input), OTA2 (damping) and OTA3 (v2 fed back, crossed), v2 carries OTA4.
    """
    s = 2j * math.pi * freq
    g = ota.at(freq)
    return np.array([[s * caps.c1 + 3 * ota.go + g, -g],
                     [g, s * caps.c2 + ota.go]])


def response(freq, ota, caps):
    """H = v2 / vin: vin enters node 1 as -G vin."""
    voltages = np.linalg.solve(node_matrix(freq, ota, caps), np.array([-ota.at(freq), 0.0]))
    return voltages[1]


def second_order(ota, caps):
    """f0 and Q of the denominator with G = gm (1 - s delay), to second order in s.

    D(s) = (s C1 + 3 go + G)(s C2 + go) + G^2, so
    a2 = (C1 - gm delay) C2 + gm^2 delay^2, a1 = (C1 - gm delay) go + C2 (3 go + gm) - 2 gm^2 delay,
    a0 = (3 go + gm) go + gm^2.
    """
    gm, go, delay = ota.gm, ota.go, ota.delay
    a2 = (caps.c1 - gm * delay) * caps.c2 + gm ** 2 * delay ** 2
    a1 = (caps.c1 - gm * delay) * go + caps.c2 * (3 * go + gm) - 2 * gm ** 2 * delay
    a0 = (3 * go + gm) * go + gm ** 2
    return math.sqrt(a0 / a2) / (2 * math.pi), math.sqrt(a0 * a2) / a1


def cutoff_hz(ota, caps):
    """The -3.0103 dB frequency of |H| against its value at DC_HZ."""
    reference = abs(response(DC_HZ, ota, caps))
    target = reference / math.sqrt(2)
    ideal = ota.gm / math.sqrt(caps.c1 * caps.c2) / (2 * math.pi)
    low, high = ideal / 4, ideal * 4
    excess = lambda freq: abs(response(freq, ota, caps)) - target
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError(f"response does not cross -3 dB between {low:.3g} and {high:.3g} Hz")
    return optimize.brentq(excess, low, high, xtol=1.0)


def ideal_cutoff_hz(ota, caps):
    ideal = Transconductor(ota.gm, 0.0, 0.0, ota.c_out, ota.c_in)
    return cutoff_hz(ideal, caps)


def fit_cubic(vd, current, span=0.2):
    """Odd and even polynomial to seventh order of the output current; returns g1 and g3."""
    vd = np.asarray(vd, float)
    current = np.asarray(current, float)
    keep = np.abs(vd) <= span + 1e-12
    if keep.sum() < 20:
        raise ModelError(f"current sweep: {keep.sum()} points within +-{span} V, need 20")
    coefficients = np.polynomial.polynomial.polyfit(vd[keep], current[keep], 7)
    if coefficients[1] <= 0:
        raise ModelError(f"current sweep: slope {coefficients[1]:g} S at zero is not positive")
    return coefficients[1], coefficients[3]


def hd3_dbc(ota, caps, g3, freq=HD_FREQUENCY, output_vppd=HD_OUTPUT_VPPD):
    """Third harmonic of v2 from each OTA's cubic current g3 u^3, by one step of harmonic balance.

    The fundamental sets every OTA's input u. The 3f part of u^3 is U^3 / 4, and each OTA injects
    -g3 U^3 / 4 at its output node, solved through the network at 3f.
    """
    h = response(freq, ota, caps)
    vin = (output_vppd / 2) / abs(h)
    v1, v2 = np.linalg.solve(node_matrix(freq, ota, caps), np.array([-ota.at(freq) * vin, 0.0]))
    cube = lambda u: g3 * u ** 3 / 4
    # OTA1 (vin), OTA2 (v1) and OTA3 (-v2) on node 1, OTA4 (v1) on node 2
    injected = np.array([-cube(vin) - cube(v1) - cube(-v2), -cube(v1)])
    harmonic = np.linalg.solve(node_matrix(3 * freq, ota, caps), injected)[1]
    return 20 * math.log10(abs(harmonic) / abs(v2))


def output_noise_uvrms(ota, caps, freq, current_psd, temp_c, band=NOISE_BAND, source_ohms=SOURCE_OHMS):
    """Differential output noise over the band.

    Each OTA adds its output noise current (current_psd, A^2/Hz, uncorrelated) at its node, and the
    two source resistors add 4kT 2 Rs at the input.
    """
    freq = np.asarray(freq, float)
    current_psd = np.asarray(current_psd, float)
    if freq.shape != current_psd.shape or freq.size < 2 or np.any(current_psd < 0):
        raise ModelError("noise: frequency and density do not match or the density is negative")
    source_psd = 4 * BOLTZMANN * (temp_c + 273.15) * 2 * source_ohms
    density = []
    for point, psd in zip(freq, current_psd):
        impedance = np.linalg.inv(node_matrix(point, ota, caps))
        node1, node2 = abs(impedance[1, 0]) ** 2, abs(impedance[1, 1]) ** 2
        gain = abs(response(point, ota, caps)) ** 2
        density.append(math.sqrt(psd * (3 * node1 + node2) + source_psd * gain))
    return measure.integrate_noise_uvrms(freq, np.array(density), *band)


# Search

def search(above, bits=BITS):
    """Successive approximation from midscale: each bit stays unless its trial code is above."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not above(trial):
            code = trial
    return code


def code_for(values, target):
    """Fractional code where a rising per-code table meets the target, extrapolated past either end."""
    values = np.asarray(values, float)
    if target <= values[0]:
        index = 0
    elif target >= values[-1]:
        index = len(values) - 2
    else:
        index = int(np.nonzero(values <= target)[0][-1])
        index = min(index, len(values) - 2)
    return index + (target - values[index]) / (values[index + 1] - values[index])


# Model at one corner

@dataclass
class Corner:
    sweep: TuningSweep
    curve: CodeCurve
    nodes: FilterNodes

    def ota(self, code):
        return transconductor(self.sweep, code, gm=self.curve.gm(code))

    def capacitors(self, code):
        ota = self.ota(code)
        return node_capacitors(self.nodes, self.sweep.mim_ca, self.sweep.mim_dw, ota.c_out, ota.c_in)

    def cutoff_hz(self, code):
        return cutoff_hz(self.ota(code), self.capacitors(code))

    def cutoffs(self):
        return np.array([self.cutoff_hz(code) for code in range(CODES)])

    def target_code(self, target=TARGET_HZ):
        return code_for(self.cutoffs(), target)

    def held_code(self, target=TARGET_HZ):
        crossing = self.target_code(target) + CENTRING_CODES
        return search(lambda code: code > crossing)


def corner_from_folder(folder, nodes=None):
    sweep = read_tuning(Path(folder) / "tuning.txt")
    curve = fit_code_curve(sweep.y21[:, 0].real)
    return Corner(sweep, curve, nodes or FilterNodes.from_project())


# make codes

def check_codes(curve, fractions=10):
    """The search on the fitted curve against every code and the targets between them."""
    table = curve.table()
    misses = []
    targets = [table[0] * 0.99]
    for code in range(CODES - 1):
        targets += [table[code] + (table[code + 1] - table[code]) * k / fractions for k in range(fractions)]
    targets += [table[-1], table[-1] * 1.01]
    for target in targets:
        expected = max([code for code in range(CODES) if table[code] <= target], default=0)
        landed = search(lambda code: table[code] > target)
        if landed != expected:
            misses.append((target, expected, landed))
    steps = curve.steps_pct()
    falls = [code for code, step in enumerate(steps) if step <= 0]
    return len(targets), misses, steps, falls


def codes_main(folders):
    status = 0
    for folder in folders:
        corner = Path(folder).name
        curve = corner_from_folder(folder).curve
        count, misses, steps, falls = check_codes(curve)
        say(f"{corner}: fit residual {curve.residual * 1e6:.3f} uS; gm {curve.gm(0) * 1e6:.1f} to "
            f"{curve.gm(CODES - 1) * 1e6:.1f} uS; steps {steps.min():.2f} to {steps.max():.2f}%")
        for code in falls:
            say(f"{corner}: FAIL gm falls from code {code} to {code + 1} ({steps[code]:.2f}%)")
        for target, expected, landed in misses:
            say(f"{corner}: FAIL target {target * 1e6:.3f} uS landed on code {landed}, expected {expected}")
        say(f"{corner}: {count - len(misses)} of {count} targets landed on the nearest code below, "
            f"{'monotonic' if not falls else 'not monotonic'}")
        if misses or falls:
            status = 1
    return status


# make yield

@dataclass
class Spread:
    common: float
    terms: dict


def spread(values):
    """Sigmas of the mismatch terms as fractions of the cutoff, each from its own block bench.

    The common term moves the filter alone at a fixed code (the filter's cutoff at code 16 over the
    tracking bench's samples), so it moves the filter's 40 MHz code. Every other term moves the
    replica's crossing against the filter's, and the budget gives each one as a calibrated cutoff
    error. The truncation is left out, because the search itself makes it.
    """
    rows = budget.read_values(values)
    common, _ = budget.term(rows, budget.COMMON_ROW, "sigma")
    terms = {label: budget.term(rows, row, kind)[0] / 100
             for label, row, kind in budget.TERMS if kind == "sigma"}
    return Spread(common / 100, terms)


def draw_cutoffs(corner, spread_terms, draws, seed):
    """Calibrated cutoffs over mismatch draws.

    A draw scales the filter's cutoff at every code by its common term, which moves the filter's
    40 MHz code, and moves the replica's crossing from there by the sum of the tracking terms.
    """
    cutoffs = corner.cutoffs()
    generator = np.random.default_rng(seed)
    common = generator.normal(0, spread_terms.common, draws)
    errors = np.zeros(draws)
    for sigma in spread_terms.terms.values():
        errors += generator.normal(0, sigma, draws)
    results = np.empty(draws)
    held = np.empty(draws, int)
    for index in range(draws):
        scaled = cutoffs * (1 + common[index])
        crossing = code_for(scaled, TARGET_HZ) + CENTRING_CODES
        base = int(np.clip(np.floor(crossing), 0, CODES - 2))
        # A calibrated cutoff error e means the replica crossed as if the filter were e slower.
        crossing += errors[index] / (scaled[base + 1] / scaled[base] - 1)
        held[index] = search(lambda code: code > crossing)
        results[index] = scaled[held[index]]
    return results, held


FC_LINE = re.compile(r"^fc_mhz\s*=\s*(\S+)\s*$", re.M)


def transistor_cutoffs(folder):
    """Calibrated cutoffs of the whole circuit's mismatch samples, from the calibrate bench's logs."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if not logs:
        raise ModelError(f"{folder} holds no mismatch sample of the calibrate bench")
    cutoffs = []
    for log in logs:
        found = FC_LINE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise ModelError(f"{log} gives {len(found)} fc_mhz lines, not one")
        try:
            cutoffs.append(float(found[0]) * 1e6)
        except ValueError:
            raise ModelError(f"{log}: fc_mhz = {found[0]} is not a number") from None
    return np.array(cutoffs)


def yield_bounds(fraction, count):
    """Rough 90% bounds of a yield seen in count samples (Wilson)."""
    z = 1.645
    centre = (fraction + z * z / (2 * count)) / (1 + z * z / count)
    half = z * math.sqrt(fraction * (1 - fraction) / count + z * z / (4 * count * count)) / (1 + z * z / count)
    return max(0.0, centre - half), min(1.0, centre + half)


def within(results, fraction):
    return float(np.mean(np.abs(results / TARGET_HZ - 1) <= fraction + 1e-12))


def yield_main(folder, values, transistors, draws, seed, png):
    folder = Path(folder)
    corner = corner_from_folder(folder)
    cutoffs = corner.cutoffs()
    code40 = code_for(cutoffs, TARGET_HZ)
    held = corner.held_code()
    base = int(np.clip(np.floor(code40 + CENTRING_CODES), 0, CODES - 2))
    step = cutoffs[base + 1] / cutoffs[base] - 1
    terms = spread(values)
    say(f"{folder.name}: 40 MHz at code {code40:.3f}, held code {held} at {cutoffs[held] / 1e6:.3f} MHz, "
        f"code step {step * 100:.2f}%")
    say(f"sigmas from {values}: filter at a fixed code {terms.common * 100:.3f}%; "
        + ", ".join(f"{label} {sigma * 100:.3f}%" for label, sigma in terms.terms.items()))

    results, codes = draw_cutoffs(corner, terms, draws, seed)
    predicted = results.std(ddof=1)
    say(f"{draws} draws, seed {seed}: mean {results.mean() / 1e6:.3f} MHz, sigma {predicted / 1e6:.3f} MHz, "
        f"{results.min() / 1e6:.2f} to {results.max() / 1e6:.2f} MHz, codes {codes.min()} to {codes.max()}")

    measured = transistor_cutoffs(transistors)
    count = measured.size
    sigma = measured.std(ddof=1)
    low, high = sigma * (1 - 1.645 / math.sqrt(2 * (count - 1))), sigma * (1 + 1.645 / math.sqrt(2 * (count - 1)))
    say(f"transistors, {count} samples in {transistors}: mean {measured.mean() / 1e6:.3f} MHz, sigma {sigma / 1e6:.3f} MHz "
        f"(rough 90% bounds {low / 1e6:.3f} to {high / 1e6:.3f} MHz)")
    agree = low <= predicted <= high
    for fraction in (0.05, 0.025):
        model_yield = within(results, fraction)
        seen = within(measured, fraction)
        bottom, top = yield_bounds(seen, count)
        fits = bottom <= model_yield <= top
        agree &= fits
        say(f"yield within {fraction * 100:g}% of 40 MHz: model {model_yield * 100:.1f}% ({int(round(model_yield * draws))} "
            f"of {draws}), transistors {seen * 100:.1f}% ({int(round(seen * count))} of {count}, rough 90% bounds "
            f"{bottom * 100:.1f} to {top * 100:.1f}%){'' if fits else ', outside them'}")
    say(f"the model's sigma {'lies' if low <= predicted <= high else 'does not lie'} within the transistors' bounds")
    if png:
        plot_yield(results, png, f"{folder.name}, {draws} draws")
        say(f"histogram: {png}")
    return 0 if agree else 1


def plot_yield(results, png, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.6, 3.4), dpi=80)
    axis.hist(results / 1e6, bins=np.arange(36.0, 44.01, 0.1), color="0.4")
    for edge, style in ((38, "k--"), (42, "k--"), (39, "k:"), (41, "k:")):
        axis.axvline(edge, linestyle=style[1:], color="k", linewidth=0.8)
    axis.set_xlabel("calibrated cutoff (MHz)")
    axis.set_ylabel("draws")
    axis.set_title(f"Model calibration yield, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, metadata={"Description": f"made by python3 -m soutra.model yield (make yield), {label}"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m soutra.model")
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="check the search against every code of fitted curves")
    codes.add_argument("folders", nargs="+", help="run folders of the model bench, one a corner")
    yields = commands.add_parser("yield", help="calibration yield over mismatch draws")
    yields.add_argument("folder", help="run folder of the model bench at one corner")
    yields.add_argument("--budget", required=True, help="values.csv of make budget")
    yields.add_argument("--transistors", required=True, help="calibrate bench folder of make mismatch at tt")
    yields.add_argument("--draws", type=int, default=2000)
    yields.add_argument("--seed", type=int, default=1)
    yields.add_argument("--png")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "codes":
            return codes_main(arguments.folders)
        return yield_main(arguments.folder, arguments.budget, arguments.transistors, arguments.draws,
                          arguments.seed, arguments.png)
    except (ModelError, budget.BenchError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
