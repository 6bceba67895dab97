import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from cendual_model import (CORE, IO, ModelError, Params, RailNetwork, expm, light_rail_margin,  # noqa: E402
                           load_params, loop_gain, run_slot, segment, steady_state, time_to, trip_after_edge)

L = 2.2e-6

# no ramp, pedestal, delay, dead time or resistance: every figure below is solvable by hand
HAND = replace(Params(), ramp_slope=0.0, sense_offset=0.0, comparator_delay=0.0, level_down_delay=0.0,
               sequencer_delay=0.0, level_up_delay=0.0, driver_off_delay=0.0, blanking=10e-9,
               dead_time_lx=0.0, dead_time_y=0.0, r_mp=0.0, r_mn=0.0, r_ma=0.0, r_mb=0.0, r_mf=0.0,
               dcr=0.0, timer_isen_low=0.0, timer_td_low=80e-9, timer_isen_high=6e-6, timer_td_high=160e-9,
               return_delay_core=0.0, return_delay_io=0.0, zero_delay_core=0.0, zero_delay_io=0.0)

# a near-ideal amplifier, so that the loops are the power stage's and the network's
IDEAL = replace(Params(), ea_gain=1e5, ea_pole1_hz=100.0, ea_pole2_hz=50e6)


def test_segment_linear_and_exponential():
    i, q = segment(0.1, 2.1, 0.0, 100e-9, L)
    assert i == pytest.approx(0.1 + 2.1 / L * 100e-9)
    assert q == pytest.approx((0.1 + i) / 2 * 100e-9)
    i, q = segment(0.0, 1.0, 1.0, 1e-6, 1e-6)
    assert i == pytest.approx(1 - math.exp(-1))
    assert q == pytest.approx(1e-6 * math.exp(-1))
    assert time_to(0.0, i, 1.0, 1.0, 1e-6) == pytest.approx(1e-6)
    assert time_to(0.1, 0.05, -1.2, 0.0, L) == pytest.approx(0.05 / (1.2 / L))
    assert time_to(0.1, 0.2, -1.2, 0.0, L) == math.inf


def test_timer_law_through_two_points():
    k, i_ref = HAND.timer_law()
    assert i_ref == pytest.approx(12e-6)
    assert HAND.timer(0.0) == pytest.approx(80e-9)
    assert HAND.timer(6e-6) == pytest.approx(160e-9)
    assert HAND.timer(9e-6) == pytest.approx(320e-9)
    with pytest.raises(ModelError):
        replace(HAND, timer_td_high=70e-9).timer_law()


def test_slot_by_hand():
    # 0.3 V at 3 V/A trips at 100 mA, rising at 2.1 V / 2.2 uH; the 80 ns timer ends DISCHARGE
    slot = run_slot(HAND, CORE, 0.0, 0.3, 1.2, 1.8, 0.0)
    t_on = 0.1 / (2.1 / L)
    assert slot.t_charge == pytest.approx(t_on)
    assert slot.i_peak == pytest.approx(0.1)
    assert slot.t_discharge == pytest.approx(80e-9)
    assert slot.ended_by == "timer"
    i_end = 0.1 - 1.2 / L * 80e-9
    assert slot.i_end == pytest.approx(i_end)
    assert slot.t_freewheel == pytest.approx(250e-9 - t_on - 80e-9)
    assert slot.charge == pytest.approx(0.05 * t_on + (0.1 + i_end) / 2 * 80e-9)
    assert slot.catch_charge == 0.0


def test_return_to_the_start_current():
    slot = run_slot(HAND, IO, 0.05, 0.3, 1.8, 1.8, 6e-6)
    assert slot.ended_by == "return"
    assert slot.i_end == pytest.approx(0.05)
    assert slot.t_discharge == pytest.approx(0.05 / (1.8 / L))


def test_late_return_lowers_the_level():
    late = replace(HAND, return_delay_io=2e-9)
    slot = run_slot(late, IO, 0.05, 0.3, 1.8, 1.8, 6e-6)
    assert slot.i_end == pytest.approx(0.05 - 1.8 / L * 2e-9)


