import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lq import trim, trim_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def standin_offset(vdd, temperature, code):
    """The stand-in's offset in nA: 1 V over 14.084507 Mohm with tc1 = 2e-3, vdd over 100 Mohm, 9 nA DAC."""
    temperature_term = 1e3 / 14.084507 / (1 + 2e-3 * (temperature - 27))
    carry = 4.5 if abs(code) >= 8 else 0.0
    return temperature_term + 10 * vdd + 9 * code - (carry if code > 0 else -carry if code < 0 else 0.0)


def run_bench(tmp_path, fixture=CASES / "trim_fixture.sp", header=CASES / "trim_header.sp",
              netlist=CASES / "trim_netlist.sp", extra=()):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDDD="1.2")
    if header:
        environment["SIGNOFF_HEADER"] = str(header)
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    command = [sys.executable, "-m", "lq.trim_bench", "--fixture", str(fixture), *extra]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def printed(done):
    found = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_trim_and_held_offsets_of_the_standin(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done)

    # Trim at 27 C and 3.3 V, whatever the header's own .temp and vdd say
    assert found["offset_untrimmed_na"] == [pytest.approx(standin_offset(3.3, 27, 0), abs=0.01)]
    assert found["trim_code"] == [-12]
    assert found["offset_trimmed_na"] == [pytest.approx(standin_offset(3.3, 27, -12), abs=0.01)]
    assert found["dac_step_na"] == [pytest.approx(9.0, abs=0.01)]

    held = [standin_offset(vdd, temperature, -12)
            for temperature in trim_bench.HELD_TEMPERATURES for vdd in trim_bench.HELD_SUPPLIES]
    assert found["offset_held_na"] == [pytest.approx(value, abs=0.01) for value in held]
    assert (tmp_path / "trim_ngspice.log").is_file()


def test_search_changes_the_pins_inside_one_transient(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    log = (tmp_path / "trim_ngspice.log").read_text()
    halts = [float(value) for value in re.findall(r"condition met: stop\s+when time > (\S+)", log)]

    # trim transient: first read 40 cycles after the clock starts at 20 us, then a read 3 cycles after
    # each of the four code changes; each held transient halts once, at its supply step
    assert halts == pytest.approx([820e-6, 880e-6, 940e-6, 1000e-6, 1060e-6, 820e-6, 820e-6])
    assert log.count("\nDoing analysis at TEMP = -40.000000") == 2


def test_output_still_decaying_at_the_first_read_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text((CASES / "trim_fixture.sp").read_text() + "Idecay 0 iout exp(50n 0 0 200u 10 1)\n")
    done = run_bench(tmp_path, fixture)
    assert done.returncode == 1
    assert "first read at code 0: not settled" in done.stderr and done.stdout == ""


def test_dac_that_settles_slowly_after_a_code_change_fails(tmp_path):
    # the DAC's current reaches the pin through a 50 us lag
    netlist = tmp_path / "netlist.sp"
    text = (CASES / "trim_netlist.sp").read_text().replace("Bdac 0 iout", "Bdac 0 lag")
    netlist.write_text(text.replace(".ends", "Rlag lag 0 1Meg\nClag lag 0 50p\nGlag 0 iout lag 0 1u\n.ends"))
    done = run_bench(tmp_path, netlist=netlist)
    assert done.returncode == 1
    assert "read at code -10: not settled" in done.stderr and done.stdout == ""


def test_missing_core_supply_level_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(CASES / "trim_header.sp"),
                       SIGNOFF_NETLIST=str(CASES / "trim_netlist.sp"))
    done = subprocess.run([sys.executable, "-m", "lq.trim_bench", "--fixture", str(CASES / "trim_fixture.sp")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 1 and "SIGNOFF_VDDD is not set" in done.stderr


def test_negative_offset_takes_a_positive_code(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text((CASES / "trim_fixture.sp").read_text() + "Ishift iout 0 208n\n")
    done = run_bench(tmp_path, fixture)
    assert done.returncode == 0, done.stderr
    found = printed(done)
    assert found["offset_untrimmed_na"] == [pytest.approx(-104.0, abs=0.01)]
    assert found["trim_code"] == [12]
    assert found["offset_trimmed_na"] == [pytest.approx(-0.5, abs=0.01)]


def test_dac_step_reads_a_neighbour_when_the_search_did_not():
    result = trim.TrimResult(-15, 50.0, ((0, 200.0), (-15, 50.0)))
    reads = []

    def read(code):
        reads.append(code)
        return 200.0 + 10.0 * code

    assert trim_bench.dac_step(result, read) == pytest.approx(10.0)
    assert reads == [-14]
    result = trim.TrimResult(-3, 1.0, ((0, 31.0), (-3, 1.0), (-4, -9.0)))
    assert trim_bench.dac_step(result, read) == pytest.approx(10.0)
    assert reads == [-14]


@pytest.mark.parametrize("missing", ["header", "netlist"])
def test_missing_signoff_file_fails(tmp_path, missing):
    done = run_bench(tmp_path, **{missing: None})
    assert done.returncode == 1
    assert f"SIGNOFF_{missing.upper()} is not set" in done.stderr
    assert done.stdout == ""


def test_missing_fixture_fails(tmp_path):
    done = run_bench(tmp_path, tmp_path / "no_fixture.sp")
    assert done.returncode == 1 and "not a file" in done.stderr


def test_fixture_without_one_of_its_parameters_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    text = (CASES / "trim_fixture.sp").read_text()
    fixture.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Iin")).replace(" iin_dc=0", ""))
    done = run_bench(tmp_path, fixture)
    assert done.returncode == 1
    assert "'alterparam iin_dc=0' failed" in done.stderr and done.stdout == ""


def test_circuit_that_does_not_load_fails(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text((CASES / "trim_netlist.sp").read_text().replace("standin_top", "other_cell", 1))
    done = run_bench(tmp_path, netlist=netlist)
    assert done.returncode == 1 and "did not load" in done.stderr


def test_clock_that_starts_late_gives_too_few_samples(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text((CASES / "trim_fixture.sp").read_text().replace("tclk=20u", "tclk=600u"))
    done = run_bench(tmp_path, fixture)
    assert done.returncode == 1 and "fewer than the 12" in done.stderr
