import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lq import ngspice
from lq.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]

RC_DECK = """rc step
.param rval=1k
R1 in out {rval}
C1 out 0 1n
V1 in 0 PULSE(0 1 1u 1n 1n 100u 200u)
.end
"""

TEMPERATURE_DECK = """resistor with a temperature coefficient
.temp 27
I1 0 a 1m
R1 a 0 1k tc1=0.01
.end
"""


def test_rc_step_matches_its_time_constant():
    with ngspice.Session(RC_DECK) as session:
        session.analysis("tran 10n 5u")
        time, out = session.vector("time"), session.vector("v(out)")
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(5e-6)
    assert out[-1] == pytest.approx(1 - math.exp(-4.0), abs=2e-3)


def test_alterparam_and_reset_change_the_circuit():
    with ngspice.Session(RC_DECK) as session:
        session.command("alterparam rval=2k")
        session.command("reset")
        session.analysis("tran 10n 5u")
        out = session.vector("out")
    assert out[-1] == pytest.approx(1 - math.exp(-2.0), abs=2e-3)


def test_temperature_option_takes_effect_and_reset_restores_the_deck():
    with ngspice.Session(TEMPERATURE_DECK) as session:
        session.command("option temp=85")
        session.analysis("op")
        hot = session.vector("a")[0]
        session.command("reset")
        session.analysis("op")
        again = session.vector("a")[0]
        printed = "\n".join(session.output)
    assert hot == pytest.approx(1.0 + 0.01 * 58, rel=1e-9)
    assert again == pytest.approx(1.0, rel=1e-9)
    assert "TEMP = 85.000000" in printed


def test_printed_output_is_captured():
    with ngspice.Session(RC_DECK) as session:
        assert session.command("echo marker-for-the-test") == ["marker-for-the-test"]
        assert "marker-for-the-test" in session.output


@pytest.mark.parametrize("command", ["frobnicate", "alterparam nothere=1", "tran 1u 0", "let x = 1/0"])
def test_error_lines_raise(command):
    with ngspice.Session(RC_DECK) as session:
        with pytest.raises(NgspiceError):
            session.command(command)


def test_analysis_must_make_a_plot():
    with ngspice.Session(RC_DECK) as session:
        with pytest.raises(NgspiceError):
            session.analysis("echo no analysis here")


def test_missing_vector_raises():
    with ngspice.Session(RC_DECK) as session:
        session.analysis("tran 10n 1u")
        with pytest.raises(NgspiceError, match="no real vector"):
            session.vector("v(nowhere)")


def test_bad_circuit_raises_and_frees_the_library():
    with pytest.raises(NgspiceError, match="did not load"):
        ngspice.Session("broken\nX1 a b no_such_cell\n.end\n")
    with ngspice.Session(RC_DECK) as session:
        session.analysis("tran 10n 1u")


def test_one_circuit_at_a_time():
    with ngspice.Session(RC_DECK):
        with pytest.raises(NgspiceError, match="another circuit"):
            ngspice.Session(RC_DECK)


def test_start_up_file_from_spice_userinit_dir(tmp_path, monkeypatch):
    marker = f"start-up-{tmp_path.name}"
    (tmp_path / ".spiceinit").write_text(f"* comment line\n\necho {marker}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with ngspice.Session(RC_DECK) as session:
        assert marker in session.output


def test_spice_userinit_dir_without_its_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(NgspiceError, match="no .spiceinit"):
        ngspice.Session(RC_DECK)


def test_missing_library_raises(monkeypatch):
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: None)
    monkeypatch.setattr(ngspice, "LIBRARY_PLACES", ("/nonexistent/libngspice.so",))
    with pytest.raises(NgspiceError, match="not installed"):
        ngspice.library_path()


def test_fatal_error_leaves_the_process_unusable():
    # ngspice can't recover from a missing include in this process, so it is tried in a child process.
    script = (
        "from lq import ngspice\n"
        "try:\n"
        "    ngspice.Session('x\\n.include /nonexistent/file.sp\\nR1 a 0 1\\n.end\\n')\n"
        "except ngspice.NgspiceError as error:\n"
        "    print('first:', error)\n"
        "try:\n"
        "    ngspice.Session('y\\nR1 a 0 1\\n.end\\n')\n"
        "except ngspice.NgspiceError as error:\n"
        "    print('second:', error)\n"
    )
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "first: the circuit did not load" in done.stdout
    assert "second: ngspice stopped" in done.stdout


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    assert (kit / ".spiceinit").is_file(), f"no .spiceinit in {kit}"
    return root, kit


def nmos_deck(kit):
    return f"""nmos diode at 1 uA
.lib {kit}/models/cornerMOShv.lib mos_tt
.temp 27
I1 0 d 1u
XM1 d d 0 0 sg13_hv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.end
"""


@pytest.mark.kit
def test_kit_nmos_loads_its_osdi_model(tmp_path, monkeypatch):
    root, kit = kit_folder()
    start_up = (kit / ".spiceinit").read_text().replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
    (tmp_path / ".spiceinit").write_text(start_up)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with ngspice.Session(nmos_deck(kit)) as session:
        session.analysis("op")
        gate = session.vector("d")[0]
    assert gate == pytest.approx(1.075, abs=0.01)


@pytest.mark.kit
def test_kit_nmos_fails_without_the_start_up_file(tmp_path):
    # The OSDI models can't be unloaded, so this runs in a fresh process.
    _, kit = kit_folder()
    (tmp_path / "deck.sp").write_text(nmos_deck(kit))
    script = (
        "import sys\n"
        "from pathlib import Path\n"
        "from lq import ngspice\n"
        "try:\n"
        "    ngspice.Session(Path(sys.argv[1]).read_text())\n"
        "except ngspice.NgspiceError as error:\n"
        "    print('raised:', error)\n"
    )
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "deck.sp")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "raised: the circuit did not load" in done.stdout
