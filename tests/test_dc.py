import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dc  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

TOP = """.subckt cendual pvin avin gnd
xpwr pvin gnd lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k pwr_stage
xisense pvin avin gnd gp pvin_k lx_k hs_a sns_a t4 t3 t2 t1 t0 ib vsense sns isense
.ends cendual
"""


def test_probes_both_pvin_ports():
    lines = dc.probed_top(TOP).splitlines()
    assert lines[1] == TOP.splitlines()[1]
    assert lines[2].split()[1] == "pvin_is" and lines[2].split()[5] == "pvin_k_is"
    assert lines[2].split()[2:5] == ["avin", "gnd", "gp"]
    assert "vmis_pvin pvin pvin_is 0" in lines
    assert "vmis_k pvin_k pvin_k_is 0" in lines
    assert lines[-1] == ".ends cendual"


def test_the_committed_top_level_is_probed():
    text = dc.probed_top((ROOT / dc.TOP).read_text())
    assert text.count("vmis_") == 2


@pytest.mark.parametrize("top", [
    TOP.replace("xisense", "xsense"),
    TOP + TOP.splitlines()[2] + "\n",
    TOP.replace("xisense pvin avin", "xisense avin pvin"),
    TOP.replace("gp pvin_k lx_k", "gp lx_k pvin_k"),
    "xisense pvin\n",
])
def test_refuses_a_top_it_cannot_probe(top):
    with pytest.raises(SimulationError):
        dc.probed_top(top)
