#!/usr/bin/env python3
# Calibration logic benches in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "soutra_cal.sv"
TIMEOUT_S = 600

# bench name, its sources and the figure that it prints
BENCHES = [
    ("search", ["soutra_cal_tb.sv", "replica_model.sv"], "failures"),
    ("reset", ["soutra_cal_reset_tb.sv"], "unknowns"),
]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def figure(text, name):
    """The count that a bench prints once as 'name = N'."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]!r}")
    return int(values[0])


def is_figure(line, name):
    match = FIGURE_LINE.match(line)
    return bool(match) and match.group(1) == name


def run_bench(name, sources, figure_name, work):
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)

    # compile the bench with the logic
    print(f"compiling the {name} bench", flush=True)
    command = ["iverilog", "-g2012", "-o", str(image), *(str(HERE / source) for source in sources), str(RTL)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    # run it, passing its progress on
    # The figure line is held back and printed once the run has ended cleanly.
    print(f"running the {name} bench", flush=True)
    process = subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, cwd=work)
    timer = threading.Timer(TIMEOUT_S, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if not is_figure(line, figure_name):
                print(line, end="", flush=True)
        returncode = process.wait()
    finally:
        timer.cancel()
    output = "".join(lines)
    (work / f"{name}.log").write_text(output)
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    return figure(output, figure_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the calibration logic's bench and reset test in Icarus.")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a figure is above 0 too")
    args = parser.parse_args(argv)

    # check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}")
            return 1
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(version[0] if version else "iverilog gave no version", flush=True)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    # run both benches
    status = 0
    results = {}
    for name, sources, figure_name in BENCHES:
        try:
            results[figure_name] = run_bench(name, sources, figure_name, work)
        except BenchError as error:
            print(f"the {name} bench failed to run: {error}")
            status = 1

    # report the figures
    for figure_name, value in results.items():
        print(f"{figure_name} = {value}")
    if args.strict and any(results.values()):
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
