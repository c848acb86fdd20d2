# Whole-circuit calibration bench

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from soutra import decks, measure
from soutra.decks import BenchError, say

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "calibrate"
LOGIC = ROOT / "build" / "cosim" / "soutra_cal_cosim.so"

PERIOD = 20e-9
RELEASE = 5e-9
STOP = 100 * PERIOD
MAX_STEP = 0.1e-9
WINDOW = 200e-9
SETTLE_AFTER_DONE = 100e-9
HD_FREQUENCY = 5e6
HD_OUTPUT_VPPD = 0.2
HD_SETTLE = 2 / HD_FREQUENCY
HD_PERIODS = 2
NOISE_BAND = (100e3, 100e6)
CM_BAND = 100e6

# The comparator's input device, the last schematic block of the analog top, shows the mismatch draw
# of a deck; the drawn integrator's devices are renamed by extraction.
DRAW = re.compile(r"@m\.xdut\.xcomparator\.xm1\.\w+\[delvto\]\s*=\s*(\S+)")

DRAWS = {}


def fill(template, values):
    return decks.fill(DECKS, template, values)


def run_ngspice(folder, name, deck):
    """Run one deck in the bench folder; returns its CPU seconds and records its draw in DRAWS."""
    text, seconds = decks.run_ngspice(folder, name, deck)
    if not (draw := DRAW.search(text)):
        raise BenchError(f"{name}.sp printed no threshold shift of the comparator input; see {folder / name}.log")
    say(f"{name}: ngspice took {seconds:.1f} s of CPU; comparator input threshold shift {float(draw[1]) * 1e3:.4f} mV")
    DRAWS[name] = float(draw[1])
    return seconds


def read_columns(path, names):
    """wrdata text: a scale column before every vector."""
    table = measure.read_wrdata(path, names)
    return table.pop("scale"), table


def decode(bits, vdd):
    return sum(int(level > vdd / 2) << (len(bits) - 1 - k) for k, level in enumerate(bits))


def transient(folder, common, vdd):
    deck = fill("tran.sp", common | {"RELEASE": f"{RELEASE:g}", "RELEASE_END": f"{RELEASE + 0.2e-9:g}",
                                      "STOP": f"{STOP:g}", "MAXSTEP": f"{MAX_STEP:g}"})
    cpu = run_ngspice(folder, "tran", deck)
    names = ["pinp", "pinn", "outp", "outn", "clk", "rst_n", "done", "code4", "code3", "code2", "code1", "code0", "isupply", "vdd"]
    time, wave = read_columns(folder / "tran.txt", names)

    released = measure.first_rise(time, wave["rst_n"], vdd / 2, 0.0)
    t_done = measure.first_rise(time, wave["done"], vdd / 2, released)
    cycles = measure.cycles_to(time, wave["clk"], released, t_done, vdd / 2)
    bits = [wave[f"code{k}"] for k in range(4, -1, -1)]
    moves = measure.code_moves(time, bits, t_done + 2e-9, vdd / 2)
    code = decode([bit[-1] for bit in bits], vdd)

    first = math.ceil((t_done + SETTLE_AFTER_DONE) / WINDOW - 1e-9) * WINDOW
    windows = [(start, start + WINDOW) for start in np.arange(first, STOP - WINDOW / 2, WINDOW) if start + WINDOW <= STOP + 1e-12]
    if not windows:
        raise BenchError(f"done at {t_done * 1e9:.1f} ns leaves no whole {WINDOW * 1e9:.0f} ns window before {STOP * 1e9:.0f} ns")
    vin = wave["pinp"] - wave["pinn"]
    vout = wave["outp"] - wave["outn"]
    tone_db = measure.tone_gain_db(time, vin, vout, 5e6, 40e6, windows)
    power = measure.mean_power_mw(time, wave["vdd"], -wave["isupply"], windows[0][0], windows[-1][1])
    say(f"transient: released at {released * 1e9:.2f} ns, done at {t_done * 1e9:.2f} ns, code {code}, "
        f"{len(windows)} windows from {windows[0][0] * 1e9:.0f} ns")
    return {"done_cycles": cycles, "code_moves": moves, "code": code, "fc_tone_db": tone_db, "power_mw": power}, cpu


