"""Offset trim bench: the trim search inside one running transient at 27 C and 3.3 V, then the code held.

One ngspice process serves a mismatch sample, so every read sees the same devices. The deck is
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and the fixture, which must define the parameters fs, tclk,
iin_dc, trim_code, vstep and tsupply (VDDA steps by vstep at tsupply), the trim pin sources
VT4 .. VT0 and the nodes iout, vmid and clk. $SIGNOFF_VDDD gives the trim pins' high level.
ngspice's own output goes to trim_ngspice.log in $SIGNOFF_DIR.

Usage: python3 -m lq.trim_bench [--fixture benches/fixture.sp] [--fs 50e3] [--clock-start 20e-6]
"""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from lq import measure, ngspice, trim

TRIM_CONDITION = (3.3, 27.0)
HELD_TEMPERATURES = (-40.0, 85.0)
HELD_SUPPLIES = (3.0, 3.6)
PIN_SOURCES = ("vt4", "vt3", "vt2", "vt1", "vt0")

FIRST_READ_CYCLES = 40
CODE_CHANGE_CYCLES = 3
SUPPLY_STEP_CYCLES = 40
SUPPLY_RAMP = 10e-6
WINDOW = 4
WINDOW_GAP = 8
SETTLED_NA = 1.0
STEPS_PER_PERIOD = 40
READS_AT_TRIM = 1 + 1 + trim.EXTRA_READS + 1

STOP_LINE = re.compile(r"^\s*(\d+)\s+stop\b")


class BenchError(RuntimeError):
    """The bench can't be set up, or a read gave no usable offset."""


def deck(header, netlist, fixture):
    includes = [f'.include "{Path(path).resolve()}"' for path in (header, netlist, fixture)]
    return "\n".join(["lattice-quarter offset trim bench", *includes, ".end"]) + "\n"


def settled_window(values, what):
    """Mean of the last WINDOW samples, which must agree within SETTLED_NA with the window WINDOW_GAP cycles earlier."""
    if values.size < WINDOW + WINDOW_GAP:
        raise BenchError(f"{what}: {values.size} samples, fewer than the {WINDOW + WINDOW_GAP} that the settling check needs")
    late = float(np.mean(values[-WINDOW:]))
    early = float(np.mean(values[-WINDOW - WINDOW_GAP:-WINDOW_GAP]))
    if abs(late - early) > SETTLED_NA:
        raise BenchError(f"{what}: not settled, windows {WINDOW_GAP} cycles apart read {early:.3f} and {late:.3f} nA")
    return late


def settled_pair(values, what):
    """The last sample, which must agree within SETTLED_NA with the one a cycle before."""
    if values.size < 2:
        raise BenchError(f"{what}: {values.size} samples since the change, fewer than 2")
    if abs(values[-1] - values[-2]) > SETTLED_NA:
        raise BenchError(f"{what}: not settled, reads a cycle apart are {values[-2]:.3f} and {values[-1]:.3f} nA")
    return float(values[-1])


class Transient:
    """One transient of the loaded deck, halted at whole clock cycles so that pins can change in between."""

    def __init__(self, session, fs, clock_start, temperature, parameters, cycles):
        self.session = session
        self.period = 1 / fs
        self.clock_start = clock_start
        self.temperature = temperature
        self.stop_time = clock_start + cycles * self.period
        self.started = False
        self.reached = None
        for name, value in {"fs": fs, "iin_dc": 0, **parameters}.items():
            session.command(f"alterparam {name}={value:.12g}")
        session.command("reset")

        # reset reloads the deck's own .temp, so the temperature is set after it
        session.command(f"option temp={temperature:g}")
        session.command("save time v(iout) v(vmid) v(clk)")

    def _clear_stops(self):
        for line in self.session.command("status"):
            match = STOP_LINE.match(line)
            if match:
                self.session.command(f"delete {match[1]}")

    def run_to(self, cycle):
        """Run on until `cycle` clock periods after the first clock edge."""
        halt = self.clock_start + cycle * self.period
        if halt > self.stop_time * (1 + 1e-9):
            raise BenchError(f"cycle {cycle} lies past the transient's end at {self.stop_time * 1e6:g} us")
        self._clear_stops()
        self.session.command(f"stop when time > {halt:.9g}")
        if self.started:
            self.session.command("resume")
        else:
            output = self.session.analysis(f"tran {self.period / STEPS_PER_PERIOD:.6g} {self.stop_time:.9g}")
            self.started = True
            used = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", "\n".join(output))]
            if not used or any(abs(value - self.temperature) > 1e-6 for value in used):
                raise BenchError(f"the transient ran at {used} C, not {self.temperature:g} C")
        self.reached = self.session.vector("time")[-1]
        if self.reached < halt * (1 - 1e-9) or self.reached > halt + self.period / 2:
            raise BenchError(f"the transient halted at {self.reached * 1e6:.4f} us, not at {halt * 1e6:.4f} us")

    def samples(self, after=0.0):
        """Output current in nA at every output-phase sample instant after `after`."""
        time = self.session.vector("time")
        current = measure.output_current(self.session.vector("v(iout)"), self.session.vector("v(vmid)"))
        instants = measure.clock_sample_instants(time, self.session.vector("v(clk)"), self.period)
        instants = instants[instants > after]
        return np.interp(instants, time, current) * 1e9

    def set_code(self, code, high):
        for source, level in zip(PIN_SOURCES, trim.pins(code)):
            self.session.command(f"alter {source} dc={level * high:.6g}")


