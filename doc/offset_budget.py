#!/usr/bin/env python3
"""Types out doc/offset-budget.md, the output offset of every DC-path device from the kit's mismatch coefficients."""

import math
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent / "cells"

# Kit mismatch coefficients, one device's own sigma (models/sg13g2_moshv_mismatch.lib of the PDK):
# delvto = A_VT / sqrt(W L), factuo = 1 + A_U / sqrt(W L), W and L in um.
A_VT = {"nmos": 7.0e-3, "pmos": 4.5e-3}
A_U = {"nmos": 0.005, "pmos": 0.004}

# g_m/I_D at tt from the operating point of lq_filter with phase 1 frozen (V_ov about 0.28 V for
# PMOS, about 0.5 V for the J sinks)
GM_OVER_I = {"nmos": 4.35, "pmos": 8.0}

# V_ov densities of the design: PMOS at 0.75 uA a square, J sinks at 1 uA for W/L = 0.1
SQUARES_PER_UA = {"pmos": 1 / 0.75, "nmos": 0.1}

BUDGET_NA = 25.0

# make offset-spread, output offset of samples 1 to 8 in nA (seeds 1 to 8, tt, lq_filter alone)
SPREAD_BEFORE = [-3.67, -117.23, 67.26, 103.15, 243.33, 50.81, 129.61, -287.00]
SPREAD_AFTER = [-37.95, -11.92, -0.31, -4.62, -8.91, -7.27, -40.24, -14.46]

PAGE = """# Offset budget

This page is typed out by doc/offset_budget.py from the sizes in the cells, which the script
checks against the netlists. Edit the script and the cells together.

At DC a differentiator passes nothing, so every source of error that sits in front of a
differentiator's input is cancelled. Only the devices that carry DC straight to IOUT count:
the input buffer, the S/H copier and its x to y output, each section's y reader with its y to
next units, each section's D1 output pair (copier, output copy and their J sinks) and the
output buffer. The trim DAC adds its own share and is not listed here. A memory cancels its own
mismatch and that of its sink, because it samples the current that it later gives back.

Each device's current error is sigma(I)/I = sqrt((g_m/I * A_VT)^2 + A_U^2)/sqrt(W L) with the
kit's own mismatch coefficients for one device (`delvto` and `factuo` in the hv MOS mismatch
library of the PDK): A_VT = 7.0 mV um and A_U = 0.5 % um for sg13_hv_nmos, 4.5 mV um and
0.4 % um for sg13_hv_pmos. g_m/I is 8.0 V^-1 for the PMOS at V_ov of about 0.28 V and 4.35 V^-1
for the J sinks, both read from a tt operating point of lq_filter with phase 1 frozen. The gain
to IOUT is 2 for an error at the S/H input, at either y or at the output buffer's input, because
internal currents scale by 1/k = 2, and 1 at IIN and IOUT. An error in one unit of a mirror
splits between its own side and the units of the other side by their counts, so a diode unit
of the input buffer (two units against one) has a gain of 1, and a copier unit of the output
buffer (two against four) a gain of 2.

The sizes follow from each device's current and gain to IOUT, so a device with more current or
more gain gets more area. Every ratio is still a count of identical units, because the hv NMOS
current does not scale with width at small widths. The D1 output pairs have two units a device,
so that biquad 1 can be drawn common-centroid. sec1's D1 copier pair ends at 756 um^2 a unit,
1,512 um^2 a device, whose gate capacitance puts its node at about 0.4 us by estimate. The y
readers' units are part of the same budget, and their gate capacitance of about 19 pF, with the
18 pF MIM, keeps the readers the dominant pole of the phase-1 loops.

{table}

The root sum of squares is {total} nA at IOUT against the budget of 25 nA, with {area} um^2 of
gate in these devices. This is a schematic figure from the coefficients, not a simulation.

## Spread on the schematic

`make offset-spread` runs eight mismatch samples of lq_filter alone at tt, at zero input, with
the ideal clock phases and bias lines of the filter_step testbench, and reads IOUT 40 cycles
after the start. signoff draws the samples from the PDK's mismatch corner (`mos_tt_mismatch`)
with one fixed seed a sample, and it samples this bench even though no row reads its figure.
It is a design aid and feeds no row.

| Cells | Samples 1 to 8 |
|---|---|
| first cut (3 to 35 um^2 DC-path devices) | {before} |
| sized by this table | {after} |

The sized cells give a sigma of 15.1 nA over the eight samples, against 21 nA from the table.
With eight samples the estimate of sigma is uncertain by about 40 %, so the two agree. Every
sample still moves by 5 to 11 nA between cycles 31 and 40, in the same direction, because the
filter has not quite settled from its operating point after 40 cycles. That part is common to
all samples and sits in the mean of -15.7 nA, which the systematic budget of 20 nA has to hold.
The first cut took 507 CPU-s for its eight samples and the sized cells 524 CPU-s, about 1.6 s a
clock period.
"""


