# Mismatch budget of the calibrated cutoff

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

from soutra import decks
from soutra.decks import BenchError, say

ROOT = Path(__file__).resolve().parent.parent
RAMP = ROOT / "benches" / "ramp.sp"
TRACK = ROOT / "benches" / "budget" / "track.sp"

# A kit device keeps its mismatch draw but scales it by 1/sqrt(mult), so mult=1e6 silences it
# without changing its current or the order of the draws.
QUIET = "1e6"

# Device groups of the tracking bench, by the subcircuits whose devices keep their mismatch, or by
# the roles of the filter integrator's and the replica's devices.
GROUPS = {
    "all": None,
    "filter_input": {"integrator": {"input"}},
    "filter_triode": {"integrator": {"triode"}},
    "filter_cmfb": {"integrator": {"cmfb"}, "cmfb": {"cmfb"}},
    "filter_load": {"integrator": {"load"}},
    "filter_caps": {"integrator": {"caps"}, "filter": {"caps"}},
    "replica_input": {"replica": {"input"}},
    "replica_triode": {"replica": {"triode"}},
    "replica_load": {"replica": {"load"}},
    "replica_cmff": {"replica": {"cmff"}},
    "replica_cmfb": {"replica_cmfb": {"cmfb"}, "replica": {"vcp"}},
    "replica_caps": {"replica": {"caps"}},
    "replica": {"replica", "replica_inv", "replica_inv4", "replica_nand", "replica_tg", "replica_tgw",
                "replica_tgs", "replica_cmfb"},
    "filter": {"integrator", "cmfb", "filter"},
    "servo": {"cmservo"},
    "ladder": {"ladder"},
    "tuning": {"dac", "bias"},
}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
KIT_DEVICE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__\w+", re.I)
MULT = re.compile(r"\s+mult\s*=\s*\S+", re.I)


# the replica's devices by instance name
REPLICA_ROLES = {
    "input": {"xmia", "xmib"},
    "triode": {"xmta", "xmta2", "xmta3", "xmta4", "xmtb", "xmtb2", "xmtb3", "xmtb4"},
    "load": {"xmla", "xmlb", "xmka", "xmkb", "xmca", "xmcb"},
    "cmff": {"xmra", "xmrb", "xmrta", "xmrtb", "xmrc", "xmd", "xmdk"},
    "vcp": {"xmcpn", "xmcpd"},
    "caps": {"xc_mimp", "xc_mimn", "xc_trimp", "xc_trimn", "xm_capp", "xm_capn"},
}


def role(line, cell):
    """What a device does: an integrator's from its model, its gate and its nets, a replica's
    from its name."""
    words = line.split()
    if cell == "replica_cmfb":
        return "cmfb"
    if cell == "replica":
        name = re.sub(r"\d+$", "", words[0].lower()) if words[0].lower().startswith("xc_mim") else words[0].lower()
        return next((found for found, names in REPLICA_ROLES.items() if name in names), "switch")
    model = next((word.lower() for word in words if word.lower().startswith("sky130_fd_pr__")), "")
    if "cap_mim" in model:
        return "caps"
    if cell == "cmfb" or any("cmfb" in word.lower() for word in words[1:5]):
        return "cmfb"
    gate = words[2].lower() if len(words) > 2 else ""
    if gate == "vtune":
        return "triode"
    if model.startswith("sky130_fd_pr__nfet_01v8") and not model.endswith("_lvt") and gate in ("inp", "inn"):
        return "input"
    return "load"


def keeps(keep, cell, line):
    if keep is None:
        return True
    if isinstance(keep, dict):
        return cell in keep and role(line, cell) in keep[cell]
    return cell in keep


def join_continuations(text):
    return re.sub(r"\n\+\s*", " ", text)


def quiet_line(line):
    return MULT.sub("", line.rstrip()) + f" mult={QUIET}"


def mask(text, keep):
    """Silence the mismatch of every kit device outside the subcircuits in keep (None keeps all)."""
    if keep is None:
        return text
    out = []
    current = None
    for line in join_continuations(text).split("\n"):
        if opened := SUBCKT.match(line):
            current = opened[1].lower()
        elif ENDS.match(line):
            out.append(line)
            current = None
            continue
        if KIT_DEVICE.match(line) and not keeps(keep, current, line):
            line = quiet_line(line)
        out.append(line)
    return "\n".join(out)


def circuit_of(deck_text):
    """The ramp bench's circuit, without its title and control section."""
    lines = deck_text.split("\n")
    try:
        stop = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise BenchError(f"{RAMP.name} has no .control section") from None
    return "\n".join(lines[1:stop])


def track_deck(folder, group):
    keep = GROUPS[group]
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "cells_masked.spice").write_text(mask(cells, keep))
    circuit = circuit_of(RAMP.read_text())
    for include in re.findall(r"^\.include\s+(\S+)", circuit, re.M | re.I):
        source = ROOT / include
        if not source.is_file():
            raise BenchError(f"{RAMP.name} includes {include}, which is missing")
        local = folder / f"masked_{source.name}"
        local.write_text(mask(source.read_text(), keep))
        circuit = circuit.replace(include, local.name)
    return decks.fill(TRACK.parent, TRACK.name, {"HEADER": os.environ["SIGNOFF_HEADER"],
                                                 "NETLIST": "cells_masked.spice", "CIRCUIT": mask(circuit, keep)})


DRAW = re.compile(r"@m\.xrep\.xmia\.\w+\[delvto\]\s*=\s*(\S+)")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def read_figures(text, names):
    found = {name: value for name, value in FIGURE.findall(text)}
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"the deck printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise BenchError(f"the deck printed {name} = {found[name]}, not a number") from None
    return figures


