"""CPU cost of the whole macro against the filter alone, a clock period each, from two ngspice logs with rusage.

Usage: python3 -m lq.cost TOP_LOG FILTER_LOG [--cycles 20]
"""

import argparse
import re
import sys
from pathlib import Path

FIGURES = {"transient analysis time": "cpu_s", "accepted timepoints": "accepted",
           "rejected timepoints": "rejected", "transient iterations": "iterations"}
LINE = re.compile(r"^\s*([A-Za-z][A-Za-z ]*?)\s*(?:\(seconds\))?\s*=\s*(\S+)\s*$")


class CostError(ValueError):
    """A log without the transient's rusage figures."""


def read_log(path):
    """The transient's rusage figures of one ngspice log: {cpu_s, accepted, rejected, iterations}."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match or match[1].lower() not in FIGURES:
            continue
        key = FIGURES[match[1].lower()]
        if key in found:
            raise CostError(f"{path} gives {match[1]} twice")
        try:
            found[key] = float(match[2])
        except ValueError:
            raise CostError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    missing = [name for name, key in FIGURES.items() if key not in found]
    if missing:
        raise CostError(f"{path} lacks {', '.join(missing)}: no 'rusage everything' after a transient")
    if "timestep too small" in Path(path).read_text(errors="replace").lower():
        raise CostError(f"{path}: the transient stopped (timestep too small)")
    return found


def per_period(figures, cycles):
    if cycles < 1:
        raise CostError(f"{cycles} cycles: at least one is needed")
    return {key: value / cycles for key, value in figures.items()}


def report(top, filter_alone, cycles):
    top, filter_alone = per_period(top, cycles), per_period(filter_alone, cycles)
    if filter_alone["cpu_s"] <= 0:
        raise CostError("the filter alone took no CPU time")
    lines = []
    for name, figures in (("lq_top", top), ("lq_filter alone", filter_alone)):
        lines.append(f"{name}: {figures['cpu_s']:.3f} CPU-s a period, {figures['accepted']:.0f} accepted and "
                     f"{figures['rejected']:.0f} rejected points a period, "
                     f"{figures['iterations'] / (figures['accepted'] + figures['rejected']):.2f} iterations a point")
    lines.append(f"cost_ratio = {top['cpu_s'] / filter_alone['cpu_s']:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lq.cost", description=__doc__.splitlines()[0])
    parser.add_argument("top_log")
    parser.add_argument("filter_log")
    parser.add_argument("--cycles", type=int, default=20)
    arguments = parser.parse_args(argv)
    try:
        lines = report(read_log(arguments.top_log), read_log(arguments.filter_log), arguments.cycles)
    except (CostError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
