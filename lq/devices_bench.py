"""Device voltage and headroom bench: MOS voltage ratings of the macro, saturation margins of its signal path."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from lq import measure, ngspice

MACRO = "xtop"
SIGNAL_PATH = "xtop.xf"
PHASE_NETS = frozenset(f"xtop.{name}" for name in ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"))
ENABLE_NET = "xtop.enh"
GROUND = "0"
CLOCK = "clk"
SUPPLY = "vdda"

ON_CURRENT = 50e-9
STEPS_PER_PERIOD = 100
SAVE_LINE = 400

TONE_AMPLITUDE = 1e-6
TONE_FREQUENCY = 1e3
DC_EXTREMES = (1e-6, -1e-6)

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
KIT_DEVICE = re.compile(r"(^|\.)nsg13_(hv|lv)_(nmos|pmos)$", re.I)
MOS_MODEL = re.compile(r"sg13g2_(hv|lv)_(nmos|pmos)", re.I)


class BenchError(RuntimeError):
    """The bench can't be set up, or a device or node can't be resolved."""


FAILURES = (BenchError, ngspice.NgspiceError, measure.MeasurementError)


@dataclasses.dataclass(frozen=True)
class Mos:
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    oxide: str
    polarity: str

    @property
    def name(self):
        """The kit subcircuit's instance path (xtop.xf.xb1.xd1.xm1 for n.xtop.xf.xb1.xd1.xm1.nsg13_hv_pmos)."""
        path = self.device[2:] if self.device.startswith("n.") else self.device[1:]
        head, _, _ = path.rpartition(".")
        return head or path

    def drain_source(self, drain, source):
        """V_DS in the device's own polarity, positive in normal operation."""
        return drain - source if self.polarity == "nmos" else source - drain


def parse_listing(lines):
    """Every kit MOS of an expanded listing ('listing e'), with its four flattened nodes."""
    devices = {}
    for line in lines:
        match = LISTING_LINE.match(line)
        if not match:
            continue
        tokens = match.group(1).lower().split()
        if not tokens[0].startswith("n"):
            continue

        # nodes and model run up to the first parameter
        head = []
        for token in tokens:
            if "=" in token:
                break
            head.append(token)
        model = MOS_MODEL.search(head[-1]) if len(head) > 1 else None
        if not KIT_DEVICE.search(tokens[0]) and not model:
            continue
        if len(head) != 6 or not model:
            raise BenchError(f"listing line of {tokens[0]} does not give four nodes and a MOS model: {line.strip()}")
        if tokens[0] in devices:
            raise BenchError(f"{tokens[0]} appears twice in the listing")
        devices[tokens[0]] = Mos(tokens[0], *head[1:5], oxide=model.group(1), polarity=model.group(2))
    return list(devices.values())


class Record:
    """Node voltages of a transient, or of one instant when time has a single point."""

    def __init__(self, time, voltages):
        self.time = np.atleast_1d(np.asarray(time, dtype=float))
        self.voltages = {node: np.atleast_1d(np.asarray(value, dtype=float)) for node, value in voltages.items()}

    def __getitem__(self, node):
        if node == GROUND:
            return np.zeros_like(self.time)
        if node not in self.voltages:
            raise BenchError(f"node {node} has no voltage in the record")
        value = self.voltages[node]
        if value.shape != self.time.shape:
            raise BenchError(f"node {node} has {value.size} points against {self.time.size} times")
        if not np.all(np.isfinite(value)):
            raise BenchError(f"node {node} holds NaN or infinite voltages")
        return value


@dataclasses.dataclass(frozen=True)
class Peak:
    value: float
    device: str
    pair: str
    time: float


def peaks(devices, record):
    """Largest |V_GS| and |V_GD| by oxide: {(oxide, pair): Peak}."""
    found = {}
    for device in devices:
        gate = record[device.gate]
        for pair, node in (("V_GS", device.source), ("V_GD", device.drain)):
            stress = np.abs(gate - record[node])
            index = int(np.argmax(stress))
            peak = Peak(float(stress[index]), device.name, pair, float(record.time[index]))
            key = (device.oxide, pair)
            if key not in found or peak.value > found[key].value:
                found[key] = peak
    return found


@dataclasses.dataclass(frozen=True)
class Excursion:
    value: float
    node: str
    time: float


def excursion(nodes, record):
    """Largest swing of any node below VSS or above VDDA, in volts; 0 while every node stays inside the rails."""
    supply = record[SUPPLY]
    worst = None
    for node in sorted(set(nodes) - {GROUND, SUPPLY}):
        voltage = record[node]
        beyond = np.maximum(-voltage, voltage - supply)
        index = int(np.argmax(beyond))
        if worst is None or beyond[index] > worst.value:
            worst = Excursion(float(beyond[index]), node, float(record.time[index]))
    if worst is None:
        raise BenchError("no node to judge for rail excursion")
    return dataclasses.replace(worst, value=max(worst.value, 0.0))


