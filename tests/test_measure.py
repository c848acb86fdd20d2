# Measurement tests

import math

import numpy as np
import pytest

from soutra import measure

FC = 40e6
SWEEP = np.logspace(5, 9, 1601)


def butterworth(freq, cutoff=FC, q=1 / math.sqrt(2)):
    x = np.asarray(freq) / cutoff
    return 1.0 / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def uneven_grid(t_stop, step, seed):
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, t_stop, step)
    grid[1:] += rng.uniform(-0.4, 0.4, grid.size - 1) * step
    return np.append(grid, t_stop)


def bump_db(freq, centre, height):
    return height * np.exp(-0.5 * (np.log10(freq / centre) / 0.02) ** 2)


def pwl(t, corners):
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


def bit_waveform(t, changes, high=1.8, edge=0.1e-9):
    # Build a logic waveform from (time, level) changes with real edges
    level = changes[0][1]
    corners = [(t[0], level * high)]
    for time, new in changes[1:]:
        corners += [(time, level * high), (time + edge, new * high)]
        level = new
    corners.append((t[-1], level * high))
    return pwl(t, corners)


# wrdata files

def write(path, rows, header=None):
    lines = [header] if header else []
    lines += ["".join(f" {value: .8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wrdata_real_pairs(tmp_path):
    rows = [(t, 2 * t, t, -t) for t in (0.0, 1e-9, 2e-9)]
    data = measure.read_wrdata(write(tmp_path / "tran.txt", rows), ["out", "in"])
    assert set(data) == {"scale", "out", "in"}
    np.testing.assert_allclose(data["scale"], [0, 1e-9, 2e-9])
    np.testing.assert_allclose(data["out"], [0, 2e-9, 4e-9])
    np.testing.assert_allclose(data["in"], [0, -1e-9, -2e-9])


def test_wrdata_complex_with_header(tmp_path):
    rows = [(f, 0.5, -0.25, f, 1.0, 0.0) for f in (1e5, 1e6)]
    header = " frequency v(out) v(out) frequency v(in) v(in)"
    data = measure.read_wrdata(write(tmp_path / "ac.txt", rows, header), ["out", "in"], complex_values=True)
    np.testing.assert_allclose(data["out"], [0.5 - 0.25j] * 2)
    np.testing.assert_allclose(data["in"], [1.0] * 2)


def test_wrdata_single_scale(tmp_path):
    rows = [(f, 0.5, -0.25, 1.0, 0.125) for f in (1e5, 1e6)]
    path = write(tmp_path / "ac.txt", rows)
    data = measure.read_wrdata(path, ["out", "in"], complex_values=True, single_scale=True)
    np.testing.assert_allclose(data["scale"], [1e5, 1e6])
    np.testing.assert_allclose(data["in"], [1.0 + 0.125j] * 2)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0 0.0\n",
    " 0.0 1.0 0.0 x\n",
    " 0.0 nan 0.0 1.0\n",
    " 0.0 1.0 1e-9 1.0\n",
    " 0.0 1.0 0.0 1.0\n\n 1.0 1.0 1.0 1.0\n",
    " time v(out) v(in)\n 0.0 1.0 0.0 1.0\n",
], ids=["empty", "short", "unparsable", "nan", "scale", "blocks", "header"])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["out", "in"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "none.txt", ["out"])


# Frequency response

def test_cutoff_butterworth():
    assert measure.cutoff_hz(SWEEP, butterworth(SWEEP)) == pytest.approx(FC, rel=1e-3)
    assert measure.cutoff_hz(SWEEP, 2.0 * butterworth(SWEEP)) == pytest.approx(FC, rel=1e-3)


def test_cutoff_first_order_and_complex():
    response = 1.0 / (1 + 1j * SWEEP / 10e6)
    assert measure.cutoff_hz(SWEEP, response) == pytest.approx(10e6, rel=1e-3)


def test_cutoff_peaking():
    a = 1 / 0.8**2 - 2
    edge = math.sqrt((-a + math.sqrt(a * a + 4)) / 2)
    assert measure.cutoff_hz(SWEEP, butterworth(SWEEP, q=0.8)) == pytest.approx(FC * edge, rel=1e-3)


