"""Loop stability bench: the stab deck's transient into phase 1, then its AC sweeps from that state.

ngspice starts every operating point from zero, and from zero neither gmin stepping, source
stepping nor its transient fallback finds the frozen state of the whole macro at slow_cold and
fast_hot. So each transient writes its last node voltages, and a second load of the deck, with
the macro's copy that holds every loop break in place of lq_top, takes them as nodesets, which
Newton's method then refines to the frozen operating point.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from lq import ngspice
from lq.devices_bench import BenchError, _input

INPUTS = (1e-6, -1e-6)
# name, instance path and tag of each break in stab_sections.sp, and which side its new node is
LOOPS = (("sec1", "xtop.xf.xb1", "y", "b"),
         ("sec2", "xtop.xf.xb2", "y", "b"),
         ("sh_copier", "xtop.xf.xsh", "c", "b"),
         ("sec1_d1_copier", "xtop.xf.xb1.xd1", "c", "b"),
         ("sec1_d2_copier", "xtop.xf.xb1.xd2", "c", "b"),
         ("sec2_d1_copier", "xtop.xf.xb2.xd1", "c", "b"),
         ("sec2_d2_copier", "xtop.xf.xb2.xd2", "c", "b"),
         ("outbuf_copier", "xtop.xf.xob", "c", "b"),
         ("bias", "xtop.xbi", "v", "a"))
HOLDS = (("vh0", "rh0", "xtop.xf.xsh.g1"),
         ("vh11", "rh11", "xtop.xf.xb1.xd1.g1"),
         ("vh12", "rh12", "xtop.xf.xb1.xd2.g1"),
         ("vh21", "rh21", "xtop.xf.xb2.xd1.g1"),
         ("vh22", "rh22", "xtop.xf.xb2.xd2.g1"))
HOLD_NODES = frozenset(f"v({source[1:]})" for source, _, _ in HOLDS)
MACRO = "XTOP VDDA VDDD 0 IIN IOUT IBIAS CLK EN 0 0 0 0 0 {cell}"
HOLD_OHMS = 1e6
INIT_OHMS = 1e3
FIRST_EDGE = 20e-6
TITLE = "lattice-quarter loop stability bench"
FAILURES = (BenchError, ngspice.NgspiceError)
IC_LINE = re.compile(r"^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$", re.I)


def deck(header, netlist, bench, nodesets=None):
    """The transient runs lq_top itself, and the sweeps from nodesets run its copy with the breaks.

    The probes' 0 V sources more than double the Newton iterations of a transient point, so the
    transient leaves them out.
    """
    paths = [header, netlist, bench] + ([nodesets] if nodesets else [])
    includes = [f'.include "{Path(path).resolve()}"' for path in paths]
    if nodesets is None:
        return "\n".join([TITLE, *includes, MACRO.format(cell="lq_top"), ".end"]) + "\n"
    saves = [f".save v({path}.{side}{tag}) v.{path}.vp{tag}#branch" for _, path, tag, side in LOOPS]
    return "\n".join([TITLE, *includes, MACRO.format(cell="stab_top"), *saves, ".end"]) + "\n"


def nodeset_lines(ic_text):
    """wrnodev's .ic lines as .nodeset lines, less the hold sources' nodes, which alter moves."""
    lines = []
    for line in ic_text.splitlines():
        found = IC_LINE.match(line.strip())
        if found and found.group(1).lower() not in HOLD_NODES:
            lines.append(f".nodeset {found.group(1)} = {found.group(2)}")
    if not lines:
        raise BenchError("wrnodev wrote no node voltages")
    return lines


def into_phase_one(header, netlist, bench, level, fs, cycles, folder, log):
    """Run the transient at one DC input; return the held gate voltages, VDDD and the nodeset file."""
    stop = FIRST_EDGE + (cycles - 0.55) / fs
    written = Path(folder, f"stab_state_{level * 1e6:+g}uA.ic")
    with ngspice.Session(deck(header, netlist, bench)) as session:
        try:
            session.command(f"alterparam iin_dc = {level:g}")
            session.command("reset")
            # A stop just before the end leaves the run paused, and wrnodev writes only then.
            session.command(f"stop when time > {stop - 20e-9:.6g}")
            session.analysis(f"tran 0.5u {stop:.6g}")
            time = session.vector("time")
            if time[-1] < stop - 40e-9:
                raise BenchError(f"the transient stopped at {time[-1]:.6g} s, short of {stop:.6g} s")
            held = {source: float(session.vector(f"v({node})")[-1]) for source, _, node in HOLDS}
            vddd = float(session.vector("v(vddd)")[-1])
            session.command(f"wrnodev {written}")
            session.command("delete all")
        finally:
            log.extend(session.output)
    nodesets = Path(folder, f"stab_nodeset_{level * 1e6:+g}uA.inc")
    nodesets.write_text("\n".join(nodeset_lines(written.read_text())) + "\n")
    return held, vddd, nodesets


def sweeps(header, netlist, bench, level, held, vddd, nodesets, log):
    """The three loops at one DC input, from the frozen state; returns the printed lines."""
    lines = []
    with ngspice.Session(deck(header, netlist, bench, nodesets)) as session:
        try:
            session.command(f"alterparam iin_dc = {level:g}")
            session.command("reset")
            for name in ("ven", "vclk"):
                session.command(f"alter {name} dc = {vddd:.6g}")
            session.command(f"alter idc dc = {level:g}")
            for source, resistor, _ in HOLDS:
                session.command(f"alter {source} dc = {held[source]:.10g}")
                session.command(f"alter {resistor} = {HOLD_OHMS:g}")
            session.command(f"alter rinit = {INIT_OHMS:g}")
            for name, path, tag, side in LOOPS:
                figures = loop(session, path, tag, side)
                lines.append(f"loop {name} at {level:g} A")
                lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
        finally:
            log.extend(session.output)
    return lines


def loop(session, path, tag, side):
    """Middlebrook's double injection at one break: DC loop gain, unity-gain frequency and margin.

    VP runs from B to A, so with 1 V on it the side that is not the new node is the new node's
    voltage less or plus 1.
    """
    source, injection, node = f"v.{path}.vp{tag}", f"i.{path}.ip{tag}", f"v({path}.{side}{tag})"
    a_side, b_side = (f"({node} - 1)", node) if side == "b" else (node, f"({node} + 1)")
    session.command(f"alter {source} acmag=1")
    session.analysis("ac dec 20 100 1g")
    session.command(f"let tv = -{a_side}/{b_side}")
    session.command("set voltage_run = $curplot")
    session.command(f"alter {source} acmag=0")

    session.command(f"alter {injection} acmag=1")
    session.analysis("ac dec 20 100 1g")
    session.command(f"let ti = (1 + i({source}))/(-i({source}))")
    session.command(f"alter {injection} acmag=0")

    session.command("let tv = {$voltage_run}.tv")
    session.command("let loop = (tv*ti - 1)/(tv + ti + 2)")
    session.command("let loop_mag = mag(loop)")
    session.command("let loop_real = real(loop)")
    session.command("let margin = 180 + cph(loop)*180/pi")
    session.command("meas ac dc_loop_gain find loop_real at=100")
    session.command("meas ac ugf_hz when loop_mag=1 fall=1")
    session.command("meas ac pm_deg find margin at=$&ugf_hz")
    return {name: float(session.vector(name)[0]) for name in ("dc_loop_gain", "ugf_hz", "pm_deg")}


def run(bench, fs, cycles):
    header, netlist = _input("SIGNOFF_HEADER"), _input("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    if not Path(bench).is_file():
        raise BenchError(f"deck {bench} is not a file")
    lines, log = [], []
    try:
        for level in INPUTS:
            held, vddd, nodesets = into_phase_one(header, netlist, bench, level, fs, cycles, folder, log)
            lines += [f"held at {level:g} A: " + ", ".join(f"{source} {value:.6g} V" for source, value in held.items())]
            lines += sweeps(header, netlist, bench, level, held, vddd, nodesets, log)
    finally:
        Path(folder, "stab_ngspice.log").write_text("\n".join(log) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lq.stab_bench", description="loop stability bench")
    parser.add_argument("--bench", default="benches/stab.sp")
    parser.add_argument("--fs", type=float, default=50e3)
    parser.add_argument("--cycles", type=int, default=16, help="clock cycles before the frozen state")
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments.bench, arguments.fs, arguments.cycles)
    except (*FAILURES, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
