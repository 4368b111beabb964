"""Figures of the step, gain and thd benches, from the records that their decks leave in $SIGNOFF_DIR.

The clock and sampling come from each record's NAME.info, never from run.log. A record is a pair:
NAME.txt from wrdata (time, v(iout), v(vmid), v(clk), with wr_singlescale and wr_vecnames set) and
NAME.info, `name = number` lines that the deck echoes:

    fs         clock frequency (Hz)
    first      first sample instant (s), 0.45 T after the middle of a CLK falling edge
    count      number of samples, one a clock period
    amplitude  input step height or tone peak (A)
    before     step: samples ahead of the step (their mean is the baseline, and sample number
               before is n = 0, the first that the step can reach)
    f          gain and thd: tone frequency (Hz), a whole number of periods in the record

THD counts harmonics 2 to THD_HARMONICS. A record of one tone period (50 samples at 1 kHz and
fs = 50 kHz) then leaves the fit 29 degrees of freedom for its residual check; taking every
harmonic up to Nyquist would leave none.

The bench takes every record whose name starts with its own (step50, step25). A gain record prints
gain_fsR_db and err_fsR_db with R = fs/f written with p for the point (fs12p5), and a thd record NAME
prints NAME_dbc. A deck writes a record in its .control section, with fs made visible there by
.csparam, for example:

    wrdata step50.txt v(iout) v(vmid) v(clk)
    echo "fs = $&fs" > step50.info
    echo "first = $&first" >> step50.info

Usage: python3 -m lq.post step|gain|thd
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lq import measure, response

COLUMNS = ["time", "v(iout)", "v(vmid)", "v(clk)"]
NEEDS = {"step": ("fs", "first", "count", "amplitude", "before"),
         "gain": ("fs", "first", "count", "amplitude", "f"),
         "thd": ("fs", "first", "count", "amplitude", "f")}
THD_HARMONICS = 10


class PostError(Exception):
    """A record that is missing, garbled or inconsistent."""


def read_waveform(path, columns=COLUMNS):
    """The columns of a wrdata file, checked against the bench's header."""
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if [name.lower() for name in names] != columns:
        raise PostError(f"{path.name} has the header {names}, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise PostError(f"{path.name} line {number} has {len(words)} columns, not {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PostError(f"{path.name} line {number} is not numbers: {line.strip()!r}") from None
    if len(rows) < 2:
        raise PostError(f"{path.name} holds {len(rows)} data rows")
    return dict(zip(columns, np.array(rows).T))


def read_info(path, needs):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise PostError(f"{path.name} line {number} is not 'name = number': {line.strip()!r}")
        name = match[1].lower()
        if name in values:
            raise PostError(f"{path.name} gives {name} twice")
        try:
            values[name] = float(match[2])
        except ValueError:
            raise PostError(f"{path.name} line {number}: {match[2]!r} is not a number") from None
    missing = [name for name in needs if name not in values]
    if missing:
        raise PostError(f"{path.name} lacks {', '.join(missing)}")
    return values


def records(folder, bench):
    """Record names of a bench in the run folder, each with both its files."""
    found = sorted({path.stem for pattern in (f"{bench}*.txt", f"{bench}*.info") for path in folder.glob(pattern)})
    if not found:
        raise PostError(f"{folder} holds no {bench}*.txt record")
    for name in found:
        for suffix in (".txt", ".info"):
            if not (folder / f"{name}{suffix}").is_file():
                raise PostError(f"record {name} has no {name}{suffix}")
    return found


def sampled_current(folder, name, bench):
    """The record's info and its output current at the sample instants."""
    info = read_info(folder / f"{name}.info", NEEDS[bench])
    wave = read_waveform(folder / f"{name}.txt")
    period = 1 / info["fs"]
    current = measure.output_current(wave["v(iout)"], wave["v(vmid)"])
    values = measure.samples(wave["time"], current, info["first"], period, info["count"])
    instants = info["first"] + period * np.arange(values.size)
    measure.check_phase(wave["time"], wave["v(clk)"], instants, period)
    return info, values


def step_figures(folder):
    lines = []
    for name in records(folder, "step"):
        info, values = sampled_current(folder, name, "step")
        before = int(info["before"])
        if before != info["before"] or not 1 <= before < values.size:
            raise PostError(f"{name}.info: before = {info['before']:g} doesn't split {values.size} samples")
        baseline, step = values[:before].mean(), values[before:]
        lines.append(f"{name}: fs {info['fs']:g} Hz, {before} + {step.size} samples")
        lines += [("fs_over_fo", measure.fs_over_fo(step, baseline)),
                  ("settle_cycles", measure.settle_cycles(step, baseline)),
                  ("tail_pp_na", measure.tail_pp(step) * 1e9),
                  ("dc_gain", (measure.step_final(step) - baseline) / info["amplitude"]),
                  ("overshoot_pct", measure.overshoot(step, baseline) * 100)]
    return lines


def gain_figures(folder):
    lines = []
    for name in records(folder, "gain"):
        info, values = sampled_current(folder, name, "gain")
        f_over_fs = info["f"] / info["fs"]
        label = f"fs{info['fs'] / info['f']:g}".replace(".", "p")
        gain = measure.gain_db(values, info["amplitude"], f_over_fs)
        lines.append(f"{name}: fs {info['fs']:g} Hz, f {info['f']:g} Hz, {values.size} samples")
        lines += [(f"gain_{label}_db", gain), (f"err_{label}_db", gain - response.gain_db(f_over_fs))]
    return lines


def thd_figures(folder):
    lines = []
    for name in records(folder, "thd"):
        info, values = sampled_current(folder, name, "thd")
        lines.append(f"{name}: fs {info['fs']:g} Hz, f {info['f']:g} Hz, {info['amplitude'] * 1e6:g} uA peak")
        lines.append((f"{name}_dbc", measure.thd_dbc(values, info["f"] / info["fs"], THD_HARMONICS)))
    return lines


BIAS_LINES = ["v(xtop.vbn)", "v(xtop.vbnc)", "v(xtop.vbpc)", "v(xtop.vbpm)"]


def startup_figures(folder):
    """Time from the record's start until every bias line stays within 1 % of its final value."""
    lines = []
    for name in records(folder, "startup"):
        start = read_info(folder / f"{name}.info", ("start",))["start"]
        wave = read_waveform(folder / f"{name}.txt", ["time", *BIAS_LINES])
        settled = [measure.settle_time(wave["time"], wave[line], start) for line in BIAS_LINES]
        lines.append(f"{name}: from {start * 1e6:g} us, " + ", ".join(
            f"{line} {time * 1e6:.3g} us" for line, time in zip(BIAS_LINES, settled)))
        lines.append(("bias_us", max(settled) * 1e6))
    return lines


BENCHES = {"step": step_figures, "gain": gain_figures, "thd": thd_figures, "startup": startup_figures}


def _format(line):
    if isinstance(line, str):
        return line
    name, value = line
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m lq.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        lines = BENCHES[arguments[0]](Path(folder))
    except (PostError, measure.MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(map(_format, lines)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