def test_cutoff_never_falls():
    with pytest.raises(ValueError, match="never falls"):
        measure.cutoff_hz(SWEEP, butterworth(SWEEP, cutoff=2e9))


def test_butterworth_ideal():
    assert measure.butterworth_error_db(SWEEP, butterworth(SWEEP)) < 1e-3
    assert measure.butterworth_error_db(SWEEP, 1 / np.sqrt(1 + (SWEEP / FC) ** 6), order=3) < 1e-3


def test_butterworth_peaking():
    # Find the largest ratio of the Q = 0.8 response to the Butterworth in closed form (u = x^2)
    a = 1 / 0.8**2 - 2
    edge = (-a + math.sqrt(a * a + 4)) / 2
    p, q, r = a / edge**2, 2 / edge**2 - 2, -a
    u = (-q - math.sqrt(q * q - 4 * p * r)) / (2 * p)
    expected = 10 * math.log10((1 + u * u / edge**2) / (1 + a * u + u * u))
    assert 0.4 < expected < 0.6
    measured = measure.butterworth_error_db(SWEEP, butterworth(SWEEP, q=0.8))
    assert measured == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("first, last", [(0.4, -0.2), (0.2, -0.4), (-0.4, 0.2), (-0.2, 0.4)])
def test_butterworth_worst_either_order(first, last):
    gain = bump_db(SWEEP, 5e6, first) + bump_db(SWEEP, 15e6, last)
    response = butterworth(SWEEP) * 10 ** (gain / 20)
    assert measure.butterworth_error_db(SWEEP, response) == pytest.approx(0.4, abs=2e-3)


def test_butterworth_ignores_above_cutoff():
    response = butterworth(SWEEP) * 10 ** (bump_db(SWEEP, 150e6, 2.0) / 20)
    assert measure.butterworth_error_db(SWEEP, response) < 1e-3


@pytest.mark.parametrize("first, last", [(-22.0, -25.0), (-25.0, -22.0)])
def test_max_gain_either_order(first, last):
    gain = -30 + bump_db(SWEEP, SWEEP[400], first + 30) + bump_db(SWEEP, SWEEP[1080], last + 30)
    gain += bump_db(SWEEP, 400e6, 40.0)
    assert measure.max_gain_db(SWEEP, 10 ** (gain / 20), 100e6) == pytest.approx(-22.0, abs=1e-3)


def test_max_gain_band_edge():
    assert measure.max_gain_db(SWEEP, SWEEP / 1e9, 1.5e8) == pytest.approx(20 * math.log10(0.15), abs=1e-9)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.max_gain_db(SWEEP, SWEEP / 1e9, 2e9)


# Noise

def test_noise_white():
    density = np.full(SWEEP.size, 20e-9)
    expected = 20e-9 * math.sqrt(100e6 - 100e3) * 1e6
    assert measure.integrate_noise_uvrms(SWEEP, density, 100e3, 100e6) == pytest.approx(expected, rel=1e-9)
    expected = 20e-9 * math.sqrt(77e6 - 150e3) * 1e6
    assert measure.integrate_noise_uvrms(SWEEP, density, 150e3, 77e6) == pytest.approx(expected, rel=1e-9)


def test_noise_flicker():
    density = 1e-6 / np.sqrt(SWEEP)
    expected = 1e-6 * math.sqrt(math.log(1000)) * 1e6
    assert measure.integrate_noise_uvrms(SWEEP, density, 100e3, 100e6) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("band", [(50e3, 100e6), (100e3, 2e9), (100e6, 100e3)])
def test_noise_band_outside(band):
    with pytest.raises(ValueError):
        measure.integrate_noise_uvrms(SWEEP, np.full(SWEEP.size, 20e-9), *band)


# Tones

T = uneven_grid(600e-9, 20e-12, seed=1)
WINDOWS = [(0.0, 200e-9), (200e-9, 400e-9), (400e-9, 600e-9)]


def tone(freq, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * freq * T + phase)


