import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from cendual_model import Params  # noqa: E402
import presets  # noqa: E402


def test_each_rail_starts_higher_where_its_own_load_is_higher():
    # unequal loads in both orders, so swapped channels or swapped loads fail
    found = presets.bench_presets(Params(), {"light_core": (10e-3, 30e-3), "light_io": (30e-3, 10e-3)})
    vc1_light, vc2_heavy = found["light_core"][:2]
    vc1_heavy, vc2_light = found["light_io"][:2]
    assert vc1_heavy - vc1_light > 0.05
    assert vc2_heavy - vc2_light > 0.05


def test_levels_are_positive_and_below_the_heavy_pair():
    found = presets.bench_presets(Params(), {"light": (10e-3, 10e-3), "heavy": (60e-3, 60e-3)})
    assert 0 < max(found["light"][2:]) < min(found["heavy"][2:])


def test_missing_or_garbled_parameters_fail(tmp_path, capsys):
    assert presets.main(["--params", str(tmp_path / "absent.json")]) == 2
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{vin: 3.3")
    assert presets.main(["--params", str(garbled)]) == 2
    assert "garbled" in capsys.readouterr().err
