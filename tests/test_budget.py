# Tests of the mismatch budget and the yield's inputs

import math
from pathlib import Path

import numpy as np
import pytest

from soutra import budget, model
from soutra.decks import BenchError

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """* cells
.subckt replica vdd vss a b
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=2
xinv vdd vss a b replica_inv
.ends replica
.subckt ladder vdd vss a
xr1 a vss vss sky130_fd_pr__res_high_po w=2.85
+ l=2.27
.ends ladder
.subckt integrator vdd vss inp inn outp outn vref vtune vcn vcp vbn
X4 outn vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
.ends integrator
"""


# Device masks

def test_mask_silences_only_devices_outside_the_group():
    masked = budget.mask(NETLIST, {"replica"})
    lines = masked.split("\n")
    assert "xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=2" in lines
    assert "xr1 a vss vss sky130_fd_pr__res_high_po w=2.85 l=2.27 mult=1e6" in lines
    assert "X4 outn vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5 mult=1e6" in lines
    # subcircuit instances carry no mismatch of their own
    assert "xinv vdd vss a b replica_inv" in lines


def test_mask_replaces_an_existing_mult():
    masked = budget.mask(NETLIST, {"ladder"})
    assert "xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 mult=1e6" in masked.split("\n")
    assert "mult=2" not in masked


def test_mask_of_every_group_leaves_the_netlist_alone():
    assert budget.mask(NETLIST, None) == NETLIST


def test_every_group_names_a_known_cell():
    known = {"replica", "replica_inv", "replica_inv4", "replica_nand", "replica_tg", "replica_tgw", "replica_tgs",
             "replica_cmfb", "integrator", "cmfb", "filter", "cmservo", "ladder",
             "dac", "bias"}
    for name, cells in budget.GROUPS.items():
        assert cells is None or set(cells) <= known, name


def test_integrator_devices_by_role():
    assert budget.role("X61 vss vtune sp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5", "integrator") == "triode"
    assert budget.role("X12 sp inp dp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5", "integrator") == "input"
    assert budget.role("X48 xcmfb_tp outp xcmfb_m vss sky130_fd_pr__nfet_01v8_lvt w=8", "integrator") == "cmfb"
    assert budget.role("xmop m outp tp vss sky130_fd_pr__nfet_01v8_lvt w=8", "cmfb") == "cmfb"
    assert budget.role("X5 outp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w=24", "integrator") == "load"
    assert budget.role("X4 outn vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5", "integrator") == "caps"
    masked = budget.mask(NETLIST, {"integrator": {"input"}})
    assert "X4 outn vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5 mult=1e6" in masked


# Deck and figures

def test_circuit_drops_the_title_and_control_section():
    circuit = budget.circuit_of("Title\nv1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n")
    assert circuit == "v1 a 0 1"


def test_deck_without_control_section_fails():
    with pytest.raises(BenchError):
        budget.circuit_of("Title\nv1 a 0 1\n.end\n")


def test_figures_are_read_and_a_missing_or_garbled_one_fails():
    text = "fc_err_pct = 4.98\nramp_err_pct = 4.33\n"
    assert budget.read_figures(text, ["fc_err_pct", "ramp_err_pct"]) == {"fc_err_pct": 4.98, "ramp_err_pct": 4.33}
    with pytest.raises(BenchError):
        budget.read_figures(text, ["track_pct"])
    with pytest.raises(BenchError):
        budget.read_figures("track_pct = nan%\n", ["track_pct"])


# Budget table

def test_terms_and_their_root_sum_square():
    rows = budget.read_values(CASES / "budget_values.csv")
    assert budget.term(rows, "budget_filter", "sigma") == (1.2, 10)
    # a 3.464% step spread evenly gives a sigma of 1%
    assert budget.term(rows, "tuning_step", "uniform")[0] == pytest.approx(1.0, rel=1e-6)
    terms, total = budget.budget(rows)
    assert len(terms) == len(budget.TERMS)
    assert total == pytest.approx(math.sqrt(0.4 ** 2 + 0.3 ** 2 + 1.2 ** 2 + 1.0 ** 2), rel=1e-6)


def test_missing_row_or_corner_fails():
    rows = budget.read_values(CASES / "budget_values.csv")
    with pytest.raises(BenchError):
        budget.term(rows, "budget_nothing", "sigma")
    with pytest.raises(BenchError):
        budget.term(rows, "budget_filter", "sigma", corner="ss_hot")
    with pytest.raises(BenchError):
        budget.term(rows, "tuning_step", "uniform", corner="ff_cold")


def test_garbled_or_missing_values_fail():
    with pytest.raises(BenchError):
        budget.read_values(CASES / "budget_values_garbled.csv")
    with pytest.raises(BenchError):
        budget.read_values(CASES / "no_such_values.csv")


def test_whole_circuit_sigma_in_percent():
    rows = budget.read_values(CASES / "mismatch_values.csv")
    assert budget.spread_pct(rows) == (pytest.approx(1.35, rel=1e-6), 30)


def test_sigma_bounds_narrow_with_samples():
    low, high = budget.interval(1.0, 30)
    assert low == pytest.approx(1 - 1.645 / math.sqrt(58), rel=1e-9)
    assert high == pytest.approx(1 + 1.645 / math.sqrt(58), rel=1e-9)
    assert budget.interval(1.0, 10)[1] > high


def test_table_flags_a_root_sum_square_outside_the_bounds(tmp_path, capsys):
    # root-sum-square 1.640% against 1.35% measured over thirty samples: inside the bounds
    assert budget.table(CASES / "budget_values.csv", CASES / "mismatch_values.csv")
    narrow = tmp_path / "values.csv"
    narrow.write_text('row,where,value,unit,netlist\ncutoff_spread,"tt, sigma of 30 samples",0.3,MHz,schematic\n')
    assert not budget.table(CASES / "budget_values.csv", narrow)
    assert "does not lie" in capsys.readouterr().out


# Yield inputs

def test_yield_takes_every_sigma_term_but_the_truncation():
    spread = model.spread(CASES / "budget_values.csv")
    assert spread.common == pytest.approx(0.06)
    assert sorted(spread.terms.values(), reverse=True)[:3] == pytest.approx([0.012, 0.004, 0.003])
    assert len(spread.terms) == len(budget.TERMS) - 1


def test_transistor_cutoffs_from_the_calibrate_logs():
    cutoffs = model.transistor_cutoffs(CASES / "mismatch_logs")
    assert cutoffs == pytest.approx(np.array([39.5e6, 40.5e6, 41.5e6, 38.5e6]))


def test_garbled_or_missing_calibrate_logs_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.transistor_cutoffs(tmp_path)
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "command.log").write_text("fc_mhz = forty\n")
    with pytest.raises(model.ModelError):
        model.transistor_cutoffs(tmp_path)
    (sample / "command.log").write_text("fc_mhz = 40\nfc_mhz = 41\n")
    with pytest.raises(model.ModelError):
        model.transistor_cutoffs(tmp_path)


def test_yield_bounds_hold_the_fraction():
    low, high = model.yield_bounds(0.5, 100)
    assert low < 0.5 < high
    assert 0.5 - low == pytest.approx(high - 0.5, rel=1e-9)
    assert model.yield_bounds(1.0, 30)[1] == 1.0
    assert model.within(np.array([38.0e6, 39.5e6, 42.5e6]), 0.05) == pytest.approx(2 / 3)
