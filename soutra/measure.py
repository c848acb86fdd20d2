# Waveform and spectrum measurements

import math
from pathlib import Path

import numpy as np

CUTOFF_DB = 10.0 * math.log10(2.0)
PERIOD_TOLERANCE = 1e-6
POINTS_PER_PERIOD = 64
TONE_FLOOR = 1e-6


# Input checks

def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({value!r})")
    return number


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _time(t):
    t = _vector("t", t)
    if t.size < 2:
        raise ValueError("t: needs at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("t: not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("t: spans no time")
    return t


def _waveform(t, name, values):
    t = _time(t)
    values = _vector(name, values)
    _same_length("t", t, name, values)
    return t, values


def _frequency(freq):
    freq = _vector("freq", freq)
    if freq.size < 2:
        raise ValueError("freq: needs at least two points")
    if np.any(freq <= 0):
        raise ValueError("freq: holds a point at or below 0 Hz")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq: not strictly increasing")
    return freq


def _gain_db(freq, mag):
    freq = _frequency(freq)
    values = np.asarray(mag)
    if np.iscomplexobj(values):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError("mag: empty, not 1-D or not finite")
        values = np.abs(values)
    values = _vector("mag", values)
    _same_length("freq", freq, "mag", values)
    if np.any(values <= 0):
        raise ValueError("mag: holds a magnitude at or below 0 (pass |H|, not a real part)")
    return freq, 20.0 * np.log10(values)


def _window(t, t0, t1):
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise ValueError(f"window [{t0:g}, {t1:g}] s is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] s lies outside the record [{t[0]:g}, {t[-1]:g}] s")
    return t0, t1


def _clip(x, y, low, high, log=False):
    # Cut out [low, high] with end points interpolated
    axis = np.log(x) if log else x
    ends = np.log([low, high]) if log else np.array([low, high])
    inside = (x > low) & (x < high)
    x_cut = np.concatenate(([low], x[inside], [high]))
    y_cut = np.concatenate(([np.interp(ends[0], axis, y)], y[inside], [np.interp(ends[1], axis, y)]))
    return x_cut, y_cut


# Files

def read_wrdata(path, columns, complex_values=False, single_scale=False):
    """Read an ngspice wrdata file into {"scale": x, name: y, ...}.

    Every vector takes the pair x y, or x re im when complex_values is set
    (AC vectors), and the x column is written once when single_scale is set
    (wr_singlescale). A header line (wr_vecnames) is accepted.
    """
    if isinstance(columns, str):
        columns = [columns]
    try:
        names = [str(name) for name in columns]
    except TypeError as error:
        raise ValueError("columns: expected a list of vector names") from error
    if not names:
        raise ValueError("columns: no vector names given")
    if len(set(names)) != len(names) or "scale" in names:
        raise ValueError(f"columns: names must be unique and not 'scale': {names}")
    values_per_vector = 2 if complex_values else 1
    width = (1 + values_per_vector * len(names) if single_scale
             else (1 + values_per_vector) * len(names))

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # Parse rows
    rows = []
    ended_at = None
    first = next((number for number, line in enumerate(lines, start=1) if line.split()), None)
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            if rows:
                ended_at = number
            continue
        if ended_at is not None:
            raise ValueError(f"{path}:{number}: data after a blank line at line {ended_at} "
                             "(a nested sweep writes several blocks; write one sweep per file)")
        if number == first and not _is_number(fields[0]):
            if len(fields) != width:
                raise ValueError(f"{path}:{number}: header has {len(fields)} names, expected {width}")
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unparsable line: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: NaN or infinity: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)

    # Split into vectors and check that every scale column agrees
    result = {"scale": table[:, 0]}
    column = 1 if single_scale else 0
    for name in names:
        if not single_scale:
            if not np.array_equal(table[:, column], result["scale"]):
                raise ValueError(f"{path}: scale column of {name} differs from the first")
            column += 1
        if complex_values:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column]
        column += values_per_vector
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Frequency response

def cutoff_hz(freq, mag):
    """The -3.0103 dB frequency in Hz against the gain at the lowest frequency."""
    freq, gain = _gain_db(freq, mag)
    target = gain[0] - CUTOFF_DB
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise ValueError(f"response never falls 3 dB below its low-frequency gain up to {freq[-1]:g} Hz")
    index = below[0]

    # Interpolate in log frequency and dB
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    log_freq = math.log(freq[index - 1]) + fraction * math.log(freq[index] / freq[index - 1])
    return math.exp(log_freq)


