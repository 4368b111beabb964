import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lq import devices_bench
from lq.devices_bench import BenchError, Mos, Record, Snapshot

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LISTING = """\
	* lattice-quarter device voltage and headroom bench
   462 : vdda vdda 0 pwl(0 0 5u 3.3)
   312 : .model xtop.xf.xm1:sg13g2_hv_pmos_psp psp103va type=-1 level=103.60 tr=27.0
Warning: output of command 'listing' will be truncated
   346 : n.xtop.xf.xm1.nsg13_hv_pmos xtop.xf.d1 xtop.xf.g1 vdda vdda xtop.xf.xm1:sg13g2_hv_pmos_psp w=    2.0e-06
   346 : n.xtop.xf.xj1.nsg13_hv_nmos xtop.xf.d1 xtop.vbn 0 0 xtop.xf.xj1:sg13g2_hv_nmos_psp w=1e-06 l=1e-05
   104 : n.xtop.xl.xmin.nsg13_lv_nmos xtop.xl.ab xtop.clk 0 0 xtop.xl.xmin:sg13g2_lv_nmos_psp_rf w=5e-07
   201 : n.xtop.xr.rsil.r3 xtop.xr.a xtop.xr.b 0 xtop.xr.rsil:rsil_r3 w=5e-07 l=1e-06
   463 : i1 g 0 2.5e-07
"""


def mos(name, drain, gate, source, polarity="nmos", oxide="hv"):
    return Mos(f"n.{name}.nsg13_{oxide}_{polarity}", drain, gate, source, source, oxide, polarity)


# Expanded listing

def test_listing_gives_every_kit_mos_with_its_nodes():
    devices = devices_bench.parse_listing(LISTING.splitlines())
    assert [device.name for device in devices] == ["xtop.xf.xm1", "xtop.xf.xj1", "xtop.xl.xmin"]
    memory, source, inverter = devices
    assert (memory.drain, memory.gate, memory.source, memory.bulk) == ("xtop.xf.d1", "xtop.xf.g1", "vdda", "vdda")
    assert (memory.oxide, memory.polarity) == ("hv", "pmos")
    assert (source.drain, source.gate, source.source, source.bulk) == ("xtop.xf.d1", "xtop.vbn", "0", "0")
    assert (inverter.oxide, inverter.polarity) == ("lv", "nmos")
    assert memory.device == "n.xtop.xf.xm1.nsg13_hv_pmos"


def test_a_kit_mos_cut_short_in_the_listing_raises():
    lines = ["   346 : n.xtop.xf.xm1.nsg13_hv_pmos xtop.xf.d1 xtop.xf.g1 vdda"]
    with pytest.raises(BenchError, match="four nodes"):
        devices_bench.parse_listing(lines)


def test_a_device_listed_twice_raises():
    line = "   346 : n.xtop.xf.xj1.nsg13_hv_nmos d g 0 0 xtop.xf.xj1:sg13g2_hv_nmos_psp w=1e-06"
    with pytest.raises(BenchError, match="twice"):
        devices_bench.parse_listing([line, line])


def test_switches_and_dummies_are_left_out_of_the_headroom_set():
    devices = [mos("xtop.xf.xd1.xm1", "a", "g", "vdda", "pmos"),
               mos("xtop.xf.xd1.xs1", "g", "xtop.p2b", "a", "pmos"),
               mos("xtop.xf.xd1.xs1d", "g", "xtop.p2", "g", "pmos"),
               mos("xtop.xf.xib.xpk", "xtop.iin", "xtop.enh", "xtop.vddc", "pmos"),
               mos("xtop.xck.xm001", "enb", "en", "0")]
    assert [device.name for device in devices_bench.in_saturation(devices)] == ["xtop.xf.xd1.xm1"]


def test_save_lines_stay_short_and_keep_every_name_in_order():
    names = [f"@n.xtop.xf.xb1.xc.xmq{index}.nsg13_hv_pmos[vdss]" for index in range(60)]
    lines = devices_bench.save_lines(names)
    assert all(line.startswith("save ") and len(line) <= devices_bench.SAVE_LINE for line in lines)
    assert [name for line in lines for name in line.split()[1:]] == names