def bits_of(code, vdd):
    return {f"C{k}": f"{vdd if code >> k & 1 else 0}" for k in range(5)}


def response(folder, common, code, vdd):
    cpu = run_ngspice(folder, "response", fill("response.sp", common | bits_of(code, vdd)))
    figures = {}
    freq, gain = read_columns(folder / "ac_diff.txt", ["gain"])
    gain = gain["gain"]
    fc = measure.cutoff_hz(freq, gain)
    figures["fc_mhz"] = fc / 1e6
    figures["mag_err_db"] = measure.butterworth_error_db(freq, gain)
    figures["gain_5mhz"] = float(np.interp(math.log(HD_FREQUENCY), np.log(freq), gain))
    freq_cm, gain_cm = read_columns(folder / "ac_cm.txt", ["gain"])
    figures["cm_gain_db"] = measure.max_gain_db(freq_cm, gain_cm["gain"], CM_BAND)
    freq_mid, gain_mid = read_columns(folder / "ac_mid.txt", ["gain"])
    figures["fc_mid_mhz"] = measure.cutoff_hz(freq_mid, gain_mid["gain"]) / 1e6
    return figures, cpu


def distortion(folder, common, code, vdd, gain_5mhz):
    # Sets the input so that the output carries 200 mVppd at 5 MHz.
    amplitude = HD_OUTPUT_VPPD / 2 / gain_5mhz / 2
    stop = HD_SETTLE + HD_PERIODS / HD_FREQUENCY
    deck = fill("distortion.sp", common | bits_of(code, vdd) | {
        "HD_AMPLITUDE": f"{amplitude:.6g}", "HD_AMPLITUDE_NEG": f"{-amplitude:.6g}", "HD_STOP": f"{stop:g}", "MAXSTEP": f"{MAX_STEP:g}"})
    cpu = run_ngspice(folder, "distortion", deck)
    time, wave = read_columns(folder / "hd.txt", ["pinp", "pinn", "outp", "outn"])
    vout = wave["outp"] - wave["outn"]
    swing = 2 * measure.tone_amplitude(time, vout, HD_FREQUENCY, HD_SETTLE, stop)
    say(f"distortion: output {swing * 1e3:.1f} mVppd at 5 MHz")
    return {"hd3_dbc": measure.hd3_dbc(time, vout, HD_FREQUENCY, HD_SETTLE, stop), "hd_out_mvppd": swing * 1e3}, cpu


def noise(folder, common, code, vdd):
    cpu = run_ngspice(folder, "noise", fill("noise.sp", common | bits_of(code, vdd)))
    freq, density = read_columns(folder / "noise.txt", ["density"])
    say("noise: an estimate from .noise at the held code, with the clock stopped")
    return {"noise_uvrms": measure.integrate_noise_uvrms(freq, density["density"], *NOISE_BAND)}, cpu


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    say(f"calibrate at {os.environ.get('SIGNOFF_CORNER', '?')}, sample {os.environ.get('SIGNOFF_SEED') or 'none'}, vdd {vdd} V")
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing: run make first")
    link = folder / "logic.so"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT, "VDD": vdd}

    figures, cpu = transient(folder, common, vdd)
    code = figures["code"]
    more, seconds = response(folder, common, code, vdd)
    figures |= more
    cpu += seconds
    more, seconds = distortion(folder, common, code, vdd, figures["gain_5mhz"])
    figures |= more
    cpu += seconds
    more, seconds = noise(folder, common, code, vdd)
    figures |= more
    cpu += seconds
    figures["cpu_s"] = cpu

    # Every deck must have drawn the same mismatch as the transient.
    if len(set(DRAWS.values())) != 1:
        raise BenchError(f"the decks drew different mismatch: {DRAWS}")
    figures["comparator_shift_mv"] = DRAWS["tran"] * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"calibrate failed: {error}", file=sys.stderr)
        sys.exit(1)
