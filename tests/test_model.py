# Tests of the filter model's arithmetic

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from soutra import model

CASES = Path(__file__).resolve().parent / "cases"
GM = 355e-6
C1 = 1e-12
C2 = 2e-12


def ideal(gm=GM, go=0.0, delay=0.0):
    return model.Transconductor(gm=gm, go=go, delay=delay, c_out=0.0, c_in=0.0)


def caps(c1=C1, c2=C2):
    return model.Capacitors(c1, c2, 0.0, 0.0)


# Two-integrator loop

def test_butterworth_loop_cutoff_and_q():
    # gm / sqrt(C1 C2) / 2 pi and Q = sqrt(C1 / C2) for ideal transconductors
    f0, q = model.second_order(ideal(), caps())
    assert f0 == pytest.approx(GM / math.sqrt(C1 * C2) / (2 * math.pi), rel=1e-9)
    assert q == pytest.approx(math.sqrt(0.5), rel=1e-9)
    assert model.cutoff_hz(ideal(), caps()) == pytest.approx(39.951e6, rel=1e-4)
    assert abs(model.response(model.DC_HZ, ideal(), caps())) == pytest.approx(1.0, abs=1e-9)


def test_cutoff_follows_gm_and_capacitor_ratio():
    assert model.cutoff_hz(ideal(gm=2 * GM), caps()) == pytest.approx(2 * 39.951e6, rel=1e-4)
    # swapping the capacitors gives Q = 1.414, whose -3 dB point lies sqrt(2) f0 up
    f0, q = model.second_order(ideal(), caps(C2, C1))
    assert q == pytest.approx(math.sqrt(2), rel=1e-9)
    assert model.cutoff_hz(ideal(), caps(C2, C1)) / f0 == pytest.approx(math.sqrt(2), rel=1e-4)


def test_finite_gain_lowers_dc_gain_and_cutoff():
    # A0 = 100: H(0) = gm^2 / (gm^2 + gm go + 3 go^2)
    loaded = ideal(go=GM / 100)
    assert abs(model.response(model.DC_HZ, loaded, caps())) == pytest.approx(1 / 1.0103, rel=1e-6)
    assert model.cutoff_hz(loaded, caps()) < model.cutoff_hz(ideal(), caps())


def test_excess_phase_raises_q():
    # With C2 = 2 C1, Q rises by the phase at f0 over sqrt(2), in radians, to first order.
    f0, _ = model.second_order(ideal(), caps())
    phase = math.radians(0.5)
    _, q = model.second_order(ideal(delay=phase / (2 * math.pi * f0)), caps())
    assert q / math.sqrt(0.5) - 1 == pytest.approx(phase / math.sqrt(2), rel=0.02)
    assert model.cutoff_hz(ideal(delay=phase / (2 * math.pi * f0)), caps()) > model.cutoff_hz(ideal(), caps())


# Distortion and noise

def test_hd3_matches_a_transient_of_the_cubic_loop():
    g3 = -3e-4
    freq = 5e6
    h = abs(model.response(freq, ideal(), caps()))
    amplitude = 0.1 / h

    def current(u):
        return GM * u + g3 * u ** 3

    def nodes(t, v):
        vin = amplitude * math.sin(2 * math.pi * freq * t)
        return [(-current(vin) - current(v[0]) + current(v[1])) / C1, -current(v[0]) / C2]

    period = 1 / freq
    times = np.linspace(10 * period, 12 * period, 4096, endpoint=False)
    solution = integrate.solve_ivp(nodes, (0, 12 * period), [0.0, 0.0], t_eval=times, rtol=1e-11, atol=1e-15, first_step=1e-11,
                                   method="DOP853")
    out = solution.y[1]
    first = abs(np.sum(out * np.exp(-2j * math.pi * freq * times)))
    third = abs(np.sum(out * np.exp(-6j * math.pi * freq * times)))
    assert model.hd3_dbc(ideal(), caps(), g3, freq=freq) == pytest.approx(20 * math.log10(third / first), abs=0.3)