def in_saturation(devices):
    """Signal-path devices meant to be in saturation: all but switches and dummies on a clock phase or the enable.

    The parking switch that holds IIN at VDDC while EN is low is off whenever the filter runs.
    """
    return [device for device in devices
            if device.name.startswith(SIGNAL_PATH + ".") and device.gate not in PHASE_NETS | {ENABLE_NET}]


@dataclasses.dataclass(frozen=True)
class Snapshot:
    """One instant of one state: node voltages, and each device's model vdss and drain current."""
    state: str
    time: float
    voltages: dict
    vdsat: dict
    current: dict


@dataclasses.dataclass(frozen=True)
class Margin:
    value: float
    device: str
    state: str
    time: float
    drain_source: float
    vdsat: float
    current: float


def _lookup(table, key, what, state):
    if key not in table:
        raise BenchError(f"{state}: no {what} for {key}")
    value = float(table[key])
    if not np.isfinite(value):
        raise BenchError(f"{state}: {what} of {key} is {value}")
    return value


def margins(devices, snapshots):
    """V_DS - V_DSAT of every device at every snapshot."""
    found = []
    for snapshot in snapshots:
        record = Record([0.0], snapshot.voltages)
        for device in devices:
            current = _lookup(snapshot.current, device.device, "drain current", snapshot.state)
            vdsat = _lookup(snapshot.vdsat, device.device, "vdss", snapshot.state)
            drain_source = device.drain_source(record[device.drain][0], record[device.source][0])
            found.append(Margin(drain_source - vdsat, device.name, snapshot.state, snapshot.time, drain_source, vdsat,
                                current))
    return found


def least_margin(found):
    """The least margin of the devices that are on, and how many were off in each state."""
    off = {}
    for margin in found:
        off[margin.state] = off.get(margin.state, 0) + (abs(margin.current) < ON_CURRENT)
    judged = [margin for margin in found if abs(margin.current) >= ON_CURRENT]
    if not judged:
        raise BenchError("no device meant to be in saturation carries current in any state")
    return min(judged, key=lambda margin: margin.value), off


def margin_table(found):
    """Every margin, least first, for the run folder."""
    rows = ["margin_v  v_ds_v  v_dsat_v  i_d_ua  judged  state  device"]
    for margin in sorted(found, key=lambda item: item.value):
        judged = "yes" if abs(margin.current) >= ON_CURRENT else "off"
        rows.append(f"{margin.value:8.4f}  {margin.drain_source:7.4f}  {margin.vdsat:7.4f}  "
                    f"{margin.current * 1e6:8.4f}  {judged}  {margin.state.replace(' ', '_')}  {margin.device}")
    return "\n".join(rows) + "\n"


def opvar(device, name):
    return f"@{device.device}[{name}]"


def deck(header, netlist, fixture, title="lattice-quarter device voltage and headroom bench"):
    includes = [f'.include "{Path(path).resolve()}"' for path in (header, netlist, fixture)]
    return "\n".join([title, *includes, ".end"]) + "\n"


def session_log(output, listed):
    """ngspice's output with the expanded listing (lines listed[0]:listed[1]) cut to one line."""
    # the expanded listing repeats every model card, some megabytes, so it is left out
    if listed[1] > listed[0]:
        output = output[:listed[0]] + [f"(expanded listing, {listed[1] - listed[0]} lines)"] + output[listed[1]:]
    return "\n".join(output) + "\n"


def save_lines(names):
    """save commands of at most SAVE_LINE characters each."""
    # ngspice drops or garbles names near the end of a save line a little over 1000 characters long
    lines = []
    for name in names:
        if lines and len(lines[-1]) + 1 + len(name) <= SAVE_LINE:
            lines[-1] += " " + name
        else:
            lines.append("save " + name)
    return lines


class Runner:
    """Transients of the loaded deck with a chosen stimulus, saving only what is judged."""

    def __init__(self, session, fs):
        self.session = session
        self.period = 1 / fs
        self.fs = fs

    def transient(self, parameters, stop, start, nodes, opvars=()):
        for name, value in {"fs": self.fs, **parameters}.items():
            self.session.command(f"alterparam {name}={value:.12g}")
        self.session.command("reset")

        # reset drops the save list, so it is given again for every run
        names = ["time", CLOCK, *sorted(set(nodes) - {GROUND}), *opvars]
        for line in save_lines(names):
            self.session.command(line)
        self.session.analysis(f"tran {self.period / STEPS_PER_PERIOD:.6g} {stop:.6g} {start:.6g}")

        time = self.session.vector("time")
        vectors = {}
        for name in names[1:]:
            try:
                vectors[name] = self.session.vector(name)
            except ngspice.NgspiceError:
                raise BenchError(f"the transient saved no vector {name}") from None
            if vectors[name].size != time.size:
                raise BenchError(f"vector {name} has {vectors[name].size} points and time {time.size}")
        self.session.command("destroy all")
        return time, vectors