def test_y_dead_time_feeds_vc2_and_lowers_the_level():
    # V_C of 0.6 V trips at 200 mA whatever the start, and the timer ends DISCHARGE 80 ns later
    dead = replace(HAND, dead_time_y=2e-9, catch_y=0.5)
    slot = run_slot(dead, CORE, 0.1, 0.6, 1.2, 1.8, 0.0)
    plain = run_slot(HAND, CORE, 0.1, 0.6, 1.2, 1.8, 0.0)
    i_timed = 0.2 - 1.2 / L * 80e-9
    # the Y catch carries the edge's 100 mA and the timed current for 2 ns each
    assert slot.catch_charge == pytest.approx((0.1 + i_timed) * 2e-9, rel=0.02)
    # and the dead time before FREEWHEEL pulls the inductor from LX at ground to VC2 + 0.5 V
    assert plain.i_end - slot.i_end == pytest.approx((1.8 + 0.5) / L * 2e-9, rel=0.02)


def test_freewheel_decays_with_its_resistance():
    lossy = replace(HAND, r_mn=0.25, r_mf=0.25, dcr=0.08)
    slot = run_slot(lossy, CORE, 0.0, 0.3, 1.2, 1.8, 0.0)
    plain = run_slot(replace(lossy, r_mn=0.0, r_mf=0.0, dcr=0.0), CORE, 0.0, 0.3, 1.2, 1.8, 0.0)
    assert slot.i_end < plain.i_end


def test_shortest_charge_when_trip_is_already_high():
    # blanking runs from the sel_a edge, 3 ns of driver and 2 ns of dead time ahead of CHARGE
    p = replace(HAND, comparator_delay=4e-9, driver_off_delay=3e-9, dead_time_y=2e-9)
    slot = run_slot(p, CORE, 0.0, 0.0, 1.2, 1.8, 0.0)
    assert p.armed_in_charge == pytest.approx(5e-9)
    assert slot.t_charge == pytest.approx(p.shortest_charge)
    assert p.shortest_charge == pytest.approx(8e-9)


LAGGED = replace(HAND, trip_lag_current_low=0.01, trip_lag_current_high=0.15, trip_lag_low_core=2e-9,
                 trip_lag_high_core=6e-9, trip_lag_low_io=1e-9, trip_lag_high_io=5e-9)


def test_trip_lag_between_and_outside_its_currents():
    assert LAGGED.trip_lag(CORE, 0.08) == pytest.approx(4e-9)
    assert LAGGED.trip_lag(IO, 0.08) == pytest.approx(3e-9)
    assert LAGGED.trip_lag(CORE, -0.05) == pytest.approx(2e-9)
    assert LAGGED.trip_lag(IO, 0.3) == pytest.approx(5e-9)
    with pytest.raises(ModelError, match="rise"):
        replace(LAGGED, trip_lag_current_high=0.01).trip_lag(CORE, 0.05)


def test_trip_lag_lengthens_charge_by_itself():
    # from 80 mA the core lag is 4 ns, so CHARGE runs 4 ns past 100 mA
    plain = run_slot(HAND, CORE, 0.08, 0.3, 1.2, 1.8, 0.0)
    lagged = run_slot(LAGGED, CORE, 0.08, 0.3, 1.2, 1.8, 0.0)
    assert plain.i_peak == pytest.approx(0.1)
    assert lagged.t_charge - plain.t_charge == pytest.approx(4e-9)
    assert lagged.i_peak == pytest.approx(0.1 + 2.1 / L * 4e-9)


def test_trip_after_edge_adds_the_path_around_the_crossing():
    p = replace(HAND, level_up_delay=1e-9, driver_off_delay=2e-9, dead_time_y=2e-9, comparator_delay=5e-9,
                level_down_delay=0.5e-9)
    # MP on with Y on its catch into VC2 for 2 ns from 50 mA, then 0.3 V at 3 V/A is reached at 100 mA
    i = 0.05 + (3.3 - 1.8 - 0.5) / L * 2e-9
    t_cross = (0.1 - i) / (2.1 / L)
    assert trip_after_edge(p, CORE, 0.05, 0.3, 1.2, 1.8) == pytest.approx(
        1e-9 + 2e-9 + 2e-9 + t_cross + 5e-9 + 0.5e-9)
    assert trip_after_edge(LAGGED, CORE, 0.0, 0.3, 1.2, 1.8) == pytest.approx(0.1 / (2.1 / L))


