"""Gate ratings at the operating point with the clock stopped: EN low (parked) and EN high, CLK low and high.

The parked state draws no clock activity, so an operating point is the whole of it. The largest
|V_GS| and |V_GD| of any hv MOS with EN low is the figure parked_max_v; with EN high and the
clock stopped in either phase it is static_max_v, printed for reference (the running macro's
ratings are the devices bench's).
"""

import argparse
import os
import sys
from pathlib import Path

from lq import ngspice
from lq.devices_bench import MACRO, BenchError, Record, _input, deck, parse_listing, peaks, session_log

STATES = (("parked, CLK low", {"en": 0, "clk_high": 0}),
          ("parked, CLK high", {"en": 0, "clk_high": 1}),
          ("enabled, CLK low", {"en": 1, "clk_high": 0}),
          ("enabled, CLK high", {"en": 1, "clk_high": 1}))

# ngspice prints this when gmin and source stepping fail and its transient fallback finds the point
FALLBACK = "transient op finished successfully"
FAILURES = (BenchError, ngspice.NgspiceError)
TITLE = "lattice-quarter static gate-rating bench"


def worst(found, oxide="hv"):
    """The larger of the largest |V_GS| and |V_GD| of one oxide, as a Peak."""
    pairs = [found[key] for key in ((oxide, "V_GS"), (oxide, "V_GD")) if key in found]
    if not pairs:
        raise BenchError(f"the macro has no {oxide} MOS")
    return max(pairs, key=lambda peak: peak.value)


def operating_point(session, devices, parameters):
    """Node voltages of every device terminal at the operating point, and how it was found."""
    for name, value in parameters.items():
        session.command(f"alterparam {name}={value}")
    session.command("reset")
    before = len(session.output)
    session.analysis("op")
    fallback = any(FALLBACK in line.lower() for line in session.output[before:])
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)} - {"0"}
    voltages = {}
    for node in sorted(nodes):
        try:
            voltages[node] = session.vector(node)
        except ngspice.NgspiceError:
            raise BenchError(f"the operating point has no voltage at {node}") from None
    session.command("destroy all")
    return Record([0.0], voltages), fallback


def run(bench):
    header, netlist = _input("SIGNOFF_HEADER"), _input("SIGNOFF_NETLIST")
    if not Path(bench).is_file():
        raise BenchError(f"deck {bench} is not a file")
    session = ngspice.Session(deck(header, netlist, bench, TITLE))
    listed = (0, 0)
    try:
        before = len(session.output)
        devices = [device for device in parse_listing(session.command("listing e"))
                   if device.name.startswith(MACRO + ".")]
        listed = (before, len(session.output))
        if not devices:
            raise BenchError(f"the listing holds no kit MOS under {MACRO}")
        lines, parked, enabled = [], [], []
        for title, parameters in STATES:
            record, fallback = operating_point(session, devices, parameters)
            found = peaks(devices, record)
            (parked if parameters["en"] == 0 else enabled).append(worst(found))
            gs, gd = found[("hv", "V_GS")], found[("hv", "V_GD")]
            how = "ngspice's transient fallback" if fallback else "Newton"
            lines += [f"{title}: operating point by {how}",
                      f"  largest hv |V_GS| {gs.value:.4f} V ({gs.device}), |V_GD| {gd.value:.4f} V ({gd.device})"]
        lines += [f"parked_max_v = {max(peak.value for peak in parked):.4f}",
                  f"static_max_v = {max(peak.value for peak in enabled):.4f}",
                  f"devices_checked = {len(devices)}"]
        return lines
    finally:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder and Path(folder).is_dir():
            Path(folder, "static_ngspice.log").write_text(session_log(session.output, listed))
        session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lq.static_bench", description="static gate-rating bench")
    parser.add_argument("--deck", default="benches/static.sp")
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments.deck)
    except (*FAILURES, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