def phase_instants(time, clock, period):
    """Late phase 1 and late phase 2 (0.45 period after the rising and the falling edge) of the last whole cycle."""
    rising = measure.falling_edges(time, -np.asarray(clock))
    falling = measure.falling_edges(time, clock)
    for edge in rising[::-1]:
        following = falling[(falling > edge) & (falling < edge + period)]
        if following.size and following[0] + measure.SAMPLE_DELAY * period <= time[-1]:
            return edge + measure.SAMPLE_DELAY * period, following[0] + measure.SAMPLE_DELAY * period
    raise BenchError("the record holds no clock cycle with both phases judged")


def snapshot(state, time, vectors, nodes, devices, instant):
    voltages = {node: float(np.interp(instant, time, vectors[node])) for node in nodes if node != GROUND}
    vdsat = {device.device: float(np.interp(instant, time, vectors[opvar(device, "vdss")])) for device in devices}
    current = {device.device: float(np.interp(instant, time, vectors[opvar(device, "ids")])) for device in devices}
    return Snapshot(state, instant, voltages, vdsat, current)


def _nodes(devices):
    return {node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}


def _input(variable):
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set")
    if not Path(value).is_file():
        raise BenchError(f"{variable} names {value}, which is not a file")
    return Path(value)


def _rating_lines(found, lv_present):
    lines = []
    for figure, pair in (("max_vgs_v", "V_GS"), ("max_vgd_v", "V_GD")):
        peak = found.get(("hv", pair))
        if peak is None:
            raise BenchError("the macro has no hv MOS")
        lines += [f"{figure} = {peak.value:.4f}", f"  largest hv {pair}: {peak.device} at {peak.time * 1e6:.3f} us"]
    if lv_present:
        peak = max((found[("lv", pair)] for pair in ("V_GS", "V_GD")), key=lambda item: item.value)
        lines += [f"max_lv_v = {peak.value:.4f}",
                  f"  largest lv: {peak.pair} of {peak.device} at {peak.time * 1e6:.3f} us"]
    return lines


def judged(devices, record, title):
    """Rating and rail-excursion lines of one record."""
    nodes = _nodes(devices) | {SUPPLY}
    found = peaks(devices, record)
    beyond = excursion(nodes, record)
    return [title,
            *_rating_lines(found, any(device.oxide == "lv" for device in devices)),
            f"rail_excursion_v = {beyond.value:.4f}",
            f"  farthest beyond VSS or VDDA: {beyond.node} at {beyond.time * 1e6:.3f} us"]


def rating(runner, devices, stimulus, stop, judge_from, title):
    time, vectors = runner.transient(stimulus, stop, judge_from, _nodes(devices) | {SUPPLY})
    return judged(devices, Record(time, vectors), f"{title}, judged {judge_from * 1e6:g} to {stop * 1e6:g} us")


def headroom(runner, devices, saturated, fs, settle_cycles, clock_start, judge_from, folder):
    """Saturation margins late in each phase of the last cycle, and the ratings over each whole record."""
    stop = clock_start + settle_cycles / fs
    nodes = _nodes(devices) | {SUPPLY}
    opvars = [opvar(device, name) for device in saturated for name in ("vdss", "ids")]
    lines, snapshots = [], []
    for level in DC_EXTREMES:
        # The step lands a quarter period after the first clock edge. A step on the edge itself
        # stopped the transient with "timestep too small" at IIN.
        stimulus = {"en": 1, "iin_dc": 0, "iin_amp": 0, "istep": level, "tstep": clock_start + 0.25 / fs}
        time, vectors = runner.transient(stimulus, stop, judge_from, nodes, opvars)
        lines += judged(devices, Record(time, {node: vectors[node] for node in nodes - {GROUND}}),
                        f"running at {level * 1e6:+g} uA DC, judged {judge_from * 1e6:g} to {stop * 1e6:g} us")
        instants = phase_instants(time, vectors[CLOCK], 1 / fs)
        for phase, instant in zip((1, 2), instants):
            state = f"x {level * 1e6:+g} uA phase {phase}"
            snapshots.append(snapshot(state, time, vectors, _nodes(saturated), saturated, instant))

    found = margins(saturated, snapshots)
    Path(folder, "devices_headroom.txt").write_text(margin_table(found))
    worst, off = least_margin(found)
    return lines + [
            f"headroom: DC input {', '.join(f'{level * 1e6:+g}' for level in DC_EXTREMES)} uA after "
            f"{settle_cycles} cycles, late in each phase",
            f"min_margin_v = {worst.value:.4f}",
            f"  least margin: {worst.device} at {worst.state} ({worst.time * 1e6:.2f} us), "
            f"V_DS {worst.drain_source:.4f} V, V_DSAT {worst.vdsat:.4f} V, {worst.current * 1e6:.3f} uA",
            f"  off under {ON_CURRENT * 1e9:g} nA, not judged: "
            + ", ".join(f"{count} ({state})" for state, count in off.items()),
            f"devices_off = {max(off.values())}",
            f"margin_devices = {len(saturated)}"]


