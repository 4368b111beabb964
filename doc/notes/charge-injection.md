# Memory gain error from switch charge

## What was seen

A single differentiator (2 µA bias, tt, ideal phases, scratch testbench) passed a 1 µA step with
a gain of 0.987 and kept 0.8 % of each step in the next sample. With that error in every memory
the filter's fs/fo came out well below 12.37.

## Cause

When a gate switch opens it leaves part of its channel charge and its overlap feedthrough on the
memory gate. The voltage error is nearly constant, but the current error is g_m times that
voltage, and g_m follows the square root of the held current, so the error grows with signal and
acts as a gain error (about ΔV·g_m/2I).

## Fix

Gate switches shrank to W = 0.3 µm, L = 0.5 µm (the rated length for a rail-to-rail gate), each
with a half-size dummy (W = 0.15 µm) on the complementary phase, and the memory gate area was
doubled. Measured on the same testbench, the gain error fell from 1.3 % to 0.04 %. A dummy of
0.2 µm over-compensates (+0.06 %), and one of full size by +0.2 %.