def track(group):
    if group not in GROUPS:
        raise BenchError(f"no device group {group}; the groups are {', '.join(GROUPS)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    say(f"budget track: group {group}, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
        f"sample {os.environ.get('SIGNOFF_SEED') or 'none'}")
    text, seconds = decks.run_ngspice(folder, "track", track_deck(folder, group))
    say(f"track: ngspice took {seconds:.1f} s of CPU")
    figures = read_figures(text, ["fc_err_pct", "ramp_err_pct", "track_pct"])
    if not (draw := DRAW.search(text)):
        raise BenchError("the deck printed no threshold shift of the replica's input device")
    figures["replica_shift_mv"] = float(draw[1]) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.6g}")


# Budget table: each term's sigma of the calibrated cutoff in %, by the row of its own bench
# (label, row, kind). A sigma row gives its figure's sigma over the samples; the truncation is the
# nominal landing step spread evenly over one step.
TERMS = [
    ("comparator trip point at the replica's capacitors", "comparator_trip", "sigma"),
    ("replica devices", "budget_replica", "sigma"),
    ("filter integrators, gm, C and common mode", "budget_filter", "sigma"),
    ("common-mode servo", "budget_servo", "sigma"),
    ("ladder ratio", "budget_ladder", "sigma"),
    ("tuning DAC and bias", "budget_tuning", "sigma"),
    ("code step truncation", "tuning_step", "uniform"),
]
DETAILS = [
    ("replica zero-step drift (part of the replica's term)", "replica_drift", "sigma"),
    ("output node's common mode (part of the filter's and servo's terms)", "cm_offset", "sigma"),
    ("ladder ratio on the ladder bench", "budget_ladder_ratio", "sigma"),
]
TOTAL = ("every group's mismatch at once (tracking bench)", "budget_all", "sigma")
COMMON_ROW = "budget_common"
MISMATCH_ROW = "cutoff_spread"
TARGET_MHZ = 40.0
SAMPLES = re.compile(r"^(\w+), sigma of (\d+) samples$")


def read_values(path):
    """signoff's values.csv as {row: {where: value}}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: run its benches first")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BenchError(f"{path} has no row, where and value columns")
        for row in reader:
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}: row {row['row']} at {row['where']} holds {row['value']!r}") from None
            rows.setdefault(row["row"], {})[row["where"]] = value
    return rows


def term(rows, row, kind, corner="tt"):
    """A term's sigma in % and the number of samples behind it (0 for a nominal figure)."""
    if row not in rows:
        raise BenchError(f"no figure of row {row}")
    if kind == "uniform":
        if corner not in rows[row]:
            raise BenchError(f"row {row} has no figure at {corner}")
        return rows[row][corner] / math.sqrt(12), 0
    for where, value in rows[row].items():
        found = SAMPLES.match(where)
        if found and found[1] == corner:
            return value, int(found[2])
    raise BenchError(f"row {row} has no sigma over samples at {corner}")


def spread_pct(rows):
    """The calibrated cutoff's sigma over the whole circuit's samples, in % of 40 MHz."""
    value, count = term(rows, MISMATCH_ROW, "sigma")
    return value / TARGET_MHZ * 100, count


def budget(rows):
    """Each term's sigma, and their root-sum-square."""
    terms = [(label, *term(rows, row, kind)) for label, row, kind in TERMS]
    total = math.sqrt(sum(value ** 2 for _, value, _ in terms))
    return terms, total


def interval(sigma_value, count):
    """Rough 90% bounds of a sigma estimated from count samples."""
    if count < 2:
        return sigma_value, sigma_value
    spread = 1.645 / math.sqrt(2 * (count - 1))
    return sigma_value * (1 - spread), sigma_value * (1 + spread)


def table(values, mismatch):
    rows = read_values(values)
    terms, total = budget(rows)
    say(f"Mismatch budget of the calibrated cutoff at tt, from {values}")
    say(f"{'term':70s} {'sigma %':>8s} {'samples':>8s}")
    for label, value, count in sorted(terms, key=lambda item: -item[1]):
        say(f"{label:70s} {value:8.3f} {count if count else 'nominal':>8}")
    say(f"{'root-sum-square':70s} {total:8.3f}")
    for label, row, kind in DETAILS + [TOTAL]:
        if row in rows:
            value, count = term(rows, row, kind)
            say(f"{label:70s} {value:8.3f} {count:>8}")
        else:
            say(f"{label:70s} {'not run':>8s}")
    measured, count = spread_pct(read_values(mismatch))
    low, high = interval(measured, count)
    say(f"{'calibrated cutoff over the whole circuit samples (' + str(mismatch) + ')':70s} {measured:8.3f} {count:>8}")
    agree = low <= total <= high
    say(f"the root-sum-square {'lies' if agree else 'does not lie'} within the rough 90% bounds "
        f"{low:.3f} to {high:.3f}% of the whole circuit's sigma")
    return agree


def main():
    parser = argparse.ArgumentParser(prog="python3 -m soutra.budget")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("track", help="the tracking bench with one device group's mismatch")
    run.add_argument("group", choices=sorted(GROUPS))
    show = commands.add_parser("table", help="print the budget from the benches' values")
    show.add_argument("values", type=Path)
    show.add_argument("--mismatch", type=Path, required=True)
    args = parser.parse_args()
    if args.command == "track":
        track(args.group)
    elif not table(args.values, args.mismatch):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
