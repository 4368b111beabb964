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
