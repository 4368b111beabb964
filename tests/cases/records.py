"""Synthetic bench records in the decks' format: a held output in the output phase, junk while CLK is high."""

import numpy as np

VMID = 1.65
VDDD = 1.2
EDGE = 10e-9
CLOCK_DELAY = 1e-6
JUNK = 3e-6


def first_instant(fs, tclk=CLOCK_DELAY):
    period = 1 / fs
    return tclk + period / 2 + EDGE / 2 + 0.45 * period


def waveform(currents, fs, tclk=CLOCK_DELAY):
    """(time, v(iout), v(vmid), v(clk)) with currents[k] held through the output phase of clock period k.

    While CLK is high the output tracks junk, JUNK away from the held value, so a sample taken in the
    wrong phase is far off.
    """
    period = 1 / fs
    points = [(0.0, currents[0], 0.0), (tclk, currents[0], 0.0)]
    for index, current in enumerate(currents):
        rise = tclk + index * period
        fall = rise + period / 2
        points += [(rise + EDGE, current + JUNK, VDDD), (fall, current + JUNK, VDDD),
                   (fall + EDGE, current, 0.0), (fall + 5 * EDGE, current, 0.0), (rise + period, current, 0.0)]
    points.append((tclk + len(currents) * period + period / 4, currents[-1] + JUNK, VDDD))
    time, current, clock = map(np.array, zip(*points))
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], VMID + current[keep] * 400e3, np.full(keep.sum(), VMID), clock[keep]


def write(folder, name, currents, fs, info, tclk=CLOCK_DELAY):
    """NAME.txt as wrdata writes it, and NAME.info with fs, first, count and the given lines."""
    time, iout, vmid, clock = waveform(currents, fs, tclk)
    lines = [" time            v(iout)         v(vmid)         v(clk)          "]
    lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in zip(time, iout, vmid, clock)]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    details = {"fs": fs, "first": first_instant(fs, tclk), "count": len(currents), **info}
    (folder / f"{name}.info").write_text("".join(f"{key} = {value!r}\n" for key, value in details.items()))


def tone(count, f_over_fs, amplitude, phase=0.0, harmonics=(), offset=0.0):
    """Samples of a tone with harmonics given as (order, relative amplitude)."""
    angle = 2 * np.pi * f_over_fs * np.arange(count)
    values = offset + amplitude * np.cos(angle + phase)
    for order, relative in harmonics:
        values = values + relative * amplitude * np.cos(order * angle + 0.3 * order)
    return values