# Device voltages

def test_largest_gate_drain_voltage_is_found_where_gate_source_stays_low():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    # a cascode: gate at 3.0 V, source 2.5 V, drain pulled down to 0.1 V at 2 us
    record = Record(time, {"g": [3.0, 3.0, 3.0, 3.0], "s": [2.5, 2.5, 2.5, 2.5], "d": [2.0, 1.0, 0.1, 1.0],
                           "vdda": [3.3, 3.3, 3.3, 3.3], "x": [0.0, 2.0, 0.0, 0.0]})
    devices = [mos("xtop.xf.xk", "d", "g", "s"), mos("xtop.xck.xp", "x", "0", "vdda", "pmos")]
    found = devices_bench.peaks(devices, record)
    assert found[("hv", "V_GD")].value == pytest.approx(2.9)
    assert found[("hv", "V_GD")].device == "xtop.xf.xk"
    assert found[("hv", "V_GD")].time == pytest.approx(2e-6)
    assert found[("hv", "V_GS")].value == pytest.approx(3.3)
    assert found[("hv", "V_GS")].device == "xtop.xck.xp"


def test_lv_devices_are_kept_apart_from_hv():
    time = np.array([0.0, 1e-6])
    record = Record(time, {"a": [1.2, 1.5], "y": [0.0, 0.0], "vddd": [1.2, 1.2]})
    devices = [mos("xtop.xl.xmin", "y", "a", "0", oxide="lv"), mos("xtop.xl.xmn1", "y", "vddd", "0")]
    found = devices_bench.peaks(devices, record)
    assert found[("lv", "V_GS")].value == pytest.approx(1.5)
    assert found[("hv", "V_GS")].value == pytest.approx(1.2)
    lines = devices_bench._rating_lines(found, lv_present=True)
    assert "max_lv_v = 1.5000" in lines
    assert "max_vgs_v = 1.2000" in lines


def test_excursion_below_ground_and_above_the_supply_in_both_orders():
    time = np.array([0.0, 1e-6, 2e-6])
    # a node kicked 0.76 V below ground at 1 us, another 0.2 V above VDDA at 2 us
    below = {"a": [0.5, -0.76, 0.3], "b": [3.0, 3.2, 3.5]}
    above = {"a": [0.5, -0.1, 0.3], "b": [3.0, 3.2, 3.5]}
    for voltages, node, value, instant in ((below, "a", 0.76, 1e-6), (above, "b", 0.2, 2e-6)):
        record = Record(time, {**voltages, "vdda": [3.3, 3.3, 3.3]})
        for order in (["a", "b"], ["b", "a"]):
            found = devices_bench.excursion(order + ["0", "vdda"], record)
            assert (found.node, found.time) == (node, instant)
            assert found.value == pytest.approx(value)


def test_excursion_follows_the_supply_and_is_zero_inside_the_rails():
    time = np.array([0.0, 1e-6])
    # 3.0 V is inside a 3.3 V rail but 0.1 V above a 2.9 V one
    record = Record(time, {"a": [3.0, 3.0], "vdda": [3.3, 2.9]})
    assert devices_bench.excursion(["a"], record).value == pytest.approx(0.1)
    record = Record(time, {"a": [1.0, 2.0], "vdda": [3.3, 3.3]})
    assert devices_bench.excursion(["a"], record).value == 0.0


def test_excursion_without_the_supply_raises():
    record = Record([0.0, 1e-6], {"a": [1.0, 1.0]})
    with pytest.raises(BenchError, match="vdda"):
        devices_bench.excursion(["a"], record)


def test_a_node_missing_from_the_record_raises():
    record = Record([0.0, 1e-6], {"g": [1.0, 1.0], "d": [0.0, 0.0]})
    with pytest.raises(BenchError, match="node s"):
        devices_bench.peaks([mos("xtop.xf.xm", "d", "g", "s")], record)


def test_a_record_of_the_wrong_length_raises():
    record = Record([0.0, 1e-6], {"g": [1.0], "d": [0.0, 0.0]})
    with pytest.raises(BenchError, match="points"):
        devices_bench.peaks([mos("xtop.xf.xm", "d", "g", "0")], record)


# Headroom margins