def test_tone_amplitude():
    y = 0.3 + tone(5e6, 0.2, 0.4) + tone(40e6, 0.05, 1.0) + tone(15e6, 0.1)
    assert measure.tone_amplitude(T, y, 5e6, 200e-9, 400e-9) == pytest.approx(0.2, rel=1e-4)
    assert measure.tone_amplitude(T, y, 40e6, 200e-9, 400e-9) == pytest.approx(0.05, rel=1e-4)
    assert measure.tone_amplitude(T, y, 15e6, 0.0, 600e-9) == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("window", [(0.0, 190e-9), (0.0, 200e-9 * (1 + 1e-5)), (-200e-9, 0.0),
                                    (500e-9, 700e-9), (200e-9, 0.0)])
def test_tone_bad_window(window):
    with pytest.raises(ValueError):
        measure.tone_amplitude(T, tone(5e6, 0.2), 5e6, *window)


def test_tone_gain_sign():
    vin = tone(5e6, 0.05) + tone(40e6, 0.03)
    vout = 0.02 + tone(5e6, 0.9 * 0.05, -0.1) + tone(40e6, 0.9 * 0.7079 * 0.03, -1.6)
    assert measure.tone_gain_db(T, vin, vout, 5e6, 40e6, WINDOWS) == pytest.approx(-3.0, abs=1e-3)
    assert measure.tone_gain_db(T, vout, vin, 5e6, 40e6, WINDOWS) == pytest.approx(3.0, abs=1e-3)


def test_tone_gain_mean_of_db():
    # Step the 40 MHz output amplitude at a window edge, where the tone crosses zero
    vin = tone(5e6, 0.05) + tone(40e6, 0.05)
    scale = np.where(T < 200e-9, 10 ** (-3 / 20), 10 ** (-1 / 20))
    vout = tone(5e6, 0.05) + scale * tone(40e6, 0.05)
    gain = measure.tone_gain_db(T, vin, vout, 5e6, 40e6, WINDOWS[:2])
    assert gain == pytest.approx(-2.0, abs=1e-3)


def test_tone_gain_missing_tone():
    with pytest.raises(ValueError):
        measure.tone_gain_db(T, tone(5e6, 0.05), tone(5e6, 0.05), 5e6, 40e6, WINDOWS)
    with pytest.raises(ValueError):
        measure.tone_gain_db(T, tone(5e6, 0.05), tone(5e6, 0.05), 5e6, 40e6, [])


def test_hd3_cubic():
    amplitude, a3 = 0.1, -0.5
    x = tone(5e6, amplitude)
    y = 0.01 + x + 0.3 * x**2 + a3 * x**3
    expected = 20 * math.log10(abs(a3) * amplitude**3 / 4 / (amplitude + 3 * a3 * amplitude**3 / 4))
    assert measure.hd3_dbc(T, y, 5e6, 0.0, 400e-9) == pytest.approx(expected, abs=0.01)


def test_hd3_bad_window():
    with pytest.raises(ValueError):
        measure.hd3_dbc(T, tone(5e6, 0.1), 5e6, 0.0, 300e-9)


# Edges and codes

TC = np.arange(0.0, 200e-9 + 5e-12, 10e-12)
CLOCK = pwl(TC, [(0.0, 0.0)] + [point for k in range(10) for point in [
    (20e-9 * k + 0.95e-9, 0.0), (20e-9 * k + 1.05e-9, 1.8),
    (20e-9 * k + 10.95e-9, 1.8), (20e-9 * k + 11.05e-9, 0.0)]] + [(200e-9, 0.0)])


def test_rising_edges():
    edges = measure.rising_edges(TC, CLOCK, 0.9)
    np.testing.assert_allclose(edges, 20e-9 * np.arange(10) + 1e-9, rtol=0, atol=1e-13)


@pytest.mark.parametrize("t_start, t_event, count", [
    (0.0, 5e-9, 1), (0.5e-9, 11.5e-9, 1), (0.5e-9, 41.1e-9, 3), (0.5e-9, 40.9e-9, 2),
    (1.1e-9, 41.1e-9, 2), (0.0, 200e-9, 10)])
def test_cycles_to(t_start, t_event, count):
    assert measure.cycles_to(TC, CLOCK, t_start, t_event, 0.9) == count