def unit_size(polarity, current_ua, length_um):
    """Width for a device of this current and length at the design's V_ov density."""
    return current_ua * SQUARES_PER_UA[polarity] * length_um


def relative_sigma(polarity, area_um2):
    """One device's sigma of I_D over I_D at a fixed V_GS."""
    return math.hypot(GM_OVER_I[polarity] * A_VT[polarity], A_U[polarity]) / math.sqrt(area_um2)


class Group:
    """Identical devices that each carry current_ua and reach IOUT with gain (A at IOUT per A of error)."""

    def __init__(self, cell, names, polarity, current_ua, length_um, gain, role):
        self.cell, self.names, self.polarity = cell, names, polarity
        self.current_ua, self.length_um, self.gain, self.role = current_ua, length_um, gain, role
        self.width_um = round(unit_size(polarity, current_ua, length_um), 2)

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def sigma_na(self):
        """Sigma at IOUT of one device of the group."""
        return self.gain * self.current_ua * 1e3 * relative_sigma(self.polarity, self.area_um2)

    @property
    def total_na(self):
        return self.sigma_na * math.sqrt(len(self.names))


def units(prefix, count, first=0, letters=False):
    if letters:
        return [f"{prefix}{chr(ord('A') + index)}" for index in range(count)]
    return [f"{prefix}{index}" for index in range(first, first + count)]


# Gains to IOUT: a current error at X, at either section's y or at the output buffer's input
# reaches IOUT times 1/k = 2, an error at IIN or IOUT times 1. An error of one unit of a mirror
# splits between the side it sits on and the units of the other side by their counts.
INBUF = 1.7
SH_UNIT = 0.25
SEC1_UNIT, SEC2_UNIT = 0.25, 1 / 3
SEC1_D1, SEC2_D1 = 3.5, 2.0
OUT_UNIT = 1.1

GROUPS = [
    Group("lq_inbuf", ["MA", "MB"], "pmos", INBUF, 18, 0.5 * 2, "input diode units"),
    Group("lq_inbuf", ["MO"], "pmos", INBUF, 18, 2, "output unit"),
    Group("lq_inbuf", ["JIA", "JIB"], "nmos", INBUF, 60, 1, "input sinks"),
    Group("lq_inbuf", ["JO"], "nmos", INBUF, 60, 2, "output sink"),
    Group("lq_sh", units("M5", 4, letters=True), "pmos", SH_UNIT, 20, 2, "copier units"),
    Group("lq_sh", units("MY", 4, letters=True), "pmos", SH_UNIT, 20, 2, "x to y units"),
    Group("lq_sh", ["J5"], "nmos", 4 * SH_UNIT, 70, 2, "copier sink"),
    Group("lq_sh", ["JY"], "nmos", 4 * SH_UNIT, 70, 2, "x to y sink"),
    Group("lq_diff (sec1 D1)", ["M5A", "M5B"], "pmos", SEC1_D1 / 2, 18, 2, "copier units"),
    Group("lq_diff (sec1 D1)", ["M11A", "M11B"], "pmos", SEC1_D1 / 2, 18, 2, "output copy units"),
    Group("lq_diff (sec1 D1)", ["J5A", "J5B"], "nmos", SEC1_D1 / 2, 100, 2, "copier sink units"),
    Group("lq_diff (sec1 D1)", ["J11A", "J11B"], "nmos", SEC1_D1 / 2, 100, 2, "output sink units"),
    Group("lq_coef1", units("MR", 4), "pmos", SEC1_UNIT, 27, 2, "y reader units"),
    Group("lq_coef1", units("MNY", 4), "pmos", SEC1_UNIT, 27, 2, "y to sec2 y units"),
    Group("lq_coef1", units("JR", 4), "nmos", SEC1_UNIT, 60, 2, "y reader sinks"),
    Group("lq_coef1", units("JNY", 4), "nmos", SEC1_UNIT, 60, 2, "y to sec2 y sinks"),
    Group("lq_diff (sec2 D1)", ["M5A", "M5B"], "pmos", SEC2_D1 / 2, 18, 2, "copier units"),
    Group("lq_diff (sec2 D1)", ["M11A", "M11B"], "pmos", SEC2_D1 / 2, 18, 2, "output copy units"),
    Group("lq_diff (sec2 D1)", ["J5A", "J5B"], "nmos", SEC2_D1 / 2, 100, 2, "copier sink units"),
    Group("lq_diff (sec2 D1)", ["J11A", "J11B"], "nmos", SEC2_D1 / 2, 100, 2, "output sink units"),
    Group("lq_coef2", units("MR", 4), "pmos", SEC2_UNIT, 24, 2, "y reader units"),
    Group("lq_coef2", units("MO", 4), "pmos", SEC2_UNIT, 24, 2, "y to output units"),
    Group("lq_coef2", units("JR", 4), "nmos", SEC2_UNIT, 50, 2, "y reader sinks"),
    Group("lq_coef2", units("JO", 4), "nmos", SEC2_UNIT, 50, 2, "y to output sinks"),
    Group("lq_outbuf", ["MA", "MB"], "pmos", OUT_UNIT, 20, 2, "copier units"),
    Group("lq_outbuf", ["OA", "OB", "OC", "OD"], "pmos", OUT_UNIT, 20, 1, "output units"),
    Group("lq_outbuf", ["J"], "nmos", 2 * OUT_UNIT, 50, 2, "copier sink"),
    Group("lq_outbuf", ["JOA", "JOB"], "nmos", 2 * OUT_UNIT, 50, 1, "output sinks"),
]


