import json
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from cendual_model import CORE, IO, ModelError, Params, run_slot  # noqa: E402
import level  # noqa: E402

NS = 1e-9
L = 2.2e-6

# lossless, no delays and no dead times, so the return is solvable by hand
from test_model import HAND  # noqa: E402


def leaky_discharge(vin, vc, t_charge, leak, shift):
    """DISCHARGE time from leak (VIN t_c + shift VIN (t_c + t_d)) = vc t_d - (VIN - vc) t_c."""
    s = shift * vin
    return ((vin - vc) * t_charge + leak * (vin + s) * t_charge) / (vc - leak * s)


# RETURN LAW

def test_exact_return_hands_on_the_start_current():
    slot = run_slot(HAND, CORE, 0.05, 1.0, 1.2, 1.8, 6e-6, forced_charge=40 * NS)
    assert slot.ended_by == "return"
    assert slot.i_end == pytest.approx(0.05, abs=1e-9)


def test_leaky_return_ends_below_the_start_by_the_hand_figure():
    p = replace(HAND, return_leak=0.1, return_shift=0.15)
    slot = run_slot(p, CORE, 0.05, 1.0, 1.2, 1.8, 6e-6, forced_charge=40 * NS)
    t_d = leaky_discharge(3.3, 1.2, 40 * NS, 0.1, 0.15)
    assert slot.ended_by == "return"
    assert slot.t_discharge == pytest.approx(t_d, rel=1e-3)
    below = 0.05 - slot.i_end
    # about 8.8 mA: a factor of 2 or a swapped sign fails
    assert below == pytest.approx(1.2 / L * t_d - 2.1 / L * 40 * NS, rel=1e-3)
    assert 8.3e-3 < below < 9.3e-3


def test_leak_lowers_the_io_slot_less_than_its_rise():
    p = replace(HAND, return_leak=0.1, return_shift=0.15)
    slot = run_slot(p, IO, 0.05, 1.0, 1.8, 1.8, 6e-6, forced_charge=40 * NS)
    rise = 1.5 / L * 40 * NS
    assert 0 < 0.05 - slot.i_end < 0.5 * rise


def test_floor_holds_a_leaky_return_at_zero():
    p = replace(HAND, return_leak=0.5, return_shift=0.15)
    slot = run_slot(p, CORE, 0.002, 1.0, 1.2, 1.8, 6e-6, forced_charge=20 * NS)
    assert slot.ended_by == "floor"
    assert slot.i_end == pytest.approx(0.0, abs=1e-9)


# SETTLING

def test_settling_time_per_channel():
    finals = {0: 0.030, 1: 0.060}
    channels = [0, 1] * 6
    values = [0.150, 0.150, 0.090, 0.100, 0.033, 0.064, 0.031, 0.059, 0.030, 0.060, 0.030, 0.060]
    # the last slot outside its band is the fourth (I/O at 100 mA against 60 +- 6 mA)
    assert level.settling_time(values, finals, channels, 5e-3, 0.1, 250 * NS) == pytest.approx(1e-6)
    swapped = {0: 0.060, 1: 0.030}
    assert level.settling_time(values, swapped, channels, 5e-3, 0.1, 250 * NS) == pytest.approx(3e-6)


def test_settling_time_zero_when_always_inside():
    assert level.settling_time([0.03, 0.06], {0: 0.03, 1: 0.06}, [0, 1], 5e-3, 0.1, 250 * NS) == 0.0


def test_level_row_flags_a_negative_level():
    p = replace(Params(), zero_delay_core=20e-9, zero_delay_io=20e-9)
    row = level.level_row(p, 10, 10)
    assert row["least_level_ma"] < 0
    assert not row["met"]


def test_garbled_parameters_fail(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text("{not json")
    assert level.main(["--params", str(path)]) == 2
    assert "garbled" in capsys.readouterr().err
    path.write_text(json.dumps({"return_leak": "high"}))
    assert level.main(["--params", str(path)]) == 2
    with pytest.raises(ModelError):
        level.load_params(tmp_path / "missing.json")


def test_a_setting_replaces_one_parameter_and_a_bad_one_fails():
    p = level.with_settings(Params(), ["r_mf=2.0", "return_leak=0.05"])
    assert (p.r_mf, p.return_leak) == (2.0, 0.05)
    assert p.r_mn == Params().r_mn
    with pytest.raises(ModelError):
        level.with_settings(Params(), ["r_nothing=1"])
    with pytest.raises(ModelError):
        level.with_settings(Params(), ["r_mf=two"])