def test_cycles_to_edge_ends():
    edges = measure.rising_edges(TC, CLOCK, 0.9)
    assert measure.cycles_to(TC, CLOCK, 0.0, edges[2], 0.9) == 3
    assert measure.cycles_to(TC, CLOCK, 0.0, np.nextafter(edges[2], 0.0), 0.9) == 2
    assert measure.cycles_to(TC, CLOCK, edges[0], edges[2], 0.9) == 2


def test_cycles_to_no_clock():
    with pytest.raises(ValueError, match="no rising edge"):
        measure.cycles_to(TC, np.zeros(TC.size), 0.0, 100e-9, 0.9)
    with pytest.raises(ValueError):
        measure.cycles_to(TC, CLOCK, 50e-9, 10e-9, 0.9)


def test_first_rise():
    done = bit_waveform(TC, [(0.0, 0), (77.3e-9, 1)])
    assert measure.first_rise(TC, done, 0.9, 10e-9) == pytest.approx(77.35e-9, abs=1e-13)
    with pytest.raises(ValueError, match="no rising"):
        measure.first_rise(TC, done, 0.9, 80e-9)
    with pytest.raises(ValueError, match="no rising"):
        measure.first_rise(TC, bit_waveform(TC, [(0.0, 1), (50e-9, 0)]), 0.9, 0.0)


def code_bits(t, steps, skew=0.2e-9):
    # Build five bit waveforms from (time, code) steps, bit k switching k*skew late
    bits = []
    for position in range(5):
        shift = 4 - position
        changes = [(time + position * skew, (code >> shift) & 1) for time, code in steps]
        changes[0] = (t[0], changes[0][1])
        bits.append(bit_waveform(t, changes))
    return bits


def test_code_moves():
    steps = [(0.0, 16), (30e-9, 24), (60e-9, 20), (90e-9, 22), (120e-9, 23)]
    bits = code_bits(TC, steps)
    assert measure.code_moves(TC, bits, 0.0, 0.9) == 4
    assert measure.code_moves(TC, bits, 75e-9, 0.9) == 2
    assert measure.code_moves(TC, bits, 150e-9, 0.9) == 0


def test_code_moves_glitch():
    steps = [(0.0, 16), (30e-9, 24), (60e-9, 16), (60.5e-9, 24), (100e-9, 8), (102e-9, 24)]
    bits = code_bits(TC, steps, skew=0.0)
    assert measure.code_moves(TC, bits, 0.0, 0.9) == 3
    assert measure.code_moves(TC, bits, 0.0, 0.9, min_width=3e-9) == 1


def test_code_moves_record_ends():
    # A short code at either end of the record is kept, since it is never seen to end
    bits = code_bits(TC, [(0.0, 16), (0.3e-9, 24), (TC[-1] - 0.5e-9, 8)], skew=0.0)
    assert measure.code_moves(TC, bits, 0.0, 0.9) == 2
    assert measure.code_moves(TC, bits, 1e-9, 0.9) == 1


def test_code_moves_garbled():
    bits = code_bits(TC, [(0.0, 16)])
    with pytest.raises(ValueError):
        measure.code_moves(TC, [], 0.0, 0.9)
    with pytest.raises(ValueError):
        measure.code_moves(TC, 5, 0.0, 0.9)
    with pytest.raises(ValueError):
        measure.code_moves(TC, bits[:4] + [bits[4][:-1]], 0.0, 0.9)
    with pytest.raises(ValueError):
        measure.code_moves(TC, bits, 300e-9, 0.9)


# Power

def test_power():
    t = uneven_grid(400e-9, 50e-12, seed=2)
    supply = 1.8 + 0.1 * np.sin(2 * np.pi * 10e6 * t)
    current = 1e-3 + 0.2e-3 * np.sin(2 * np.pi * 10e6 * t)
    assert measure.mean_power_mw(t, supply, current, 100e-9, 300e-9) == pytest.approx(1.81, rel=1e-5)
    ramp = 1e-3 * t / 400e-9
    assert measure.mean_power_mw(t, np.full(t.size, 1.8), ramp, 0.0, 400e-9) == pytest.approx(0.9, rel=1e-9)
    assert measure.mean_power_mw(t, np.full(t.size, 1.8), ramp, 100e-9, 150e-9) == pytest.approx(
        1.8 * 0.3125, rel=1e-9)