def butterworth_error_db(freq, mag, order=2):
    """Largest |deviation| in dB from the ideal Butterworth up to the measured cutoff.

    Both responses are normalised to their value at the lowest frequency, and
    the ideal takes the measured cutoff.
    """
    if not isinstance(order, int) or order < 1:
        raise ValueError(f"order: expected a positive integer, got {order!r}")
    cutoff = cutoff_hz(freq, mag)
    freq, gain = _gain_db(freq, mag)
    ideal = -10.0 * np.log10(1.0 + (freq / cutoff) ** (2 * order))
    deviation = (gain - gain[0]) - (ideal - ideal[0])
    return float(np.max(np.abs(deviation[freq <= cutoff])))


def max_gain_db(freq, mag, f_hi):
    """Largest gain in dB from the first point up to f_hi (Hz), f_hi interpolated."""
    freq, gain = _gain_db(freq, mag)
    f_hi = _scalar("f_hi", f_hi)
    if f_hi < freq[0] or f_hi > freq[-1]:
        raise ValueError(f"f_hi = {f_hi:g} Hz lies outside the sweep [{freq[0]:g}, {freq[-1]:g}] Hz")
    edge = np.interp(math.log(f_hi), np.log(freq), gain)
    return float(max(np.max(gain[freq <= f_hi]), edge))


def integrate_noise_uvrms(freq, density, f_lo, f_hi):
    """Integrated noise in uV rms over [f_lo, f_hi] (Hz) from a density in V/sqrt(Hz)."""
    freq = _frequency(freq)
    density = _vector("density", density)
    _same_length("freq", freq, "density", density)
    if np.any(density < 0):
        raise ValueError("density: negative value")
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if f_hi <= f_lo:
        raise ValueError(f"band [{f_lo:g}, {f_hi:g}] Hz is empty or reversed")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError(f"band [{f_lo:g}, {f_hi:g}] Hz lies outside the sweep [{freq[0]:g}, {freq[-1]:g}] Hz")

    band, values = _clip(freq, density, f_lo, f_hi, log=True)
    power = values ** 2
    total = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))
    return float(math.sqrt(total) * 1e6)


# Tones

def _phasors(t, y, freqs, t0, t1):
    t, y = _waveform(t, "y", y)
    t0, t1 = _window(t, t0, t1)
    span = t1 - t0
    freqs = [_scalar("freq", value) for value in freqs]
    for value in freqs:
        if value <= 0:
            raise ValueError(f"freq: {value:g} Hz is not positive")
        cycles = value * span
        if round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
            raise ValueError(f"window [{t0:g}, {t1:g}] s holds {cycles:.9g} periods of {value:g} Hz, "
                             "not a whole number")

    # Resample uniformly, never coarser than the record itself
    inside = int(np.count_nonzero((t >= t0) & (t <= t1)))
    count = max(math.ceil(POINTS_PER_PERIOD * max(freqs) * span), inside)
    grid = t0 + span * np.arange(count) / count
    samples = np.interp(grid, t, y)

    # Correlate with one DFT bin per tone
    return [2.0 / count * np.sum(samples * np.exp(-2j * np.pi * value * (grid - t0))) for value in freqs]


def tone_amplitude(t, y, freq, t0, t1):
    """Peak amplitude of the sinusoid at freq (Hz) over the window [t0, t1] (s)."""
    return float(abs(_phasors(t, y, [freq], t0, t1)[0]))


def tone_gain_db(t, vin, vout, f_low, f_high, windows):
    """Gain at f_high against the gain at f_low, in dB, as the mean of the dB values over windows."""
    t, vin = _waveform(t, "vin", vin)
    vout = _vector("vout", vout)
    _same_length("t", t, "vout", vout)
    try:
        windows = [(float(t0), float(t1)) for t0, t1 in windows]
    except (TypeError, ValueError) as error:
        raise ValueError("windows: expected a list of (t0, t1) pairs in s") from error
    if not windows:
        raise ValueError("windows: empty")

    results = []
    for t0, t1 in windows:
        amplitudes = []
        for name, values in (("vin", vin), ("vout", vout)):
            low, high = (abs(value) for value in _phasors(t, values, [f_low, f_high], t0, t1))

            # Reject a tone far below the swing, which would only measure interpolation residue
            inside = values[(t >= t0) & (t <= t1)]
            floor = TONE_FLOOR * (np.ptp(inside) if inside.size else 0.0)
            if min(low, high) <= floor:
                raise ValueError(f"window [{t0:g}, {t1:g}] s: {name} holds no tone at "
                                 f"{f_low if low <= floor else f_high:g} Hz")
            amplitudes.append((low, high))
        (input_low, input_high), (output_low, output_high) = amplitudes
        ratio = (output_high / input_high) / (output_low / input_low)
        results.append(20.0 * math.log10(ratio))
    return float(np.mean(results))


