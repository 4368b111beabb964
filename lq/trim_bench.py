"""Offset trim bench: the trim search at 27 C and 3.3 V, then the code held over supply and temperature.

One ngspice process serves a mismatch sample, so every read sees the same devices. The deck is
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and the fixture, which must define the parameters fs, iin_dc and
trim_code and the nodes iout, vmid and clk. ngspice's own output goes to trim_ngspice.log in $SIGNOFF_DIR.

Usage: python3 -m lq.trim_bench [--fixture benches/fixture.sp] [--cycles 30] [--fs 50e3]
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lq import measure, ngspice, trim

TRIM_CONDITION = (3.3, 27.0)
HELD_CONDITIONS = ((3.0, -40.0), (3.0, 85.0), (3.6, -40.0), (3.6, 85.0))
AVERAGED = 8
STEPS_PER_PERIOD = 100


class BenchError(RuntimeError):
    """The bench can't be set up or a read gave no usable offset."""


def deck(header, netlist, fixture):
    includes = [f'.include "{Path(path).resolve()}"' for path in (header, netlist, fixture)]
    return "\n".join(["lattice-quarter offset trim bench", *includes, ".end"]) + "\n"


class Reader:
    """Offset reads of the loaded circuit, in nA out of IOUT."""

    def __init__(self, session, fs, cycles):
        self.session = session
        self.fs = fs
        self.cycles = cycles

    def read(self, code, vdd, temperature):
        for name, value in (("trim_code", code), ("vdd", vdd), ("iin_dc", 0), ("fs", self.fs)):
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")

        # reset reloads the deck's own .temp, so the temperature is set after it
        self.session.command(f"option temp={temperature}")
        period = 1 / self.fs
        output = self.session.analysis(f"tran {period / STEPS_PER_PERIOD:.6g} {self.cycles * period:.6g}")
        used = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", "\n".join(output))]
        if not used or any(abs(value - temperature) > 1e-6 for value in used):
            raise BenchError(f"the transient ran at {used} C, not {temperature:g} C")

        time = self.session.vector("time")
        current = measure.output_current(self.session.vector("v(iout)"), self.session.vector("v(vmid)"))
        instants = measure.clock_sample_instants(time, self.session.vector("v(clk)"), period)
        if instants.size < AVERAGED:
            raise BenchError(f"{self.cycles} cycles give {instants.size} output samples, fewer than {AVERAGED}")
        return float(np.mean(np.interp(instants[-AVERAGED:], time, current))) * 1e9


def dac_step(result, read):
    """Reading difference between the picked code and a neighbour, per +1 code (one more read if needed)."""
    readings = dict(result.readings)
    code = result.code
    if code - 1 not in readings and code + 1 not in readings:
        neighbour = code - 1 if code > -trim.CODE_LIMIT else code + 1
        readings[neighbour] = read(neighbour)
    if code - 1 in readings:
        return readings[code] - readings[code - 1]
    return readings[code + 1] - readings[code]


def _input(variable):
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set")
    if not Path(value).is_file():
        raise BenchError(f"{variable} names {value}, which is not a file")
    return Path(value)


def run(fixture, fs, cycles):
    """The printed lines of the bench."""
    header, netlist = _input("SIGNOFF_HEADER"), _input("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    if not Path(fixture).is_file():
        raise BenchError(f"fixture {fixture} is not a file")

    session = ngspice.Session(deck(header, netlist, fixture))
    try:
        reader = Reader(session, fs, cycles)
        result = trim.search(lambda code: reader.read(code, *TRIM_CONDITION))
        step = dac_step(result, lambda code: reader.read(code, *TRIM_CONDITION))
        held = [(vdd, temperature, reader.read(result.code, vdd, temperature)) for vdd, temperature in HELD_CONDITIONS]
    finally:
        Path(folder, "trim_ngspice.log").write_text("\n".join(session.output) + "\n")
        session.close()

    lines = ["reads at 27 C, 3.3 V: " + ", ".join(f"{code:+d} -> {value:.3f} nA" for code, value in result.readings),
             f"offset_untrimmed_na = {result.untrimmed:.6g}",
             f"trim_code = {result.code}",
             f"offset_trimmed_na = {result.residual:.6g}",
             f"dac_step_na = {step:.6g}"]
    for vdd, temperature, offset in held:
        lines += [f"held at {vdd:g} V, {temperature:g} C", f"offset_held_na = {offset:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lq.trim_bench", description="offset trim bench")
    parser.add_argument("--fixture", default="benches/fixture.sp")
    parser.add_argument("--cycles", type=int, default=30)
    parser.add_argument("--fs", type=float, default=50e3)
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments.fixture, arguments.fs, arguments.cycles)
    except (BenchError, ngspice.NgspiceError, trim.TrimError, measure.MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