def test_power_sign_and_window():
    t = uneven_grid(400e-9, 50e-12, seed=2)
    with pytest.raises(ValueError, match="negative"):
        measure.mean_power_mw(t, np.full(t.size, 1.8), np.full(t.size, -1e-3), 0.0, 400e-9)
    with pytest.raises(ValueError, match="outside the record"):
        measure.mean_power_mw(t, np.full(t.size, 1.8), np.full(t.size, 1e-3), 0.0, 500e-9)


# Garbled arrays

NAN = np.array([0.0, 1.0, np.nan, 3.0])
FOUR = np.arange(4.0)
FREQ = np.array([1e5, 1e6, 1e7, 1e8])


@pytest.mark.parametrize("call", [
    lambda: measure.cutoff_hz([], []),
    lambda: measure.cutoff_hz(FREQ, NAN),
    lambda: measure.cutoff_hz(FREQ, [1.0, 0.5, 0.1]),
    lambda: measure.cutoff_hz(FREQ[::-1], [1.0, 0.5, 0.2, 0.1]),
    lambda: measure.cutoff_hz(FREQ, [1.0, 0.5, 0.0, -0.1]),
    lambda: measure.butterworth_error_db(FREQ, [1.0, 0.9, 0.8, 0.75]),
    lambda: measure.butterworth_error_db(FREQ, [1.0, 0.9, 0.5, 0.1], order=0),
    lambda: measure.max_gain_db([], [], 1e6),
    lambda: measure.max_gain_db(FREQ, NAN, 1e6),
    lambda: measure.max_gain_db(FREQ, [0.1, 0.2], 1e6),
    lambda: measure.max_gain_db(FREQ, [0.1] * 4, float("nan")),
    lambda: measure.integrate_noise_uvrms([], [], 1e5, 1e8),
    lambda: measure.integrate_noise_uvrms(FREQ, NAN, 1e5, 1e8),
    lambda: measure.integrate_noise_uvrms(FREQ, [1e-9] * 3, 1e5, 1e8),
    lambda: measure.integrate_noise_uvrms(FREQ, [1e-9, -1e-9, 1e-9, 1e-9], 1e5, 1e8),
    lambda: measure.tone_amplitude([], [], 5e6, 0.0, 200e-9),
    lambda: measure.tone_amplitude(T, np.where(T > 100e-9, np.nan, 0.0), 5e6, 0.0, 200e-9),
    lambda: measure.tone_amplitude(T, T[:-1], 5e6, 0.0, 200e-9),
    lambda: measure.tone_amplitude(T[::-1], T, 5e6, 0.0, 200e-9),
    lambda: measure.tone_amplitude(T, T, 0.0, 0.0, 200e-9),
    lambda: measure.tone_gain_db(T, T, T[:-1], 5e6, 40e6, WINDOWS),
    lambda: measure.tone_gain_db(T, T, T, 5e6, 40e6, [200e-9]),
    lambda: measure.hd3_dbc(T, np.zeros(T.size), 5e6, 0.0, 200e-9),
    lambda: measure.rising_edges([], [], 0.9),
    lambda: measure.rising_edges(FOUR, NAN, 0.9),
    lambda: measure.rising_edges(FOUR, FOUR[:3], 0.9),
    lambda: measure.rising_edges(FOUR[::-1], FOUR, 0.9),
    lambda: measure.cycles_to(TC, CLOCK, 0.0, 300e-9, 0.9),
    lambda: measure.first_rise(FOUR, FOUR, float("nan"), 0.0),
    lambda: measure.mean_power_mw([], [], [], 0.0, 1.0),
    lambda: measure.mean_power_mw(FOUR, FOUR, NAN, 0.0, 3.0),
    lambda: measure.mean_power_mw(FOUR, FOUR, FOUR[:3], 0.0, 3.0),
    lambda: measure.mean_power_mw(FOUR, FOUR, FOUR, 2.0, 1.0),
])
def test_garbled(call):
    with pytest.raises(ValueError):
        call()