def hd3_dbc(t, y, f0, t0, t1):
    """Third harmonic against the fundamental at f0 (Hz) in dBc over [t0, t1] (s)."""
    f0 = _scalar("f0", f0)
    fundamental, third = (abs(value) for value in _phasors(t, y, [f0, 3.0 * f0], t0, t1))
    if fundamental <= 0 or third <= 0:
        raise ValueError("fundamental or third harmonic is exactly zero")
    return float(20.0 * math.log10(third / fundamental))


# Edges and codes

def rising_edges(t, v, threshold):
    """Times in s where v rises through threshold, interpolated."""
    t, v = _waveform(t, "v", v)
    threshold = _scalar("threshold", threshold)
    index = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def cycles_to(t, clk, t_start, t_event, threshold):
    """Rising clock edges after t_start up to and including t_event."""
    edges = rising_edges(t, clk, threshold)
    t_start = _scalar("t_start", t_start)
    t_event = _scalar("t_event", t_event)
    if edges.size == 0:
        raise ValueError("clk: no rising edge in the record")
    if t_event < t_start:
        raise ValueError(f"t_event = {t_event:g} s comes before t_start = {t_start:g} s")
    if t_start < t[0] or t_event > t[-1]:
        raise ValueError(f"[{t_start:g}, {t_event:g}] s lies outside the record")
    return int(np.count_nonzero((edges > t_start) & (edges <= t_event)))


def first_rise(t, v, threshold, after):
    """Time in s of the first rising crossing of threshold after the time after."""
    edges = rising_edges(t, v, threshold)
    after = _scalar("after", after)
    later = edges[edges > after]
    if later.size == 0:
        raise ValueError(f"no rising crossing of {threshold:g} after {after:g} s")
    return float(later[0])


def code_moves(t, bits, t_from, threshold, min_width=1e-9):
    """Changes of the code formed by bits (MSB first) after t_from (s).

    A code that holds for less than min_width (s) is a glitch and is ignored.
    """
    t = _time(t)
    try:
        bits = list(bits)
    except TypeError as error:
        raise ValueError("bits: expected a list of bit waveforms") from error
    if not bits:
        raise ValueError("bits: no bit waveforms")
    t_from = _scalar("t_from", t_from)
    threshold = _scalar("threshold", threshold)
    min_width = _scalar("min_width", min_width)
    if min_width < 0:
        raise ValueError("min_width: negative")
    if t_from < t[0] or t_from > t[-1]:
        raise ValueError(f"t_from = {t_from:g} s lies outside the record")

    # Decode the code at every point
    code = np.zeros(t.size, dtype=np.int64)
    for position, bit in enumerate(bits):
        bit = _vector(f"bits[{position}]", bit)
        _same_length("t", t, f"bits[{position}]", bit)
        code = 2 * code + (bit > threshold)

    # Find runs of one code and drop the short ones
    starts = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1))
    ends = np.append(t[starts[1:]], t[-1])
    widths = ends - t[starts]
    kept = widths >= min_width
    kept[0] = kept[-1] = True
    stable_codes = code[starts[kept]]
    stable_times = t[starts[kept]]

    # Count changes between neighbouring stable codes
    changed = np.nonzero(np.diff(stable_codes))[0] + 1
    return int(np.count_nonzero(stable_times[changed] > t_from))


# Power

def mean_power_mw(t, v, i, t0, t1):
    """Mean of v*i over [t0, t1] (s) in mW, with i the current drawn from the supply."""
    t, v = _waveform(t, "v", v)
    i = _vector("i", i)
    _same_length("t", t, "i", i)
    t0, t1 = _window(t, t0, t1)

    window, power = _clip(t, v * i, t0, t1)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window))
    mean = energy / (t1 - t0) * 1e3
    if mean < 0:
        raise ValueError(f"mean power is negative ({mean:g} mW): pass the current drawn from the supply")
    return float(mean)