def test_white_noise_matches_the_closed_form():
    # Three OTAs on node 1 give 3 pi f0 Q / 2 and the one on node 2 gives (1 + Q^2) pi f0 Q / 2, times S / gm^2.
    psd = 1e-23
    freq = np.logspace(0, 12, 6001)
    f0, q = model.second_order(ideal(), caps())
    expected = math.sqrt(psd / GM ** 2 * math.pi * f0 * q * (3 + 1 + q ** 2) / 2) * 1e6
    found = model.output_noise_uvrms(ideal(), caps(), freq, np.full(freq.size, psd), 27.0, band=(1.0, 1e12),
                                     source_ohms=0.0)
    assert found == pytest.approx(expected, rel=2e-3)


def test_source_resistors_add_their_thermal_noise():
    freq = np.logspace(0, 12, 6001)
    f0, q = model.second_order(ideal(), caps())
    expected = math.sqrt(4 * model.BOLTZMANN * 300.0 * 100.0 * math.pi * f0 * q / 2) * 1e6
    found = model.output_noise_uvrms(ideal(), caps(), freq, np.zeros(freq.size), 300.0 - 273.15, band=(1.0, 1e12))
    assert found == pytest.approx(expected, rel=2e-3)


def test_cubic_fit_recovers_its_coefficients():
    vd = np.linspace(-0.2, 0.2, 81)
    g1, g3 = model.fit_cubic(vd, 3.5e-4 * vd - 3e-4 * vd ** 3 + 2e-6 * vd ** 2)
    assert g1 == pytest.approx(3.5e-4, rel=1e-9)
    assert g3 == pytest.approx(-3e-4, rel=1e-6)


def test_cubic_fit_refuses_a_falling_or_short_sweep():
    vd = np.linspace(-0.2, 0.2, 81)
    with pytest.raises(model.ModelError):
        model.fit_cubic(vd, -3.5e-4 * vd)
    with pytest.raises(model.ModelError):
        model.fit_cubic(vd[:5], 3.5e-4 * vd[:5])


# Capacitors

def test_unit_plate_follows_the_kit_formula():
    assert model.unit_plate_f(2e-15, 0.15e-6, 4.5, 4.5) == pytest.approx(43.245e-15, rel=1e-9)
    assert model.unit_plate_f(2.23e-15, 0.245e-6, 4.5, 4.5) == pytest.approx(2.23e-15 * 4.745 ** 2, rel=1e-9)


def test_filter_nodes_count_the_project_plates():
    nodes = model.FilterNodes.from_project()
    plate = model.unit_plate_f(2e-15, 0.15e-6, 4.5, 4.5)
    found = model.node_capacitors(nodes, 2e-15, 0.15e-6, c_out=4 * plate, c_in=0.0)
    assert found.c1_mim == pytest.approx(13 * plate, rel=1e-9)
    assert found.c2_mim == pytest.approx(35 * plate, rel=1e-9)
    assert found.c1 == pytest.approx(13 * plate + 10e-15, rel=1e-9)
    assert found.c2 == pytest.approx(35 * plate + 10e-15 + model.SAMPLER_F, rel=1e-9)


# Search

def test_search_lands_below_the_crossing():
    assert model.search(lambda code: code > 16.5) == 16
    assert model.search(lambda code: code > 16.0) == 16
    assert model.search(lambda code: code > 15.99) == 15
    assert model.search(lambda code: code > 40) == 31
    assert model.search(lambda code: code > -1) == 0


def test_search_tries_midscale_first():
    tried = []
    model.search(lambda code: tried.append(code) or code > 9.5)
    assert tried == [16, 8, 12, 10, 9]


# cell weights in units, rounded, of the first trim of ip/dac.py (the present trim differs by a few %)
SYNTHETIC_CELLS = {
    (0,): 0.75, (1,): 1.51, (2,): 3.09, (3,): 6.49, (4,): 14.23,
    (1, 0): 0.04, (2, 0): 0.07, (3, 0): 0.12, (4, 0): 0.32, (2, 1): 0.11, (3, 1): 0.29, (4, 1): 0.61,
    (3, 2): 0.59, (4, 2): 1.30, (4, 3): 2.68,
    (4, 1, 0): 0.01, (3, 2, 0): 0.01, (4, 2, 0): 0.01, (4, 3, 0): 0.06, (3, 2, 1): 0.01, (4, 2, 1): 0.06,
    (4, 3, 1): 0.10, (4, 3, 2): 0.22,
}


