# Calibration logic through the OpenROAD flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sky130hd/soutra_cal/base"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The flow's own corners, Liberty, derate and extracted parasitics, on the routed design.
TIMING_TCL = """\
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
report_units
foreach corner $::env(CORNERS) {
  puts "slack $corner setup [worst_slack -corner $corner -max]"
  puts "slack $corner hold [worst_slack -corner $corner -min]"
}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
"""

# Violation counts and the metrics that hold them
VIOLATIONS = {
    "drc_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna_violations": ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    "slew_violations": ("6_report.json", "finish__timing__drv__max_slew"),
    "cap_violations": ("6_report.json", "finish__timing__drv__max_cap"),
    "fanout_violations": ("6_report.json", "finish__timing__drv__max_fanout"),
}


class FlowError(Exception):
    pass


# Read the worst slack of each corner and check, in ns, from the timing session's log
def read_slacks(text):
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("the timing log gives no time unit of 1ns")
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (setup|hold) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unparsed slack line: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"no timed path for {check} at {corner} ({value})")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack at {corner} given twice")
        slacks[corner, check] = slack
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"the timing log has no {check} slack at {corner}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


# Collect what check_setup printed, since any warning of it leaves a path untimed
def constraint_warnings(text):
    match = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.M | re.S)
    if not match:
        raise FlowError("the timing log has no complete check_setup section")
    return [line for line in match.group(1).splitlines() if line.strip()]


# Read the violation counts from the metrics of the route and finish stages
def read_violations(logs):
    counts = {}
    for name, (file, key) in VIOLATIONS.items():
        path = Path(logs) / file
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise FlowError(f"can't read {path}: {error}") from None
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
            raise FlowError(f"{path} has no count under {key} ({value!r})")
        counts[name] = int(value)
    return counts


def make(work, target, env, log, extra=()):
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", target, *extra]
    with open(log, "w") as out:
        status = subprocess.run(
            command, cwd=work, env=env, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT
        ).returncode
    if status:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise FlowError(f"make {target} exited with {status} (log {log})")


def flow_env():
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name) or not Path(env[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    # Yosys's abc hangs under a long TMPDIR, so the flow gets /tmp.
    env["TMPDIR"] = "/tmp"
    # Idle OpenMP threads spin by default, and on a shared machine eight of them made global
    # placement of this small block take a minute instead of a second.
    env["OMP_WAIT_POLICY"] = "passive"
    env.setdefault("NUM_CORES", str(len(os.sched_getaffinity(0))))
    return env


def main():
    start = time.monotonic()
    env = flow_env()
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"

    # start from an empty work folder
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    print(f"flow: work folder {work}, {env['NUM_CORES']} cores", flush=True)

    # run the stock flow stage by stage
    for stage in STAGES:
        begin = time.monotonic()
        print(f"flow: {stage}", flush=True)
        make(work, stage, env, work / f"{stage}.log")
        print(f"flow: {stage} done in {time.monotonic() - begin:.0f} s", flush=True)

    # time the routed design at both corners
    print("flow: timing the routed design", flush=True)
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    log = work / "timing.log"
    # The flow's run target pipes openroad through tee and loses its exit status, so a
    # missing line in the log is what fails this step.
    make(work, "run", env, log, [f"RUN_SCRIPT={script}"])
    text = log.read_text(errors="replace")
    slacks = read_slacks(text)
    warnings = constraint_warnings(text)
    if warnings:
        print("\n".join(warnings))
        raise FlowError("check_setup found untimed paths, so the slack does not cover the design")

    # count the violations
    counts = read_violations(work / "logs" / DESIGN)

    # print the figures
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"violations = {sum(counts.values())}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", flush=True)
        sys.exit(1)