def test_expm_known_answers():
    rotation = expm(np.array([[0.0, 1.0], [-1.0, 0.0]]) * math.pi / 2)
    assert rotation == pytest.approx(np.array([[0.0, 1.0], [-1.0, 0.0]]), abs=1e-9)
    assert expm(np.diag([-50.0, 2.0])) == pytest.approx(np.diag([math.exp(-50), math.exp(2)]))


def test_network_holds_the_preset_rail():
    network = RailNetwork(IDEAL, CORE)
    x = network.preset(30e-3, 0.7)
    assert x[0] - x[1] == pytest.approx(30e-3 * 0.25)
    assert IDEAL.nominal(CORE) == pytest.approx(1.2) and IDEAL.nominal(IO) == pytest.approx(1.8)


def test_rails_regulate_and_follow_the_amplifier_offset():
    state = steady_state(IDEAL, 30e-3, 30e-3)
    assert state.vo == pytest.approx((1.2, 1.8), abs=2e-3)
    shifted = steady_state(replace(IDEAL, ea_offset=0.01), 30e-3, 30e-3)
    # 10 mV at the input is twice that on the 1.2 V rail and three times on the 1.8 V rail
    assert shifted.vo[0] - state.vo[0] == pytest.approx(0.02, abs=2e-3)
    assert shifted.vo[1] - state.vo[1] == pytest.approx(0.03, abs=2e-3)


def test_heavier_load_needs_a_higher_control_voltage():
    light = steady_state(IDEAL, 10e-3, 30e-3)
    heavy = steady_state(IDEAL, 60e-3, 30e-3)
    assert heavy.v_control[CORE] > light.v_control[CORE] + 0.05


def test_loop_gain_falls_with_the_sense_gain():
    low = steady_state(IDEAL, 30e-3, 30e-3)
    high = steady_state(replace(IDEAL, gain_sense=6.0), 30e-3, 30e-3)
    ratio = abs(loop_gain(low, CORE, [2e3])[0]) / abs(loop_gain(high, CORE, [2e3])[0])
    assert 1.7 < ratio < 2.3


def test_light_rail_found_in_both_orders():
    _, core_light = light_rail_margin(steady_state(IDEAL, 10e-3, 30e-3, duration=60e-6))
    _, io_light = light_rail_margin(steady_state(IDEAL, 30e-3, 10e-3, duration=60e-6))
    assert (core_light, io_light) == (CORE, IO)


def test_parameter_file(tmp_path):
    good = tmp_path / "p.json"
    good.write_text('{"vin": 3.6, "r_mp": 0.4}')
    p = load_params(good)
    assert p.vin == 3.6 and p.r_mp == 0.4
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


def test_a_catch_diode_stops_a_falling_current_at_zero():
    from cendual_model import catch_segment, segment
    # 10 mA against 2.3 V on 2.2 uH reaches zero after 9.57 ns; a 20 ns dead time stops there
    i, q = catch_segment(10e-3, -2.3, 0.0, 20e-9, 2.2e-6, 4.4)
    assert i == 0.0
    assert q == pytest.approx(0.5 * 10e-3 * 10e-3 * 2.2e-6 / 2.3, rel=1e-6)
    # a dead time shorter than the fall is a plain segment
    assert catch_segment(10e-3, -2.3, 0.0, 5e-9, 2.2e-6, 4.4) == segment(10e-3, -2.3, 0.0, 5e-9, 2.2e-6)


def test_a_reverse_current_rises_on_the_other_diodes_and_stops_at_zero():
    from cendual_model import catch_segment
    # -10 mA with 4.4 V the other way rises 2 mA/ns: -6 mA after 2 ns, zero after 5 ns
    i, q = catch_segment(-10e-3, -2.3, 0.0, 2e-9, 2.2e-6, 4.4)
    assert i == pytest.approx(-6e-3, rel=1e-6)
    assert q == 0.0
    assert catch_segment(-10e-3, -2.3, 0.0, 20e-9, 2.2e-6, 4.4) == (0.0, 0.0)