def snapshot(state, voltages, vdsat, current):
    return Snapshot(state, 0.0, voltages, vdsat, current)


def test_least_margin_found_in_the_second_state():
    memory = mos("xtop.xf.xm1", "n1", "g1", "vdda", "pmos")
    source = mos("xtop.xf.xj1", "nj", "vbn", "0")
    devices = [memory, source]
    first = snapshot("x +1 uA phase 1", {"n1": 2.9, "g1": 2.4, "vdda": 3.3, "nj": 0.9, "vbn": 1.1},
                     {memory.device: 0.2, source.device: 0.4}, {memory.device: 1e-6, source.device: 1e-6})
    # the memory drain rises to 3.05 V: 0.25 V across it, 0.2 V of it needed
    second = snapshot("x -1 uA phase 2", {"n1": 3.05, "g1": 2.4, "vdda": 3.3, "nj": 0.9, "vbn": 1.1},
                      {memory.device: 0.2, source.device: 0.4}, {memory.device: 1.5e-6, source.device: 1e-6})
    for order in ([first, second], [second, first]):
        worst, off = devices_bench.least_margin(devices_bench.margins(devices, order))
        assert worst.value == pytest.approx(0.05)
        assert worst.device == "xtop.xf.xm1"
        assert worst.state == "x -1 uA phase 2"
        assert worst.drain_source == pytest.approx(0.25)
        assert off == {"x +1 uA phase 1": 0, "x -1 uA phase 2": 0}


def test_a_device_in_triode_gives_a_negative_margin():
    cascode = mos("xtop.xf.xk1", "d", "vbnc", "nj")
    state = snapshot("x +1 uA phase 1", {"d": 1.0, "vbnc": 1.7, "nj": 0.95}, {cascode.device: 0.15},
                     {cascode.device: 2e-6})
    worst, _ = devices_bench.least_margin(devices_bench.margins([cascode], [state]))
    assert worst.value == pytest.approx(-0.1)


def test_devices_that_are_off_are_counted_not_judged():
    on = mos("xtop.xf.xa", "a", "g", "0")
    off = mos("xtop.xf.xb", "b", "g", "0")
    state = snapshot("x +1 uA phase 1", {"a": 0.8, "b": 0.0, "g": 1.0}, {on.device: 0.3, off.device: 0.1},
                     {on.device: 1e-6, off.device: 1e-12})
    worst, counted_off = devices_bench.least_margin(devices_bench.margins([on, off], [state]))
    assert worst.device == "xtop.xf.xa"
    assert worst.value == pytest.approx(0.5)
    assert counted_off == {"x +1 uA phase 1": 1}


def test_missing_node_or_operating_point_raises():
    device = mos("xtop.xf.xa", "a", "g", "0")
    no_node = snapshot("x +1 uA phase 1", {"g": 1.0}, {device.device: 0.3}, {device.device: 1e-6})
    with pytest.raises(BenchError, match="node a"):
        devices_bench.margins([device], [no_node])
    no_vdss = snapshot("x +1 uA phase 1", {"a": 1.0, "g": 1.0}, {}, {device.device: 1e-6})
    with pytest.raises(BenchError, match="vdss"):
        devices_bench.margins([device], [no_vdss])


def test_nothing_on_raises():
    device = mos("xtop.xf.xa", "a", "g", "0")
    state = snapshot("x +1 uA phase 1", {"a": 1.0, "g": 0.0}, {device.device: 0.1}, {device.device: 0.0})
    with pytest.raises(BenchError, match="carries current"):
        devices_bench.least_margin(devices_bench.margins([device], [state]))


def test_phase_instants_of_the_last_whole_cycle():
    period = 20e-6
    time = np.linspace(0, 2 * period, 4001)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    late_one, late_two = devices_bench.phase_instants(time, clock, period)
    assert late_one == pytest.approx(period + 0.45 * period, abs=2e-8)
    assert late_two == pytest.approx(1.5 * period + 0.45 * period, abs=2e-8)


# Whole bench on the kit, with a stand-in fixture

