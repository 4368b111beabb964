import os
import subprocess
import sys
from pathlib import Path

import pytest

from lq import static_bench
from lq.devices_bench import BenchError, Mos, Record, peaks

ROOT = Path(__file__).resolve().parents[1]


def mos(name, drain, gate, source, polarity="nmos", oxide="hv"):
    return Mos(f"n.{name}.nsg13_{oxide}_{polarity}", drain, gate, source, source, oxide, polarity)


def found_for(voltages, devices):
    return peaks(devices, Record([0.0], voltages))


def test_worst_takes_the_larger_of_gate_source_and_gate_drain_in_both_orders():
    devices = [mos("xtop.a", "d", "g", "s")]
    gate_drain = found_for({"d": 0.0, "g": 3.5, "s": 3.0}, devices)
    assert static_bench.worst(gate_drain).pair == "V_GD"
    assert static_bench.worst(gate_drain).value == pytest.approx(3.5)
    gate_source = found_for({"d": 3.0, "g": 3.5, "s": 0.0}, devices)
    assert static_bench.worst(gate_source).pair == "V_GS"
    assert static_bench.worst(gate_source).value == pytest.approx(3.5)


def test_worst_picks_the_device_with_the_larger_stress_in_both_orders():
    first = [mos("xtop.a", "0", "ga", "0"), mos("xtop.b", "0", "gb", "0")]
    for devices in (first, first[::-1]):
        found = found_for({"ga": 3.4, "gb": 1.0}, devices)
        assert static_bench.worst(found).device == "xtop.a"
        found = found_for({"ga": 1.0, "gb": 3.4}, devices)
        assert static_bench.worst(found).device == "xtop.b"


def test_worst_judges_only_the_named_oxide():
    devices = [mos("xtop.lv", "0", "g", "0", oxide="lv")]
    found = found_for({"g": 1.2}, devices)
    with pytest.raises(BenchError):
        static_bench.worst(found)
    assert static_bench.worst(found, "lv").value == pytest.approx(1.2)


def test_deck_includes_header_netlist_and_bench_by_absolute_path(tmp_path):
    files = [tmp_path / name for name in ("header.spice", "cells.spice", "static.sp")]
    text = static_bench.deck(*files, static_bench.TITLE)
    for path in files:
        assert f'.include "{path.resolve()}"' in text
    assert text.rstrip().endswith(".end")
    assert text.splitlines()[0] == static_bench.TITLE


def test_states_cover_both_clock_levels_with_en_low_and_high():
    states = {(parameters["en"], parameters["clk_high"]) for _, parameters in static_bench.STATES}
    assert states == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_bench_fails_without_the_sign_off_header(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "lq.static_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    assert "parked_max_v" not in done.stdout
