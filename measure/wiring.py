# =============================================================================
# wiring.py    extracted capacitance of chosen nets to each rail
# =============================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

RAILS = ("VSS", "VDD")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(?:f|F)?$")


class WiringError(ValueError):
    pass


def farads(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise WiringError(f"cannot read the capacitance {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def capacitors(lines):
    """Capacitance between each pair of nets, from the C lines of a netlist."""
    pairs = defaultdict(float)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) != 4:
            raise WiringError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        _, first, second, value = words
        if first != second:
            pairs[tuple(sorted((first, second)))] += farads(value)
    return pairs


def net_table(pairs, nets):
    """For each net, its capacitance to each rail, to every other net, and the largest other."""
    rows = []
    for net in nets:
        to_rail = dict.fromkeys(RAILS, 0.0)
        others = defaultdict(float)
        for (first, second), value in pairs.items():
            if net not in (first, second):
                continue
            other = second if first == net else first
            if other in to_rail:
                to_rail[other] += value
            else:
                others[other] += value
        if not any(to_rail.values()) and not others:
            raise WiringError(f"no capacitor names the net {net}")
        largest = max(others.items(), key=lambda item: item[1]) if others else ("-", 0.0)
        rows.append((net, to_rail["VSS"], to_rail["VDD"], sum(others.values()), largest))
    return rows


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m measure.wiring NETLIST NET [NET ...]")
    path = Path(argv[1])
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        sys.exit(f"wiring: cannot read {path} ({error.strerror})")
    try:
        rows = net_table(capacitors(lines), argv[2:])
    except WiringError as error:
        sys.exit(f"wiring: {path}: {error}")
    print(f"{'net':<14}{'VSS_fF':>9}{'VDD_fF':>9}{'other_fF':>10}  largest other")
    for net, vss, vdd, other, (name, value) in rows:
        print(f"{net:<14}{vss * 1e15:9.3f}{vdd * 1e15:9.3f}{other * 1e15:10.3f}  "
              f"{name} {value * 1e15:.3f}")


if __name__ == "__main__":
    main(sys.argv)
