import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("timer_layout", ROOT / "layout" / "timer.py")
timer = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(timer)

COUNTS = {"XCsc": 16, "XCn": 16, "XCdc": 17}


def test_array_has_every_unit_and_a_dummy_ring():
    rows = timer.common_centroid(COUNTS)
    assert len(rows) == 9 and all(len(row) == 9 for row in rows)
    found = Counter(label for row in rows for label in row)
    assert found == Counter({**COUNTS, None: 32})
    ring = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    assert set(ring) == {None}


@pytest.mark.parametrize("label", sorted(COUNTS))
def test_every_capacitor_is_centred(label):
    rows = timer.common_centroid(COUNTS)
    assert timer.centroid(rows, label) == pytest.approx((4.0, 4.0))


def test_odd_group_takes_the_centre_cell():
    rows = timer.common_centroid(COUNTS)
    assert rows[4][4] == "XCdc"


def test_groups_are_spread_over_the_array():
    rows = timer.common_centroid(COUNTS)
    for label in COUNTS:
        spots = [(r, c) for r, row in enumerate(rows) for c, name in enumerate(row) if name == label]
        assert len({r for r, _ in spots}) >= 5 and len({c for _, c in spots}) >= 5


def test_centroid_sees_a_moved_unit():
    rows = timer.common_centroid(COUNTS)
    spot = next((r, c) for r, row in enumerate(rows) for c, name in enumerate(row)
                 if name == "XCdc" and (r, c) != (4, 4))
    rows[spot[0]][spot[1]] = None
    rows[0][0] = "XCdc"
    assert timer.centroid(rows, "XCdc") != pytest.approx((4.0, 4.0))


@pytest.mark.parametrize("counts", [
    {"XCsc": 16, "XCn": 16, "XCdc": 16},    # 48 units fill no square
    {"XCsc": 15, "XCn": 17, "XCdc": 17},    # three odd groups, one centre
    {"XCsc": 18, "XCn": 18, "XCdc": 0},     # 36 fills an even square only
])
def test_array_refuses_counts_it_cannot_centre(counts):
    with pytest.raises(timer.LayoutError):
        timer.common_centroid(counts)


def test_mirror_rows_share_one_centroid():
    rows = timer.interdigitate({"XM1": 10, "XM2": 10}, single="XMy")
    assert [len(row) for row in rows] == [22, 22]
    fingers = Counter(name for row in rows for name in row)
    assert fingers == Counter({"XM1": 20, "XM2": 20, "XMy": 1, None: 3})
    assert rows[0][-1] == "XMy" and rows[0][0] is None and rows[1][0] is None and rows[1][-1] is None
    assert rows[0][1] == "XM1" and rows[1][1] == "XM2"

    def mean(name):
        spots = [index for row in rows for index, found in enumerate(row) if found == name]
        return sum(spots) / len(spots)
    assert mean("XM1") == pytest.approx(mean("XM2"))


def test_mirror_centroid_moves_with_unequal_devices():
    rows = timer.interdigitate({"XM1": 10, "XM2": 16}, single="XMy")
    fingers = Counter(name for row in rows for name in row)
    assert fingers["XM1"] == 20 and fingers["XM2"] == 32


def test_mirror_refuses_an_odd_pair_count():
    with pytest.raises(timer.LayoutError):
        timer.interdigitate({"XM1": 10, "XM2": 15})


def test_stripes_follow_the_fingers():
    drains = {"A": "da", "B": "db", "Y": "dy"}
    nets = timer.stripe_nets([None, "A", "A", "B", "B", "Y"], "vdd", drains)
    assert nets == ["vdd", "vdd", "da", "vdd", "db", "vdd", "dy"]


@pytest.mark.parametrize("fingers", [
    ["A", None],            # dummy beside a drain
    ["A", "B"],             # two devices on one drain
])
def test_stripes_refuse_a_shorted_drain(fingers):
    with pytest.raises(timer.LayoutError):
        timer.stripe_nets(fingers, "vdd", {"A": "da", "B": "db"})


def test_tracks_are_shared_only_by_spans_apart():
    tracks = timer.assign_tracks({"a": (0, 1000), "b": (500, 3000), "c": (2000, 4000), "d": (3900, 5000)})
    assert tracks["a"] != tracks["b"]
    assert tracks["c"] == tracks["a"]
    assert tracks["d"] != tracks["c"]
    assert len(set(tracks.values())) == 2


def test_the_drawn_netlist_fits_the_plan():
    ports, instances = timer.read_netlist()
    assert ports == ["avin", "gnd", "vref", "sel_a", "tmr_a", "isen_a", "isen_b", "ib", "ret", "tdone"]
    groups = timer.unit_groups(instances, timer.CAP_GROUPS)
    rows = timer.common_centroid({name: len(units) for name, units in groups.items()})
    assert timer.centroid(rows, "XCdc") == timer.centroid(rows, "XCsc")
    assert timer.mirror_pairs(instances) == {"XM1": 10, "XM2": 10}
    planned = (set(timer.SWITCH_ROW) | set(timer.SENSE_ROW) | set(sum(timer.COMPARATOR_ROWS, ()))
               | set(sum(timer.LOOP_ROWS, ())) | set(timer.MIRROR) | set(timer.BIG_CAPS)
               | set(timer.RESISTORS) | {timer.LEAK} | {unit for units in groups.values() for unit in units})
    assert planned == set(instances)


def test_values_are_read_with_their_units():
    assert timer.parse_value("7.43u") == pytest.approx(7.43e-6)
    assert timer.parse_value("2") == 2.0
    with pytest.raises(timer.LayoutError):
        timer.parse_value("7.43q")
    with pytest.raises(timer.LayoutError):
        timer.parse_value("wide")


@pytest.mark.parametrize("text", [
    "* no cell here\n",
    ".subckt timer a b\nXM1 a b a a sg13_hv_pmos w=1u l=1u\n",                  # no .ends
    ".subckt timer a b\nM1 a b a a sg13_hv_pmos w=1u l=1u\n.ends\n",           # not a kit subcircuit
    ".subckt timer a b\nXM1 a b a a sg13_hv_pmos w=1x l=1u\n.ends\n",          # garbled width
])
def test_garbled_netlists_fail(tmp_path, text):
    path = tmp_path / "timer.spice"
    path.write_text(text)
    with pytest.raises(timer.LayoutError):
        timer.read_netlist(path)


def test_units_of_unequal_size_fail():
    instances = {
        "XCdc1": timer.Instance("XCdc1", ["t", "gnd"], "cap_cmim", {"w": 7.43e-6, "l": 7.43e-6}),
        "XCdc2": timer.Instance("XCdc2", ["t", "gnd"], "cap_cmim", {"w": 7.5e-6, "l": 7.43e-6}),
    }
    with pytest.raises(timer.LayoutError):
        timer.unit_groups(instances, ("XCdc",))
    with pytest.raises(timer.LayoutError):
        timer.unit_groups(instances, ("XCdc", "XCsc"))
