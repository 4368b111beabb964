import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import records
from lq import post, response

ROOT = Path(__file__).resolve().parents[1]
STEP_INFO = {"before": 10, "amplitude": 1e-6}


def step_currents(amplitude=1e-6, before=10, count=80):
    return np.r_[np.zeros(before), amplitude * response.step_response(count)]


def figures(capsys, monkeypatch, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    found = {}
    for line in printed.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def failure(capsys, monkeypatch, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    printed = capsys.readouterr()
    assert status == 1
    assert printed.out == ""
    return printed.err


# Step

def test_step_of_the_ideal_filter(tmp_path, capsys, monkeypatch):
    records.write(tmp_path, "step50", step_currents(), 50e3, STEP_INFO)
    found = figures(capsys, monkeypatch, tmp_path, "step")
    assert found["fs_over_fo"] == [pytest.approx(12.374, abs=0.01)]
    assert found["settle_cycles"] == [21]
    assert found["tail_pp_na"] == [pytest.approx(0.466, abs=0.01)]
    assert found["dc_gain"] == [pytest.approx(1.0, abs=1e-4)]
    assert found["overshoot_pct"] == [pytest.approx(12.0, abs=0.1)]


def test_step_prints_every_record(tmp_path, capsys, monkeypatch):
    records.write(tmp_path, "step50", step_currents(), 50e3, STEP_INFO)
    slow = np.r_[np.zeros(10), 1e-6 * response.step_response(160)[1::2]]
    records.write(tmp_path, "step25", slow, 25e3, STEP_INFO)
    found = figures(capsys, monkeypatch, tmp_path, "step")
    assert found["fs_over_fo"] == [pytest.approx(12.374 / 2, abs=0.1), pytest.approx(12.374, abs=0.01)]
    assert len(found["settle_cycles"]) == len(found["tail_pp_na"]) == 2


def test_inverted_step_shows_in_dc_gain(tmp_path, capsys, monkeypatch):
    records.write(tmp_path, "step50", step_currents(-1e-6), 50e3, STEP_INFO)
    found = figures(capsys, monkeypatch, tmp_path, "step")
    assert found["dc_gain"] == [pytest.approx(-1.0, abs=1e-4)]


def test_step_sampled_at_the_rising_edge_fails(tmp_path, capsys, monkeypatch):
    records.write(tmp_path, "step50", step_currents(), 50e3, STEP_INFO)
    info = tmp_path / "step50.info"
    first = records.first_instant(50e3) - 0.5 / 50e3
    info.write_text(info.read_text().replace(f"first = {records.first_instant(50e3)!r}", f"first = {first!r}"))
    assert "output phase" in failure(capsys, monkeypatch, tmp_path, "step")


# Gain

@pytest.mark.parametrize("phase", [0.0, 1.3, -2.0])
def test_gain_against_the_quantized_response(tmp_path, capsys, monkeypatch, phase):
    for name, ratio in (("gain_fo", 12.5), ("gain_2fo", 6.25)):
        tone = records.tone(25, 1 / ratio, 0.5e-6 * 10 ** (response.gain_db(1 / ratio) / 20), phase)
        records.write(tmp_path, name, tone, 50e3, {"f": 50e3 / ratio, "amplitude": 0.5e-6})
    found = figures(capsys, monkeypatch, tmp_path, "gain")
    assert found["gain_fs12p5_db"] == [pytest.approx(-2.826, abs=1e-3)]
    assert found["gain_fs6p25_db"] == [pytest.approx(-26.181, abs=1e-3)]
    assert found["err_fs12p5_db"] == [pytest.approx(0.0, abs=1e-5)]
    assert found["err_fs6p25_db"] == [pytest.approx(0.0, abs=1e-5)]


def test_gain_error_has_the_sign_of_the_excess(tmp_path, capsys, monkeypatch):
    tone = records.tone(25, 0.08, 2 * 0.5e-6 * 10 ** (response.gain_db(0.08) / 20), 0.4)
    records.write(tmp_path, "gain_fo", tone, 50e3, {"f": 4e3, "amplitude": 0.5e-6})
    found = figures(capsys, monkeypatch, tmp_path, "gain")
    assert found["err_fs12p5_db"] == [pytest.approx(20 * math.log10(2), abs=1e-4)]


def test_gain_record_that_is_not_coherent_fails(tmp_path, capsys, monkeypatch):
    records.write(tmp_path, "gain_fo", records.tone(24, 0.08, 0.3e-6), 50e3, {"f": 4e3, "amplitude": 0.5e-6})
    assert "not coherent" in failure(capsys, monkeypatch, tmp_path, "gain")


# THD

def test_thd_records_are_named_after_their_files(tmp_path, capsys, monkeypatch):
    half = records.tone(100, 0.02, 0.5e-6, 0.2, harmonics=[(3, 0.01)])
    full = records.tone(100, 0.02, 1e-6, 0.9, harmonics=[(2, 0.003), (3, 0.004)])
    records.write(tmp_path, "thd", half, 50e3, {"f": 1e3, "amplitude": 0.5e-6})
    records.write(tmp_path, "thd_full", full, 50e3, {"f": 1e3, "amplitude": 1e-6})
    found = figures(capsys, monkeypatch, tmp_path, "thd")
    assert found["thd_dbc"] == [pytest.approx(-40.0, abs=0.01)]
    assert found["thd_full_dbc"] == [pytest.approx(-46.02, abs=0.01)]


def test_thd_of_one_tone_period_counts_harmonics_to_the_tenth(tmp_path, capsys, monkeypatch):
    tone = records.tone(50, 0.02, 0.5e-6, 0.4, harmonics=[(2, 0.006), (10, 0.008), (11, 0.5)])
    records.write(tmp_path, "thd", tone, 50e3, {"f": 1e3, "amplitude": 0.5e-6})
    assert "fit" in failure(capsys, monkeypatch, tmp_path, "thd")
    tone = records.tone(50, 0.02, 0.5e-6, 0.4, harmonics=[(2, 0.006), (10, 0.008)])
    records.write(tmp_path, "thd", tone, 50e3, {"f": 1e3, "amplitude": 0.5e-6})
    assert figures(capsys, monkeypatch, tmp_path, "thd")["thd_dbc"] == [pytest.approx(-40.0, abs=0.01)]


# Missing and garbled input

def write_step(folder):
    records.write(folder, "step50", step_currents(), 50e3, STEP_INFO)
    return folder / "step50.txt", folder / "step50.info"


def test_missing_folder_variable_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["step"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_bench_is_a_usage_error(capsys):
    assert post.main(["noise"]) == 2
    assert post.main([]) == 2


def test_empty_folder_fails(tmp_path, capsys, monkeypatch):
    assert "no step" in failure(capsys, monkeypatch, tmp_path, "step")


@pytest.mark.parametrize("missing", [".txt", ".info"])
def test_record_without_its_pair_fails(tmp_path, capsys, monkeypatch, missing):
    write_step(tmp_path)
    (tmp_path / f"step50{missing}").unlink()
    assert f"no step50{missing}" in failure(capsys, monkeypatch, tmp_path, "step")


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.9])
def test_record_cut_short_fails(tmp_path, capsys, monkeypatch, cut):
    waveform, _ = write_step(tmp_path)
    text = waveform.read_text()
    waveform.write_text(text[: int(len(text) * cut)])
    message = failure(capsys, monkeypatch, tmp_path, "step")
    assert "columns" in message or "outside" in message or "not numbers" in message


def test_nan_in_record_fails(tmp_path, capsys, monkeypatch):
    waveform, _ = write_step(tmp_path)
    lines = waveform.read_text().splitlines()
    words = lines[200].split()
    lines[200] = " ".join(words[:1] + ["nan"] + words[2:])
    waveform.write_text("\n".join(lines) + "\n")
    assert "NaN" in failure(capsys, monkeypatch, tmp_path, "step")


def test_wrong_header_fails(tmp_path, capsys, monkeypatch):
    waveform, _ = write_step(tmp_path)
    waveform.write_text(waveform.read_text().replace("v(vmid)", "v(vref)", 1))
    assert "header" in failure(capsys, monkeypatch, tmp_path, "step")


@pytest.mark.parametrize("change, message", [(("before = 10", ""), "lacks before"),
                                             (("count = 90", "count = ninety"), "not a number"),
                                             (("count = 90", "count: 90"), "not 'name = number'"),
                                             (("before = 10", "before = 10\nbefore = 11"), "twice"),
                                             (("before = 10", "before = 90"), "doesn't split")])
def test_garbled_info_fails(tmp_path, capsys, monkeypatch, change, message):
    _, info = write_step(tmp_path)
    assert change[0] in info.read_text()
    info.write_text(info.read_text().replace(*change))
    assert message in failure(capsys, monkeypatch, tmp_path, "step")


def test_command_line_exit_codes(tmp_path):
    write_step(tmp_path)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    good = subprocess.run([sys.executable, "-m", "lq.post", "step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    assert "settle_cycles = 21" in good.stdout.splitlines()
    (tmp_path / "step50.info").unlink()
    bad = subprocess.run([sys.executable, "-m", "lq.post", "step"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert bad.returncode == 1 and bad.stdout == ""


# A record written by ngspice itself

def test_record_written_by_ngspice(tmp_path, capsys, monkeypatch):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    fs, currents = 50e3, step_currents()
    time, iout, _, _ = records.waveform(currents, fs)
    pairs = [f"{t:.12g} {v:.12g}" for t, v in zip(time, iout)]
    deck = "\n".join([
        "step record in the benches' format",
        ".param fs=50k tclk=1u vddd=1.2",
        ".csparam fs={fs}",
        ".csparam tclk={tclk}",
        "Vclk clk 0 PULSE(0 {vddd} {tclk} 10n 10n {0.5/fs-10n} {1/fs})",
        f"Vmid vmid 0 {records.VMID}",
        "Vout iout 0 PWL(",
        *(f"+ {pair}" for pair in pairs),
        "+ )",
        ".control",
        "set num_threads=1",
        f"tran 200n {time[-1]:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step50.txt v(iout) v(vmid) v(clk)",
        "let first = tclk + 0.5/fs + 5n + 0.45/fs",
        'echo "fs = $&fs" > step50.info',
        'echo "first = $&first" >> step50.info',
        f'echo "count = {currents.size}" >> step50.info',
        'echo "before = 10" >> step50.info',
        'echo "amplitude = 1e-6" >> step50.info',
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(capsys, monkeypatch, tmp_path, "step")
    assert found["fs_over_fo"] == [pytest.approx(12.374, abs=0.01)]
    assert found["settle_cycles"] == [21]
    assert found["tail_pp_na"] == [pytest.approx(0.466, abs=0.01)]
