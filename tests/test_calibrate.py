# Calibrate bench helpers

import pytest

from soutra import calibrate


def test_decode_reads_msb_first():
    assert calibrate.decode([1.8, 0.0, 0.0, 1.8, 1.8], 1.8) == 0b10011
    assert calibrate.decode([1.8, 1.8, 0.0, 0.0, 1.8], 1.8) == 0b11001


def test_decode_threshold_is_half_supply():
    assert calibrate.decode([0.95, 0.85, 0.0, 0.0, 0.0], 1.8) == 0b10000


def test_bits_follow_the_code():
    bits = calibrate.bits_of(0b10010, 1.7)
    assert [bits[f"C{k}"] for k in range(4, -1, -1)] == ["1.7", "0", "0", "1.7", "0"]


def test_every_deck_fills_completely():
    common = {"HEADER": "h", "NETLIST": "n", "ROOT": "/r", "VDD": 1.8}
    code = calibrate.bits_of(16, 1.8)
    calibrate.fill("tran.sp", common | {"RELEASE": 1, "RELEASE_END": 2, "STOP": 3, "MAXSTEP": 4})
    calibrate.fill("response.sp", common | code)
    calibrate.fill("noise.sp", common | code)
    calibrate.fill("distortion.sp", common | code | {"HD_AMPLITUDE": 1, "HD_AMPLITUDE_NEG": -1, "HD_STOP": 1, "MAXSTEP": 1})


def test_missing_value_fails():
    with pytest.raises(calibrate.BenchError, match="no value"):
        calibrate.fill("tran.sp", {"HEADER": "h"})
