import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ngspice_run import ROOT, Setup, SimulationError, deck_text, require, run, values  # noqa: E402

DIVIDER = """* divider
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.control
op
let low = v(b)
echo "low = $&low"
.endc
.end
"""


def test_values_reads_names_and_numbers():
    log = "gain = 3.05\nS50   =  3.1e-01 from= 1e-06 to= 2e-06\nnote: x = y\ncode = -4\n"
    assert values(log) == {"gain": 3.05, "s50": 0.31, "code": -4.0}


def test_require_names_the_missing():
    assert require({"a": 1.0, "b": 2.0}, ["b", "a"], "deck") == [2.0, 1.0]
    with pytest.raises(SimulationError, match="no value for c"):
        require({"a": 1.0}, ["a", "c"], "deck")


def test_environment_must_come_from_signoff():
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Setup.from_environment({})
    setup = Setup.from_environment({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d",
                                    "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "3.0",
                                    "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "7"})
    assert (setup.vdd, setup.temp, setup.seed) == (3.0, -40.0, 7)
    text = deck_text("t", "x $ROOT/y\n.include benches/board.inc\n.include /abs/file", setup, ["cells/ea.spice"])
    lines = text.splitlines()
    assert lines[1:3] == [".include h", ".include n"]
    assert lines[3].endswith("cells/ea.spice") and "$ROOT" not in text
    assert lines[5] == f".include {ROOT / 'benches/board.inc'}"
    assert lines[6] == ".include /abs/file"


def test_run_gives_a_known_answer(tmp_path):
    log = run(tmp_path / "divider.sp", DIVIDER)
    assert values(log)["low"] == pytest.approx(0.25)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path / "broken.sp", DIVIDER.replace("r2 b 0 1k", "x2 b 0 nosuchcell"))


def test_dc_bench_reads_the_run_counts():
    sys.path.insert(0, str(ROOT / "model"))
    from dc import run_counts
    log = ("Accepted timepoints = 15076\n\nRejected timepoints = 6235\nTransient timepoints = 21349\n"
           "Transient iterations = 79645\nTransient analysis time = 494.878\n")
    assert run_counts(log) == {"accepted_points": 15076, "rejected_points": 6235, "iterations": 79645,
                               "tran_cpu_s": 494.878}
    with pytest.raises(SimulationError, match="rejected_points"):
        run_counts(log.replace("Rejected", "Refused"))


def test_figures_are_printed_and_a_non_finite_one_fails(capsys):
    from ngspice_run import print_figures
    assert print_figures({"gain": 3.05, "code": 14.0}) == 0
    assert capsys.readouterr().out == "gain = 3.05\ncode = 14\n"
    assert print_figures({"gain": float("nan")}) == 1
    assert "gain is not finite" in capsys.readouterr().err
