import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import reduce  # noqa: E402


def reduced(case):
    text, summary = reduce.reduce((CASES / case).read_text())
    return reduce.read(text), summary


def by_name(netlist):
    return {device.name: device for device in netlist.devices}


def capacitance(netlist):
    """Wiring capacitance summed over each unordered pair of nets."""
    total = {}
    for capacitor in netlist.capacitors:
        key = frozenset((capacitor.a, capacitor.b))
        total[key] = total.get(key, 0.0) + capacitor.value
    return total


# PARALLEL DEVICES
def test_fingers_in_either_orientation_become_one_instance():
    netlist, _ = reduced("reduce_parallel.spice")
    devices = by_name(netlist)
    merged = devices["X0"]
    assert merged.nets == ["a", "g", "b", "gnd"]
    assert merged.count() == 4
    assert merged.number("ad") == pytest.approx(0.2e-12)      # drain side a
    assert merged.number("as") == pytest.approx(0.35e-12)     # source side b
    assert merged.number("pd") == pytest.approx(1.2e-6)
    assert merged.number("ps") == pytest.approx(1.95e-6)
    assert merged.number("w") == pytest.approx(1e-6)
    assert merged.params["pre_layout"] == "0"
    assert "X1" not in devices and "X2" not in devices


def test_other_width_or_gate_stays_apart():
    netlist, _ = reduced("reduce_parallel.spice")
    devices = by_name(netlist)
    assert devices["X3"].count() == 1 and devices["X3"].number("w") == pytest.approx(2e-6)
    assert devices["X4"].nets == ["a", "b", "g", "gnd"]


def test_capacitor_units_merge_by_plate_order_and_size():
    netlist, _ = reduced("reduce_parallel.spice")
    devices = by_name(netlist)
    assert devices["X6"].nets == ["a", "gnd"] and devices["X6"].count() == 3
    assert devices["X7"].nets == ["gnd", "a"] and devices["X7"].count() == 1
    assert devices["X11"].count() == 1
    assert "X8" not in devices and "X10" not in devices


def test_dummies_are_dropped_and_wiring_kept():
    netlist, summary = reduced("reduce_parallel.spice")
    assert sorted(by_name(netlist)) == ["X0", "X11", "X3", "X4", "X6", "X7"]
    assert "3 dummies dropped" in summary
    assert capacitance(netlist) == {frozenset(("a", "gnd")): 1.5e-15, frozenset(("a", "b")): 2e-16}


# RESISTOR CHAINS
def test_chain_becomes_one_segment_of_the_summed_length():
    netlist, summary = reduced("reduce_chain.spice")
    devices = by_name(netlist)
    assert list(devices) == ["X0"]
    assert devices["X0"].nets == ["p", "q", "gnd"]
    assert devices["X0"].number("l") == pytest.approx(75e-6)
    assert devices["X0"].number("w") == pytest.approx(0.5e-6)
    assert "rhigh chains 1, merged pieces 1" in summary


def test_chain_capacitance_moves_half_to_each_end():
    netlist, summary = reduced("reduce_chain.spice")
    total = capacitance(netlist)
    assert total.pop(frozenset(("p", "gnd"))) == pytest.approx(3e-16)
    assert total.pop(frozenset(("q", "gnd"))) == pytest.approx(3e-16)
    assert total.pop(frozenset(("p", "q"))) == pytest.approx(8e-17)
    assert total.pop(frozenset(("p", "body"))) == pytest.approx(4e-18)
    assert total.pop(frozenset(("q", "body"))) == pytest.approx(4e-18)
    assert total.pop(frozenset(("gnd", "body"))) == pytest.approx(2.5e-15)
    assert total == {}
    assert "0.050 fF that landed with both plates on one net dropped" in summary
    assert [line for _, line, _ in netlist.others] == ["Rfloat0 body 0 1e15"]


def test_long_chain_is_cut_into_pieces_no_longer_than_the_limit():
    netlist, summary = reduced("reduce_long.spice")
    pieces = [(d.nets, round(d.number("l") * 1e6, 6)) for d in netlist.devices]
    assert pieces == [(["p", "j2", "gnd"], 80), (["j2", "j4", "gnd"], 80), (["j4", "q", "gnd"], 40)]
    assert reduce.PIECE == pytest.approx(100e-6)
    assert "rhigh chains 1, merged pieces 2" in summary
    total = capacitance(netlist)
    assert total[frozenset(("p", "gnd"))] == pytest.approx(2e-16)
    assert total[frozenset(("j2", "gnd"))] == pytest.approx(3e-16 + 2e-16 + 1e-16)
    assert total[frozenset(("j4", "gnd"))] == pytest.approx(1e-16 + 1e-16)
    assert sum(total.values()) == pytest.approx(1e-15)


def test_segments_stay_apart_at_a_device_a_width_change_a_port_a_bulk_or_a_resistor():
    netlist, summary = reduced("reduce_blocked.spice")
    assert len(netlist.devices) == 10
    assert [line for _, line, _ in netlist.others] == ["R0 j4 q 1e3"]
    assert "rhigh chains 0, merged pieces 0" in summary
    assert capacitance(netlist) == {frozenset(("j2", "gnd")): 1e-16}


def test_continuation_lines_are_joined():
    text = ("* split line\n.subckt cell a b gnd\nX0 a b gnd rhigh\n+ l=20u w=0.5u b=0\n"
            "X1 a b gnd rhigh l=20u\n+ w=0.5u b=0\n.ends cell\n")
    netlist = reduce.read(reduce.reduce(text)[0])
    assert len(netlist.devices) == 2
    assert netlist.devices[0].number("l") == pytest.approx(20e-6)


# BAD INPUT
@pytest.mark.parametrize("case, message", [
    ("reduce_garbled.spice", "line 4"),
    ("reduce_unknown.spice", "unknown subcircuit 'dantenna'"),
    ("reduce_number.spice", "cannot read the number '1.5fx'"),
])
def test_bad_input_fails(case, message, tmp_path, capsys):
    target = tmp_path / "out.spice"
    assert reduce.main(["reduce.py", str(CASES / case), str(target)]) == 1
    assert message in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize("text", [
    "",
    "* only a title\n",
    ".subckt cell a b\n.ends cell\n",
    ".subckt cell a b gnd\nX0 a b gnd rhigh l=20u w=0.5u\n",
    ".subckt cell a b gnd\nX0 a b rhigh l=20u w=0.5u\n.ends cell\n",
    ".subckt cell a b gnd\nX0 a b gnd rhigh l=20u w=0.5u\n.ends cell\n.subckt two a\n.ends two\n",
])
def test_empty_or_broken_netlist_fails(text, tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(text)
    assert reduce.main(["reduce.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    assert reduce.main(["reduce.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
