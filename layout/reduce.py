# Parallel finger reduction of an extracted netlist

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def sizes_of(text, line):
    values = dict(pair.split("=", 1) for pair in text.split())
    if set(values) != set(SIZES):
        raise NetlistError(f"unexpected transistor parameters in: {line}")
    return {name: float(values[name]) for name in SIZES}


def reduce(lines):
    """Merge fingers that share their gate, bulk, model, length and width and join the same two nets."""
    groups = {}
    order = []
    kept = []
    for line in lines:
        if not line.startswith("X") or not re.search(r"\ssky130_fd_pr__[np]fet", line):
            kept.append(line)
            continue
        match = MOS.match(line)
        if not match:
            raise NetlistError(f"unparsed transistor line: {line}")
        name, drain, gate, source, bulk, model, rest = match.groups()
        size = sizes_of(rest, line)
        # drop shorted dummies, which carry no current and only load their own rail
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, frozenset((drain, source)), size["w"], size["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{part: 0.0 for part in ("ad", "as", "pd", "ps")}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for part in ("ad", "as", "pd", "ps"):
            group[part] += size[part]
    merged = []
    for key in order:
        model, gate, bulk, _, width, length = key
        group = groups[key]
        count = group["count"]
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"w={width * count:g} l={length:g} nf={count} ad={group['ad']:.6g} as={group['as']:.6g} "
                      f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
    end = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError("no .ends line")
    return kept[:end] + merged + kept[end:]


def main(source, target):
    lines = Path(source).read_text().splitlines()
    out = reduce(lines)
    devices = sum(1 for line in lines if MOS.match(line))
    print(f"reduce: {devices} fingers to {sum(1 for line in out if MOS.match(line))} transistors")
    Path(target).write_text("* reduced from " + source + " by layout/reduce.py\n" + "\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED OUTPUT")
    try:
        main(*sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"reduce failed: {error}")
