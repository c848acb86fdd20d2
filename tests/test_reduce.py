# Parallel finger reduction

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("reduce", Path(__file__).resolve().parent.parent / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

HEAD = [".subckt cell a b g vss"]
END = [".ends cell"]


def finger(name, drain, gate, source, w=4, l=0.5, ad=0.72, ps=4.36, model="sky130_fd_pr__nfet_01v8"):
    return f"{name} {drain} {gate} {source} vss {model} ad={ad} pd={ps} as={ad} ps={ps} w={w} l={l}"


def transistors(lines):
    return [line for line in lines if line.startswith("X") and "fet" in line]


def test_two_fingers_become_one_device_with_summed_sizes():
    out = reduce.reduce(HEAD + [finger("X0", "a", "g", "b"), finger("X1", "a", "g", "b", ad=0.5)] + END)
    (device,) = transistors(out)
    assert device.startswith("X0 a g b vss sky130_fd_pr__nfet_01v8 ")
    assert "w=8 " in device and "nf=2 " in device and "l=0.5 " in device
    assert "ad=1.22 " in device and "ps=8.72" in device


def test_swapped_drain_and_source_still_merge():
    out = reduce.reduce(HEAD + [finger("X0", "a", "g", "b"), finger("X1", "b", "g", "a")] + END)
    assert len(transistors(out)) == 1


def test_other_gate_length_or_model_stays_apart():
    lines = [finger("X0", "a", "g", "b"), finger("X1", "a", "b", "b"), finger("X2", "a", "g", "b", l=1),
             finger("X3", "a", "g", "b", model="sky130_fd_pr__nfet_01v8_lvt")]
    assert len(transistors(reduce.reduce(HEAD + lines + END))) == 4


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    cap = "C0 a vss 1.5e-15"
    out = reduce.reduce(HEAD + [finger("X0", "vss", "vss", "vss"), cap, finger("X1", "a", "g", "b")] + END)
    assert len(transistors(out)) == 1 and cap in out
    assert out[-1] == ".ends cell"


def test_garbled_transistor_fails():
    with pytest.raises(reduce.NetlistError, match="unparsed"):
        reduce.reduce(HEAD + ["X0 a g sky130_fd_pr__nfet_01v8 w=4 l=0.5"] + END)


def test_missing_size_fails():
    with pytest.raises(reduce.NetlistError, match="parameters"):
        reduce.reduce(HEAD + ["X0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1"] + END)


def test_missing_ends_fails():
    with pytest.raises(reduce.NetlistError, match="ends"):
        reduce.reduce(HEAD + [finger("X0", "a", "g", "b")])
