import os
import subprocess
import sys
from pathlib import Path

import pytest

from lq import stab_bench
from lq.devices_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]


def test_node_voltages_become_nodesets_less_the_held_gates():
    written = "\n".join([".ic v(xtop.xf.y1) = 2.4123",
                         ".ic v(h11)=2.1",
                         ".ic v(xtop.vbn) = 0.873",
                         "* a comment line"])
    assert stab_bench.nodeset_lines(written) == [".nodeset v(xtop.xf.y1) = 2.4123", ".nodeset v(xtop.vbn) = 0.873"]


def test_no_node_voltages_fail():
    with pytest.raises(BenchError, match="no node voltages"):
        stab_bench.nodeset_lines("* nothing written\n")


def test_missing_signoff_files_fail(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "lq.stab_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "SIGNOFF_HEADER is not set" in done.stderr and done.stdout == ""


def test_broken_copies_are_up_to_date():
    done = subprocess.run([sys.executable, "benches/stab_sections.py", "--check"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout


def test_every_loop_of_the_bench_has_its_break():
    sys.path.insert(0, str(ROOT / "benches"))
    import stab_sections

    text = stab_sections.text().lower()
    for _, path, tag, side in stab_bench.LOOPS:
        assert f"\nvp{tag} " in text and f"\nip{tag} " in text
    copier = text.split(".subckt stab_diff", 1)[1].split(".ends", 1)[0]
    assert "\nxs5 g5 p1b bc vdda " in copier and "\nvpc bc d5 dc 0 ac 0" in copier
    bias = text.split(".subckt stab_bias", 1)[1].split(".ends", 1)[0]
    assert "\nxpnc av vbpc nv " in bias and "\nxkb av vbnc nb " in bias and "\nvpv vbn av dc 0 ac 0" in bias


def test_a_break_on_a_missing_instance_fails():
    sys.path.insert(0, str(ROOT / "benches"))
    import stab_sections

    with pytest.raises(ValueError, match="XNONE"):
        stab_sections.cut(["XM1 D G VDDA VDDA sg13_hv_pmos"], ("XNONE",), 0, "BC")
