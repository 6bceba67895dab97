import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from cendual_model import ModelError, Params, light_rail_margin, load_params, run_slot, steady_state  # noqa: E402

# no ramp, no pedestal, no delay and no freewheel loss: every figure below is solvable by hand
HAND = replace(Params(), ramp_slope=0.0, sense_offset=0.0, trip_delay=0.0, blanking=10e-9,
               freewheel_tau=1e9, isen_full=6e-6)


def test_timer_law():
    assert HAND.i_ref == pytest.approx(12e-6)
    assert HAND.timer(0.0) == pytest.approx(80e-9)
    assert HAND.timer(60e-3) == pytest.approx(160e-9)
    assert Params().timer(60e-3) == pytest.approx(80e-9 / (1 - 7.5 / 12))


def test_slot_by_hand():
    # 0.3 V at 3 V/A trips at 100 mA, rising at 2.1 V / 2.2 uH
    slot = run_slot(HAND, 1.2, 0.0, 0.3, 0.0)
    t_on = 0.1 / (2.1 / 2.2e-6)
    assert slot.t_charge == pytest.approx(t_on)
    assert slot.i_peak == pytest.approx(0.1)
    # the 80 ns timer cuts DISCHARGE before the return at 183 ns
    assert slot.t_discharge == pytest.approx(80e-9)
    assert slot.timed_out and not slot.returned
    i_end = 0.1 - 1.2 / 2.2e-6 * 80e-9
    assert slot.i_end == pytest.approx(i_end)
    assert slot.t_freewheel == pytest.approx(250e-9 - t_on - 80e-9)
    assert slot.charge == pytest.approx(0.05 * t_on + (0.1 + i_end) / 2 * 80e-9)


def test_return_rule_ends_discharge_at_start_current():
    slot = run_slot(HAND, 1.8, 60e-3, 0.3, 0.05)
    # falls back to 50 mA after (100 - 50) mA / (1.8 V / 2.2 uH)
    assert slot.returned
    assert slot.i_end == pytest.approx(0.05)
    assert slot.t_discharge == pytest.approx(0.05 / (1.8 / 2.2e-6))
    assert slot.i_peak > slot.i_start


def test_shortest_charge_when_trip_is_already_high():
    slot = run_slot(HAND, 1.2, 0.0, 0.0, 0.2)
    assert slot.t_charge == pytest.approx(HAND.shortest_charge)


def test_light_rail_found_in_both_orders():
    p = Params()
    _, core_light = light_rail_margin(steady_state(p, 10e-3, 30e-3, periods=2000))
    _, io_light = light_rail_margin(steady_state(p, 30e-3, 10e-3, periods=2000))
    assert (core_light, io_light) == (0, 1)


def test_steady_state_delivers_the_loads():
    state = steady_state(Params(), 30e-3, 60e-3)
    assert state.settled
    core, io = state.slots
    assert core.charge == pytest.approx(30e-3 * 500e-9, rel=0.01)
    assert io.charge == pytest.approx(60e-3 * 500e-9, rel=0.01)


def test_parameter_file(tmp_path):
    good = tmp_path / "p.json"
    good.write_text('{"vin": 3.6, "c_dc": 2e-12}')
    p = load_params(good)
    assert p.vin == 3.6 and p.c_dc == 2e-12
    with pytest.raises(ModelError):
        load_params(tmp_path / "missing.json")
    garbled = tmp_path / "g.json"
    garbled.write_text('{"vin": 3.6,')
    with pytest.raises(ModelError):
        load_params(garbled)
    unknown = tmp_path / "u.json"
    unknown.write_text('{"vinn": 3.6}')
    with pytest.raises(ModelError):
        load_params(unknown)
    text = tmp_path / "t.json"
    text.write_text('{"vin": "high"}')
    with pytest.raises(ModelError):
        load_params(text)
    assert not math.isnan(p.timer(0))