def kit_environment(tmp_path, vdd=3.3):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    start_up = (kit / ".spiceinit").read_text().replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
    (tmp_path / ".spiceinit").write_text(start_up)
    header = tmp_path / "header.sp"
    header.write_text(f"* tt\n.lib {kit}/models/cornerMOSlv.lib mos_tt\n.lib {kit}/models/cornerMOShv.lib mos_tt\n"
                      f".option seed=1 reltol=1e-4 method=gear\n.temp 27\n.param vdd={vdd}\n.param vddd=1.2\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no cells\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SPICE_USERINIT_DIR=str(tmp_path))
    return environment


def run_bench(environment, fixture):
    command = [sys.executable, "-m", "lq.devices_bench", "--fixture", str(fixture), "--tone-cycles", "4",
               "--parked-time", "80e-6", "--settle-cycles", "4"]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def printed(done):
    found = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


@pytest.mark.kit
def test_stand_in_on_the_kit(tmp_path):
    done = run_bench(kit_environment(tmp_path), CASES / "devices_fixture.sp")
    assert done.returncode == 0, done.stderr
    found = printed(done)

    # six records: running and parked with the tone, parked at +1 and -1 uA DC, running at +1 and -1 uA DC.
    # Inverters from the rail put the clock's full 3.3 V across gate and source, and gate and drain.
    assert found["max_vgs_v"] == [pytest.approx(3.3, abs=0.02)] * 6
    assert found["max_lv_v"][0] == pytest.approx(3.3, abs=0.02)

    # Parked, the stand-in's input has no path for a current drawn out of the pin, so at -1 uA DC IIN
    # sits on a junction below VSS; every other record stays within its rails up to the edge kicks.
    vgd, beyond = found["max_vgd_v"], found["rail_excursion_v"]
    assert vgd[:3] + vgd[4:] == [pytest.approx(3.3, abs=0.02)] * 5 and vgd[3] > 3.5
    assert len(beyond) == 6 and beyond[3] > 0.5
    assert all(0 <= value < 0.3 for value in beyond[:3] + beyond[4:])
    assert "parked with EN low at -1 uA DC" in done.stdout and "beyond VSS or VDDA: iin at" in done.stdout
    assert found["devices_checked"] == [10]
    assert found["devices_off"] == [1]
    assert found["margin_devices"] == [4]

    # 1 uA in the NMOS diode at -1 uA: V_GS 1.075 V less its vdss of about 0.38 V
    assert found["min_margin_v"] == [pytest.approx(0.69, abs=0.03)]
    assert "least margin: xtop.xf.xd at x -1 uA phase" in done.stdout
    assert "off under 50 nA, not judged: 1 (x +1 uA phase 1)" in done.stdout
    assert (tmp_path / "devices_ngspice.log").is_file()


@pytest.mark.kit
def test_a_fixture_without_a_signal_path_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text((CASES / "devices_fixture.sp").read_text().replace("XF VDDA VSS IIN P1 standin_path", ""))
    done = run_bench(kit_environment(tmp_path), fixture)
    assert done.returncode != 0
    assert "meant to be in saturation" in done.stderr


@pytest.mark.kit
def test_a_failed_stage_fails_the_bench_after_the_others_report(tmp_path):
    # without a tstep parameter the headroom step can't be placed, so that stage alone fails
    fixture = tmp_path / "fixture.sp"
    fixture.write_text((CASES / "devices_fixture.sp").read_text().replace("tstep", "tdelay"))
    done = run_bench(kit_environment(tmp_path), fixture)
    assert done.returncode != 0
    assert "error: headroom:" in done.stderr
    assert "headroom: failed" in done.stdout
    assert len(printed(done)["max_vgs_v"]) == 4
    assert "min_margin_v" not in printed(done)


def test_missing_header_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path))
    done = run_bench(environment, CASES / "devices_fixture.sp")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_session_log_cuts_the_listing_to_one_line_and_keeps_the_rest():
    output = ["Circuit: x", "  1 : n.a d g s b", "  2 : n.b d g s b", "Reference value :  0.0", "done"]
    text = devices_bench.session_log(output, (1, 3))
    assert text.splitlines() == ["Circuit: x", "(expanded listing, 2 lines)", "Reference value :  0.0", "done"]
    assert devices_bench.session_log(output, (0, 0)).splitlines() == output