def netlist_sizes(cell):
    """{instance: (W, L)} in um of a hand-written or generated cell."""
    sizes = {}
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        match = re.match(r"^X(\S+) .* w=([\d.]+)u l=([\d.]+)u", line)
        if match:
            sizes[match[1]] = (float(match[2]), float(match[3]))
    return sizes


def diff_lengths(section):
    """copier_l and sink_l of a section's D1 instance."""
    text = (CELLS / f"lq_biquad{section}.spice").read_text()
    match = re.search(r"^XD1 .* lq_diff bias_ua=([\d.]+) copier_l=([\d.]+) sink_l=([\d.]+)", text, re.M)
    if not match:
        raise SystemExit(f"lq_biquad{section}: XD1 gives no copier_l and sink_l")
    return float(match[1]), float(match[2]), float(match[3])


def check_cells():
    """Every group's size against the netlists, so the table cannot drift from the cells."""
    for group in GROUPS:
        if group.cell.startswith("lq_diff"):
            section = 1 if "sec1" in group.cell else 2
            bias, copier_l, sink_l = diff_lengths(section)
            length = copier_l if group.polarity == "pmos" else sink_l
            if abs(bias / 2 - group.current_ua) > 1e-6 or length != group.length_um:
                raise SystemExit(f"{group.cell} {group.role}: netlist has I_B {bias} uA and L {length} um")
            continue
        sizes = netlist_sizes(group.cell)
        for name in group.names:
            width, length = sizes.get(name, (None, None))
            if width is None or abs(width - group.width_um) > 0.01 or length != group.length_um:
                raise SystemExit(f"{group.cell} X{name}: netlist has W {width} L {length}, table {group.width_um} {group.length_um}")


def spread(samples):
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    values = ", ".join(f"{value:+.1f}" for value in samples)
    return f"{values} nA (mean {mean:+.1f} nA, sigma {sigma:.1f} nA)"


def table():
    total = math.sqrt(sum(group.total_na ** 2 for group in GROUPS))
    rows = ["| Cell | Devices | Role | Type | I_D (uA) | W (um) | L (um) | Area (um^2) | Gain to IOUT | "
            "Sigma a device (nA) | Sigma of the group (nA) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for group in GROUPS:
        names = ", ".join(group.names) if len(group.names) <= 2 else f"{group.names[0]} to {group.names[-1]}"
        rows.append(f"| {group.cell} | {names} | {group.role} | {group.polarity} | {group.current_ua:.3g} | "
                    f"{group.width_um:g} | {group.length_um:g} | {group.area_um2:.0f} | {group.gain:g} | "
                    f"{group.sigma_na:.2f} | {group.total_na:.2f} |")
    area = sum(group.area_um2 * len(group.names) for group in GROUPS)
    return "\n".join(rows), total, area


if __name__ == "__main__":
    check_cells()
    rows, total, area = table()
    if total > BUDGET_NA:
        raise SystemExit(f"root sum of squares {total:.1f} nA is over the {BUDGET_NA:g} nA budget")
    (HERE / "offset-budget.md").write_text(PAGE.format(table=rows, total=f"{total:.1f}", area=f"{area:,.0f}",
                                                       before=spread(SPREAD_BEFORE), after=spread(SPREAD_AFTER)))