def run(fixture, fs, tone_cycles, parked_time, parked_dc_time, settle_cycles, judge_from, clock_start):
    """The printed lines of the bench and the errors of the stages that failed."""
    header, netlist = _input("SIGNOFF_HEADER"), _input("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    if not Path(fixture).is_file():
        raise BenchError(f"fixture {fixture} is not a file")
    if tone_cycles < 1 or clock_start + tone_cycles / fs <= judge_from or min(parked_time, parked_dc_time) <= judge_from:
        raise BenchError(f"the records must run past the start of judging at {judge_from * 1e6:g} us")
    if settle_cycles < 3:
        raise BenchError("headroom needs at least 3 cycles: the step, then two whole cycles")

    session = ngspice.Session(deck(header, netlist, fixture))
    listed = (0, 0)
    lines, errors = [], []
    try:
        before = len(session.output)
        devices = [device for device in parse_listing(session.command("listing e"))
                   if device.name.startswith(MACRO + ".")]
        listed = (before, len(session.output))
        if not devices:
            raise BenchError(f"the listing holds no kit MOS under {MACRO}")
        saturated = in_saturation(devices)
        if not saturated:
            raise BenchError(f"no MOS under {SIGNAL_PATH} is meant to be in saturation")
        runner = Runner(session, fs)
        tone = {"iin_dc": 0, "istep": 0, "iin_amp": TONE_AMPLITUDE, "fin": TONE_FREQUENCY, "tsig": clock_start}
        describe = f"{TONE_FREQUENCY / 1e3:g} kHz tone of {TONE_AMPLITUDE * 1e6:g} uA peak at fs {fs / 1e3:g} kHz"

        # A failed transient leaves the session usable, so the other stages still report before we exit non-zero.
        stages = [("running", lambda: rating(runner, devices, {"en": 1, **tone}, clock_start + tone_cycles / fs,
                                             judge_from, f"running: {describe}")),
                  ("parked", lambda: rating(runner, devices, {"en": 0, **tone}, parked_time, judge_from,
                                            f"parked with EN low: {describe}"))]
        for level in DC_EXTREMES:
            dc = {"en": 0, "iin_dc": level, "istep": 0, "iin_amp": 0}
            stages.append((f"parked at {level * 1e6:+g} uA",
                           lambda dc=dc, level=level: rating(runner, devices, dc, parked_dc_time, judge_from,
                                                             f"parked with EN low at {level * 1e6:+g} uA DC")))
        stages.append(("headroom", lambda: headroom(runner, devices, saturated, fs, settle_cycles, clock_start,
                                                    judge_from, folder)))
        for stage, work in stages:
            try:
                lines += work()
            except FAILURES as error:
                errors.append(f"{stage}: {error}")
                lines.append(f"{stage}: failed")
        lines.append(f"devices_checked = {len(devices)}")
    finally:
        Path(folder, "devices_ngspice.log").write_text(session_log(session.output, listed))
        session.close()
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lq.devices_bench",
                                     description="device voltage and headroom bench")
    parser.add_argument("--fixture", default="benches/fixture.sp")
    parser.add_argument("--fs", type=float, default=50e3)
    parser.add_argument("--tone-cycles", type=int, default=55, help="clock cycles of the running record")
    parser.add_argument("--parked-time", type=float, default=1.06e-3, help="length of the parked tone record, s")
    parser.add_argument("--parked-dc-time", type=float, default=150e-6, help="length of each parked DC record, s")
    parser.add_argument("--settle-cycles", type=int, default=16, help="clock cycles before the headroom instants")
    parser.add_argument("--judge-from", type=float, default=40e-6, help="start of the judged window, s")
    parser.add_argument("--clock-start", type=float, default=20e-6, help="first clock edge of the fixture, s")
    arguments = parser.parse_args(argv)
    try:
        lines, errors = run(arguments.fixture, arguments.fs, arguments.tone_cycles, arguments.parked_time,
                            arguments.parked_dc_time, arguments.settle_cycles, arguments.judge_from,
                            arguments.clock_start)
    except (*FAILURES, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
