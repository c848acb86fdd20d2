# Datasheet plots from one calibrate run

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from soutra import measure


def gain_plot(curves, out, title, xlim, ylim):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for path, name, width in curves:
        table = measure.read_wrdata(path, ["gain"])
        axis.semilogx(table["scale"], 20 * np.log10(table["gain"]), lw=width, label=name)
    freq = np.logspace(5, 9, 400)
    axis.semilogx(freq, -10 * np.log10(1 + (freq / 40e6) ** 4), "k:", label="Butterworth, 40 MHz")
    axis.set_xlim(*xlim)
    axis.set_ylim(*ylim)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def response(folder, out, label):
    curves = [(folder / f"{name}.txt", title, 1.5)
              for name, title in (("ac_diff", "held code"), ("ac_mid", "code 16"), ("ac_cm", "common mode, held code"))]
    gain_plot(curves, out, f"Soutra response, {label}", (1e5, 1e9), (-80, 5))


def corners(folder, out, label):
    runs = sorted(path for path in folder.iterdir() if (path / "ac_diff.txt").exists() and "_sample_" not in path.name)
    if not runs:
        raise SystemExit(f"{folder}: no corner folder holds ac_diff.txt")
    curves = [(run / "ac_diff.txt", run.name, 0.9) for run in runs]
    gain_plot(curves, out, f"Soutra response at the held code, every corner, {label}", (1e6, 3e8), (-40, 3))


def calibration(folder, out, label, vdd):
    names = ["pinp", "pinn", "outp", "outn", "clk", "rst_n", "done", "code4", "code3", "code2", "code1", "code0", "isupply", "vdd"]
    table = measure.read_wrdata(folder / "tran.txt", names)
    time = table["scale"] * 1e9
    code = sum((table[f"code{k}"] > vdd / 2).astype(int) << k for k in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.step(time, code, where="post")
    top.plot(time, 31 * (table["done"] > vdd / 2), ":", label="done")
    top.set_ylabel("code")
    top.set_ylim(-1, 32)
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Soutra calibration, {label}")
    bottom.plot(time, (table["pinp"] - table["pinn"]) * 1e3, lw=0.6, label="input")
    bottom.plot(time, (table["outp"] - table["outn"]) * 1e3, lw=0.6, label="output")
    bottom.set_ylabel("differential (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a calibrate run folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--corners", type=Path, help="the calibrate bench's folder, one run folder a corner")
    args = parser.parse_args()
    response(args.folder, args.out / "response.png", args.label)
    calibration(args.folder, args.out / "calibration.png", args.label, args.vdd)
    if args.corners:
        corners(args.corners, args.out / "corners.png", args.label)


if __name__ == "__main__":
    main()