@dataclasses.dataclass
class Reader:
    """Trim reads at the trim condition, all in one transient: code 0 first, then a code change a read."""
    transient: Transient
    high: float
    cycle: int = 0

    def read(self, code):
        if self.cycle == 0:
            if code != 0:
                raise BenchError(f"the first read must be at code 0, not {code}")
            self.cycle = FIRST_READ_CYCLES
            self.transient.run_to(self.cycle)
            return settled_window(self.transient.samples(), "first read at code 0")
        changed = self.transient.reached
        self.transient.set_code(code, self.high)
        self.cycle += CODE_CHANGE_CYCLES
        self.transient.run_to(self.cycle)
        return settled_pair(self.transient.samples(after=changed), f"read at code {code:+d}")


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


def held(session, fs, clock_start, code, temperature):
    """Offsets with the code held at one temperature: at the low supply, then after VDDA steps to the high one."""
    low, high = HELD_SUPPLIES
    step_cycle = FIRST_READ_CYCLES
    last = step_cycle + SUPPLY_STEP_CYCLES + int(np.ceil(SUPPLY_RAMP * fs))
    parameters = {"vdd": low, "vstep": high - low, "tsupply": clock_start + step_cycle / fs, "trim_code": code}
    transient = Transient(session, fs, clock_start, temperature, parameters, last)
    transient.run_to(step_cycle)
    reads = [(low, settled_window(transient.samples(), f"held read at {low:g} V, {temperature:g} C"))]
    transient.run_to(last)
    after_step = transient.samples(after=parameters["tsupply"] + SUPPLY_RAMP)
    reads.append((high, settled_window(after_step, f"held read at {high:g} V, {temperature:g} C")))
    return reads


def _input(variable, kind="file"):
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set")
    if kind == "file" and not Path(value).is_file():
        raise BenchError(f"{variable} names {value}, which is not a file")
    if kind == "folder" and not Path(value).is_dir():
        raise BenchError(f"{variable} names {value}, which is not a folder")
    return value


def _level(variable):
    value = _input(variable, "number")
    try:
        level = float(value)
    except ValueError:
        raise BenchError(f"{variable} is {value!r}, not a number") from None
    if not 0.5 < level < 2.0:
        raise BenchError(f"{variable} is {level:g} V, not a core supply")
    return level


def run(fixture, fs, clock_start):
    """The printed lines of the bench."""
    header, netlist = Path(_input("SIGNOFF_HEADER")), Path(_input("SIGNOFF_NETLIST"))
    folder = _input("SIGNOFF_DIR", "folder")
    high = _level("SIGNOFF_VDDD")
    if not Path(fixture).is_file():
        raise BenchError(f"fixture {fixture} is not a file")

    session = ngspice.Session(deck(header, netlist, fixture))
    try:
        vdd, temperature = TRIM_CONDITION
        cycles = FIRST_READ_CYCLES + READS_AT_TRIM * CODE_CHANGE_CYCLES
        transient = Transient(session, fs, clock_start, temperature, {"vdd": vdd, "vstep": 0, "trim_code": 0}, cycles)
        reader = Reader(transient, high)
        result = trim.search(reader.read)
        step = dac_step(result, reader.read)
        held_reads = [(supply, temperature, offset)
                      for temperature in HELD_TEMPERATURES
                      for supply, offset in held(session, fs, clock_start, result.code, temperature)]
    finally:
        Path(folder, "trim_ngspice.log").write_text("\n".join(session.output) + "\n")
        session.close()

    lines = [f"reads at {TRIM_CONDITION[1]:g} C, {TRIM_CONDITION[0]:g} V: "
             + ", ".join(f"{code:+d} -> {value:.3f} nA" for code, value in result.readings),
             f"offset_untrimmed_na = {result.untrimmed:.6g}",
             f"trim_code = {result.code}",
             f"offset_trimmed_na = {result.residual:.6g}",
             f"dac_step_na = {step:.6g}"]
    for supply, temperature, offset in held_reads:
        lines += [f"held at {supply:g} V, {temperature:g} C", f"offset_held_na = {offset:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lq.trim_bench", description="offset trim bench")
    parser.add_argument("--fixture", default="benches/fixture.sp")
    parser.add_argument("--fs", type=float, default=50e3)
    parser.add_argument("--clock-start", type=float, default=20e-6, help="first CLK rising edge of the fixture, s")
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments.fixture, arguments.fs, arguments.clock_start)
    except (BenchError, ngspice.NgspiceError, trim.TrimError, measure.MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
