# Model bench: the model against the transistors' own calibration

import math
import os
import sys
from pathlib import Path

import numpy as np

from soutra import decks, measure, model
from soutra.decks import BenchError, say

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"


def fill(template, values):
    return decks.fill(DECKS, template, values)


def run_ngspice(folder, name, deck):
    seconds = decks.run_ngspice(folder, name, deck)[1]
    say(f"{name}: ngspice took {seconds:.1f} s of CPU")
    return seconds


def code_levels(code, vdd):
    return {f"C{bit}": f"{vdd if level else 0}" for bit, level in enumerate(model.bits_of(code))}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(fit_only):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if os.environ.get("SIGNOFF_SEED"):
        raise BenchError("the model is fitted to nominal block simulations, so the bench runs no mismatch sample")
    say(f"model at {corner}, vdd {vdd} V, {temp:g} C")
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT}
    cpu = 0.0

    # fit the tuning line and the integrator over the codes
    cpu += run_ngspice(folder, "tuning", fill("tuning.sp", common))
    fitted = model.corner_from_folder(folder)
    curve = fitted.curve
    steps = curve.steps_pct()
    say(f"tuning: gm {curve.gm(0) * 1e6:.2f} to {curve.gm(model.CODES - 1) * 1e6:.2f} uS, fit residual "
        f"{curve.residual * 1e6:.3f} uS, steps {steps.min():.2f} to {steps.max():.2f}%")

    # model calibration
    cutoffs = fitted.cutoffs()
    target_code = model.code_for(cutoffs, model.TARGET_HZ)
    model_code = fitted.held_code()
    ota = fitted.ota(model_code)
    caps = fitted.capacitors(model_code)
    f0, q = model.second_order(ota, caps)
    ideal = model.ideal_cutoff_hz(ota, caps)
    say(f"model: 40 MHz at code {target_code:.3f}, held code {model_code} at {cutoffs[model_code] / 1e6:.3f} MHz; "
        f"C1 {caps.c1 * 1e12:.4f} pF ({caps.c1_mim * 1e12:.4f} MIM), C2 {caps.c2 * 1e12:.4f} pF "
        f"({caps.c2_mim * 1e12:.4f} MIM)")
    if fit_only:
        show({"min_step_pct": float(steps.min()), "fit_residual_us": curve.residual * 1e6,
              "model_target_code": target_code, "model_code": model_code, "model_fc_mhz": cutoffs[model_code] / 1e6,
              "cpu_s": cpu})
        return

    # fit the large-signal current and the noise at the model's held code
    cpu += run_ngspice(folder, "integrator", fill("integrator.sp", common | code_levels(model_code, vdd)))
    vd, current = model.read_current(folder / "current.txt")
    g1, g3 = model.fit_cubic(vd, current)
    freq, y21 = model.read_transfer(folder / "transfer.txt")
    noise_freq, inoise = model.read_noise(folder / "noise.txt")
    if noise_freq.size != freq.size or not np.allclose(noise_freq, freq, rtol=1e-6):
        raise BenchError("the noise and transfer sweeps have different frequencies")
    current_psd = inoise ** 2 * np.abs(y21) ** 2
    hd3 = model.hd3_dbc(ota, caps, g3)
    noise = model.output_noise_uvrms(ota, caps, freq, current_psd, temp)
    say(f"integrator: g1 {g1 * 1e6:.2f} uS against {ota.gm * 1e6:.2f} uS from the tuning fit, "
        f"g3 {g3 * 1e3:.4f} mA/V^3; noise current {math.sqrt(current_psd[np.argmin(np.abs(freq - 10e6))]) * 1e12:.3f} "
        f"pA/rtHz at 10 MHz")

    # transistors: the search, then the filter at the held code
    cpu += run_ngspice(folder, "search", fill("search.sp", common))
    trials, code = model.read_search(folder / "search.txt", vdd)
    for trial in trials:
        error = (trial["start"] - trial["stop"] - trial["threshold"]) / trial["threshold"] * 100
        say(f"search: code {trial['code']:2d} ramp {error:+.3f}% against the threshold, comparator "
            f"{trial['cmp']:.3f} V, {'cleared' if trial['cmp'] > vdd / 2 else 'kept'}")
    largest = max(trials, key=lambda trial: abs(trial["stop"]))
    share = largest["shared"] / largest["stop"]
    table = measure.read_wrdata(folder / "response.txt", ["gain"])
    fc = measure.cutoff_hz(table["scale"], table["gain"])
    fc_model = cutoffs[model_code]
    say(f"transistors: held code {code} at {fc / 1e6:.3f} MHz; the model gives {cutoffs[code] / 1e6:.3f} MHz there")

    figures = {
        "agreement_pct": abs(fc_model / fc - 1) * 100,
        "model_code": model_code,
        "model_fc_mhz": fc_model / 1e6,
        "code": code,
        "fc_mhz": fc / 1e6,
        "model_fc_at_code_mhz": cutoffs[code] / 1e6,
        "model_target_code": target_code,
        "model_f0_mhz": f0 / 1e6,
        "model_q": q,
        "model_shift_pct": (fc_model / ideal - 1) * 100,
        "model_dc_gain_db": ota.dc_gain_db,
        "model_excess_phase_deg": ota.excess_phase_deg(),
        "model_c1_pf": caps.c1 * 1e12,
        "model_c2_pf": caps.c2 * 1e12,
        "model_hd3_dbc": hd3,
        "model_noise_uvrms": noise,
        "min_step_pct": float(steps.min()),
        "fit_residual_us": curve.residual * 1e6,
        "share_ratio": share,
        "cpu_s": cpu,
    }
    show(figures)


if __name__ == "__main__":
    try:
        # --fit stops after the tuning fit, for the rows and faults that need only the code-to-gm curve
        main("--fit" in sys.argv[1:])
    except (BenchError, model.ModelError, ValueError, OSError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