def synthetic_gm(bit3_units=SYNTHETIC_CELLS[(3,)]):
    cells = dict(SYNTHETIC_CELLS)
    cells[(3,)] = bit3_units
    units = []
    for code in range(model.CODES):
        bits = model.bits_of(code)
        units.append(56.37 + sum(weight for cell, weight in cells.items() if all(bits[bit] for bit in cell)))
    units = np.array(units)
    return 1e-6 * (0.0078 * units ** 2 + 6.48 * units - 159.8)


def test_model_knows_the_dac_cells():
    netlist = (model.ROOT / "ip" / "dac.spice").read_text()
    names = re.findall(r"^xmut(\d+) ", netlist, re.MULTILINE)
    assert names == ["".join(str(bit) for bit in cell) for cell in model.DAC_CELLS]
    assert set(model.DAC_CELLS) == set(SYNTHETIC_CELLS)


def test_code_curve_fit_and_search_on_a_monotonic_curve():
    gm = synthetic_gm()
    curve = model.fit_code_curve(gm)
    assert curve.residual < 1e-10
    count, misses, steps, falls = model.check_codes(curve)
    assert count == 31 * 10 + 3
    assert misses == [] and falls == []
    assert steps.min() > 2.0 and steps.max() < 3.0


def test_code_curve_shows_a_short_binary_cell():
    # bit 3 built with bit 2's size: code 8 falls below code 7
    curve = model.fit_code_curve(synthetic_gm(bit3_units=SYNTHETIC_CELLS[(2,)]))
    count, misses, steps, falls = model.check_codes(curve)
    assert falls == [7, 23] and steps[7] < 0


def test_fractional_code_of_a_target():
    table = np.arange(32) * 2.0 + 10
    assert model.code_for(table, 43.0) == pytest.approx(16.5)
    assert model.code_for(table, 8.0) == pytest.approx(-1.0)
    assert model.code_for(table, 74.0) == pytest.approx(32.0)


# Inputs

def test_tuning_sweep_reads_a_whole_sweep(tmp_path):
    rows = ["mim 2E-15 1.5E-07"]
    for code in range(model.CODES):
        rows.append(f"row {code} 0.9 {2.3e-4 + code * 7e-6} 1e-9 {2.3e-4 + code * 7e-6} -1e-6 0 3.7e-7 0 1.47e-5 "
                    f"8e-7 1.8e-6 7.5e-7 7.2e-5")
    rows.append("end")
    path = tmp_path / "tuning.txt"
    path.write_text("\n".join(rows) + "\n")
    sweep = model.read_tuning(path)
    ota = model.transconductor(sweep, 3)
    assert ota.gm == pytest.approx(2.51e-4)
    assert ota.c_out == pytest.approx(7.2e-5 / (2 * math.pi * 40e6))
    assert ota.excess_phase_deg() == pytest.approx(math.degrees(1e-6 / 2.51e-4), rel=1e-3)


@pytest.mark.parametrize("name", ["model_tuning_empty.txt", "model_tuning_short.txt", "model_tuning_garbled.txt"])
def test_tuning_sweep_refuses_a_broken_file(name):
    with pytest.raises(model.ModelError):
        model.read_tuning(CASES / name)


def test_tuning_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_tuning(tmp_path / "tuning.txt")


def test_search_rows_replay_the_search():
    trials, held = model.read_search(CASES / "model_search.txt", 1.8)
    assert held == 16
    assert [trial["code"] for trial in trials] == [16, 24, 20, 18, 17]
    assert model.share_ratio(trials) == pytest.approx(0.057 / 0.0832, rel=1e-6)


@pytest.mark.parametrize("name", ["model_search_replay.txt", "model_search_failed.txt", "model_search_short.txt"])
def test_search_rows_refuse_a_broken_file(name):
    with pytest.raises(model.ModelError):
        model.read_search(CASES / name, 1.8)
