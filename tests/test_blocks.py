import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
from blocks import ParameterError  # noqa: E402
from cendual_model import CORE, IO, params_from, trip_after_edge  # noqa: E402
from ngspice_run import SimulationError, values  # noqa: E402
from sizing import retdet as sizing_retdet  # noqa: E402

NS = 1e-9


def two_pole_response(frequency, gain=1.1e5, pole1=50.0, pole2=7e6):
    s = 1j * frequency
    return -gain / ((1 + s / pole1) * (1 + s / pole2))


def network_admittance(frequency, rz=1.15e6, cz=7e-12, cp=0.14e-12):
    w = 2 * np.pi * np.asarray(frequency)
    return 1j * w * cp + 1 / (rz + 1 / (1j * w * cz))


def write_ac(path, frequency, columns):
    names = ["frequency"]
    data = [frequency]
    for name, vector in columns.items():
        names += [name, name]
        data += [vector.real, vector.imag]
    rows = np.column_stack(data)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


LOOPS = {"ea_offset": 1.5e-3, "ea_out_low": 0.02, "ea_out_high": 3.28,
         "fb_core_vo": 1.2, "fb_core_inn": 0.6, "fb_core_current": 12e-6,
         "fb_io_vo": 1.8, "fb_io_inn": 0.6, "fb_io_current": 24e-6}


# LINES AND SLOPES

def test_line_through_two_readings():
    assert blocks.line(0.05, 0.45, 0.25, 1.05, "x") == pytest.approx((3.0, 0.3))


def test_line_refuses_readings_in_falling_order():
    with pytest.raises(ParameterError, match="rising x"):
        blocks.line(0.25, 1.05, 0.05, 0.45, "x")


def test_sense_gain_pedestal_and_ramp():
    found = {"sense_i_low": 0.05, "sense_v_low": 0.45, "sense_i_high": 0.25, "sense_v_high": 1.05,
             "ramp_t_early": 30 * NS, "ramp_v_early": 0.70, "ramp_t_late": 130 * NS, "ramp_v_late": 0.83}
    result = blocks.sense(found)
    assert result["gain_sense"] == pytest.approx(3.0)
    assert result["sense_intercept"] == pytest.approx(0.3)
    assert result["ramp_slope"] == pytest.approx(1.3e6)


def test_pedestal_adds_the_comparator_shift_to_the_intercept():
    params = blocks.pedestal({"sense_intercept": 0.02, "comparator_shift": 0.33, "gain_sense": 3.0})
    assert params == {"sense_offset": pytest.approx(0.35), "gain_sense": 3.0}
    params = blocks.pedestal({"sense_intercept": -0.01, "comparator_shift": 0.33})
    assert params["sense_offset"] == pytest.approx(0.32)


def test_pedestal_must_be_positive():
    with pytest.raises(ParameterError, match="pedestal"):
        blocks.pedestal({"sense_intercept": -0.4, "comparator_shift": 0.33})
    with pytest.raises(KeyError):
        blocks.pedestal({"sense_intercept": 0.02})


def test_sense_fails_on_swapped_voltages():
    found = {"sense_i_low": 0.05, "sense_v_low": 1.05, "sense_i_high": 0.25, "sense_v_high": 0.45,
             "ramp_t_early": 30 * NS, "ramp_v_early": 0.70, "ramp_t_late": 130 * NS, "ramp_v_late": 0.83}
    with pytest.raises(ParameterError, match="sense gain"):
        blocks.sense(found)


def test_sense_fails_on_a_falling_ramp():
    found = {"sense_i_low": 0.05, "sense_v_low": 0.45, "sense_i_high": 0.25, "sense_v_high": 1.05,
             "ramp_t_early": 30 * NS, "ramp_v_early": 0.83, "ramp_t_late": 130 * NS, "ramp_v_late": 0.70}
    with pytest.raises(ParameterError, match="ramp slope"):
        blocks.sense(found)


def test_load_sense_gain_offset_and_resistor():
    found = {"load_low": 0.01, "load_high": 0.06}
    for rail, offset in (("core", -0.1e-6), ("io", 0.2e-6)):
        found.update({f"{rail}_isen_low": 1.25e-6 + offset, f"{rail}_isen_high": 7.5e-6 + offset,
                      f"{rail}_drop_low": 0.0025, f"{rail}_drop_high": 0.015})
    result = blocks.lsense(found)
    assert result["ls_gain_core"] == pytest.approx(1.25e-4)
    assert result["ls_offset_core"] == pytest.approx(-0.1e-6)
    assert result["ls_offset_io"] == pytest.approx(0.2e-6)
    assert result["r_sen_io"] == pytest.approx(0.25)


def test_switch_resistance_and_a_reversed_drop():
    found = {"switch_current": 0.1, "drop_mp": 0.035, "drop_mn": 0.024, "drop_ma": 0.032,
             "drop_mb": 0.044, "drop_mf": 0.046}
    assert blocks.switches(found)["r_mb"] == pytest.approx(0.44)
    found["drop_mn"] = -0.024
    with pytest.raises(ParameterError, match="r_mn"):
        blocks.switches(found)


# DELAYS

def pwm_found(blank_rise, blank_fall, compare_a, compare_b):
    return {"sel_rise": 100 * NS, "armed_after_rise": (100 + blank_rise) * NS,
            "sel_fall": 350 * NS, "armed_after_fall": (350 + blank_fall) * NS,
            "cross_a": 424 * NS, "trip_a": (424 + compare_a) * NS,
            "cross_b": 180 * NS, "trip_b": (180 + compare_b) * NS,
            "trip_l_b": (180 + compare_b + 0.2) * NS, "armed_l_rise": (100 + blank_rise + 0.3) * NS,
            "comparator_shift": 0.34}


def test_pwm_takes_the_slower_edge_in_either_order():
    for rise, fall in ((9.7, 10.4), (10.4, 9.7)):
        result = blocks.pwm(pwm_found(rise, fall, 6.0, 6.4))
        assert result["blanking"] == pytest.approx(10.4 * NS)
        assert result["comparator_delay"] == pytest.approx(6.4 * NS)
        assert result["level_down_delay"] == pytest.approx(0.3 * NS)
    assert blocks.pwm(pwm_found(9.7, 10.4, 6.4, 6.0))["comparator_delay"] == pytest.approx(6.4 * NS)
    assert blocks.pwm(pwm_found(9.7, 10.4, 6.4, 6.0))["comparator_shift"] == pytest.approx(0.34)


def test_pwm_fails_on_a_shift_of_the_wrong_sign():
    with pytest.raises(ParameterError, match="comparator shift"):
        blocks.pwm(dict(pwm_found(9.7, 10.4, 6.4, 6.0), comparator_shift=-0.34))


def test_pwm_fails_when_armed_rises_before_the_slot_edge():
    with pytest.raises(ParameterError, match="blanking"):
        blocks.pwm(pwm_found(-2.0, 10.4, 6.0, 6.4))


def test_drive_delays_in_either_order():
    found = {"hs_on_rise": 20 * NS, "hs_p_rise": 20.4 * NS, "hs_on_fall": 80 * NS, "hs_p_fall": 80.8 * NS,
             "lx_fall": 83.0 * NS}
    result = blocks.drive(found)
    assert result["level_up_delay"] == pytest.approx(0.8 * NS)
    assert result["driver_off_delay"] == pytest.approx(2.2 * NS)
    found.update(hs_p_rise=20.8 * NS, hs_p_fall=80.4 * NS, lx_fall=82.6 * NS)
    assert blocks.drive(found)["level_up_delay"] == pytest.approx(0.8 * NS)
    found["lx_fall"] = 80.0 * NS
    with pytest.raises(ParameterError, match="driver off"):
        blocks.drive(found)


def retdet_found(core_ret_current, io_ret_current):
    return {"return_core_start_current": 23.3e-3, "return_core_ret": 1350.8 * NS,
            "return_core_ret_current": core_ret_current, "return_core_slot_start": 1250.5 * NS,
            "return_core_charge_start": 1251.5 * NS, "return_core_charge_end": 1291.5 * NS,
            "return_io_start_current": 52.8e-3, "return_io_ret": 1091.9 * NS,
            "return_io_ret_current": io_ret_current, "return_io_slot_start": 1000.5 * NS,
            "return_io_charge_start": 1001.5 * NS, "return_io_charge_end": 1051.5 * NS,
            "zero_core_crossing": 359.7 * NS, "zero_core_ret": 352.8 * NS,
            "zero_io_crossing": 600.1 * NS, "zero_io_ret": 603.2 * NS}


LEAK = (0.10, 0.151)


def leaky_target(start, vin, charge, slot):
    leak, shift = LEAK
    return start - leak * (vin * charge + shift * vin * slot) / (2.2e-6)


def test_return_detector_leak_from_the_sizing():
    leak, shift = blocks.retdet_leak()
    assert leak == pytest.approx(sizing_retdet.LEAK)
    assert shift == pytest.approx(0.151, abs=0.002)


def test_return_detector_late_and_early_keep_their_sign():
    core_target = leaky_target(23.3e-3, 3.0, 40 * NS, 100.3 * NS)
    io_target = leaky_target(52.8e-3, 3.0, 50 * NS, 91.4 * NS)
    # core 1.2 ns late, I/O 2.9 ns early, on the slopes of 1.2 V and 1.8 V across 2.2 uH
    found = retdet_found(core_target - 1.2 * NS * 1.2 / 2.2e-6, io_target + 2.9 * NS * 1.8 / 2.2e-6)
    result = blocks.retdet(found, 3.0, LEAK)
    assert result["return_delay_core"] == pytest.approx(1.2 * NS)
    assert result["return_delay_io"] == pytest.approx(-2.9 * NS)
    assert result["zero_delay_core"] == pytest.approx(-6.9 * NS)
    assert result["zero_delay_io"] == pytest.approx(3.1 * NS)
    assert result["return_leak"] == pytest.approx(0.10)


def test_return_detector_target_follows_the_supply():
    found = retdet_found(10e-3, 40e-3)
    low, high = blocks.retdet(found, 3.0, LEAK), blocks.retdet(found, 3.6, LEAK)
    # a higher VIN puts the target lower, so the same ret current reads less late
    assert high["return_delay_core"] < low["return_delay_core"]


def test_return_detector_fails_without_its_currents():
    found = retdet_found(10e-3, 40e-3)
    del found["return_io_ret_current"]
    with pytest.raises(SimulationError, match="return_io_ret_current"):
        blocks.retdet(found, 3.3)


# TIMER

def timer_found(isen, t_d, start=4.51e-6):
    return {"tmr_rise": start, "tmr_fall": start + 476 * NS, "tdone_rise": start + t_d, "isen_reached": isen}


def test_timer_two_points():
    result = blocks.timer(timer_found(0.0, 84.5 * NS, 1.51e-6), timer_found(7.6e-6, 230.5 * NS))
    assert result == pytest.approx({"timer_isen_low": 0.0, "timer_td_low": 84.5 * NS,
                                    "timer_isen_high": 7.6e-6, "timer_td_high": 230.5 * NS})


def test_timer_fails_on_swapped_runs():
    with pytest.raises(ParameterError, match="I_SEN"):
        blocks.timer(timer_found(7.6e-6, 230.5 * NS), timer_found(0.0, 84.5 * NS))
    with pytest.raises(ParameterError, match="t_D"):
        blocks.timer(timer_found(0.0, 230.5 * NS), timer_found(7.6e-6, 84.5 * NS))


def test_timer_fails_when_tdone_belongs_to_a_later_window():
    with pytest.raises(ParameterError, match="after the window closed"):
        blocks.timer(timer_found(0.0, 84.5 * NS), timer_found(7.6e-6, 560 * NS))


# TRIP RUNS

CHARGE_KNOWN = {"vin": 3.3, "gain_sense": 3.0, "sense_offset": 0.3, "ramp_slope": 1.3e6, "comparator_delay": 6e-9,
                "level_down_delay": 0.2e-9, "level_up_delay": 0.8e-9, "driver_off_delay": 2.2e-9,
                "r_mp": 0.35, "r_ma": 0.32, "r_mb": 0.44}
CHARGE_LAGS = {(CORE, "low"): 2.4 * NS, (CORE, "high"): 5.5 * NS, (IO, "low"): 1.9 * NS, (IO, "high"): 5.4 * NS}
CHARGE_EDGE = {"low": 9.8e-3, "high": 147e-3}


def charge_runs(lags=CHARGE_LAGS, edge=CHARGE_EDGE):
    """Trip run readings whose trips come the given lags after the model's own law."""
    p = params_from(CHARGE_KNOWN)
    runs = {}
    for (channel, level), lag in lags.items():
        v_control = blocks.charge_control(CHARGE_KNOWN, channel, blocks.CHARGE_CURRENTS[level])
        model = trip_after_edge(p, channel, edge[level], v_control, blocks.CHARGE_RAILS[channel], 1.8)
        runs[(channel, level)] = ({"charge_edge": 60 * NS, "charge_armed": 71 * NS,
                                   "charge_trip": 60 * NS + model + lag, "charge_current": edge[level]}, v_control)
    return runs


def test_charge_control_puts_the_crossing_100_ns_in():
    # 3 V/A on 10 mA plus 2.1 V / 2.2 uH for 100 ns, 1.3 V/us of ramp, 0.3 V of pedestal
    expected = 0.3 + 3.0 * (0.01 + 2.1 / 2.2e-6 * 100 * NS) + 1.3e6 * 100 * NS
    assert blocks.charge_control(CHARGE_KNOWN, CORE, 0.01) == pytest.approx(expected)
    assert blocks.charge_control(CHARGE_KNOWN, IO, 0.01) < expected


def test_charge_recovers_each_lag_and_the_edge_currents():
    result = blocks.charge(charge_runs(), CHARGE_KNOWN)
    assert result["trip_lag_low_core"] == pytest.approx(2.4 * NS, abs=1e-12)
    assert result["trip_lag_high_core"] == pytest.approx(5.5 * NS, abs=1e-12)
    assert result["trip_lag_low_io"] == pytest.approx(1.9 * NS, abs=1e-12)
    assert result["trip_lag_high_io"] == pytest.approx(5.4 * NS, abs=1e-12)
    assert result["trip_lag_current_low"] == pytest.approx(9.8e-3)
    assert result["trip_lag_current_high"] == pytest.approx(147e-3)
    early = blocks.charge(charge_runs({**CHARGE_LAGS, (IO, "low"): -1.0 * NS}), CHARGE_KNOWN)
    assert early["trip_lag_low_io"] == pytest.approx(-1.0 * NS, abs=1e-12)


def test_charge_fails_on_a_blanked_trip_a_missing_run_or_swapped_currents():
    runs = charge_runs()
    found, v_control = runs[(CORE, "high")]
    runs[(CORE, "high")] = ({**found, "charge_trip": 70 * NS}, v_control)
    with pytest.raises(ParameterError, match="not after armed"):
        blocks.charge(runs, CHARGE_KNOWN)
    runs = charge_runs()
    del runs[(IO, "high")][0]["charge_current"]
    with pytest.raises(SimulationError, match="charge_current"):
        blocks.charge(runs, CHARGE_KNOWN)
    runs = charge_runs()
    del runs[(CORE, "high")], runs[(IO, "high")]
    with pytest.raises(ParameterError, match="high current"):
        blocks.charge(runs, CHARGE_KNOWN)
    with pytest.raises(ParameterError, match="not above"):
        blocks.charge(charge_runs(edge={"low": 147e-3, "high": 9.8e-3}), CHARGE_KNOWN)
    runs = charge_runs()
    runs[(IO, "low")][0]["charge_current"] = 12e-3
    with pytest.raises(ParameterError, match="differ"):
        blocks.charge(runs, CHARGE_KNOWN)


# AMPLIFIER AND NETWORK

def test_two_pole_fit_recovers_its_poles():
    frequency = np.logspace(-1, 9, 101)
    gain, pole1, pole2 = blocks.two_poles(frequency, two_pole_response(frequency))
    assert gain == pytest.approx(1.1e5, rel=1e-4)
    assert pole1 == pytest.approx(50.0, rel=0.01)
    assert pole2 == pytest.approx(7e6, rel=0.02)


def test_two_pole_fit_is_not_fooled_by_the_sign():
    frequency = np.logspace(-1, 9, 401)
    inverted = blocks.two_poles(frequency, two_pole_response(frequency))
    plain = blocks.two_poles(frequency, -two_pole_response(frequency))
    assert inverted == pytest.approx(plain)


def test_two_pole_fit_needs_the_flat_part_and_the_roll_off():
    frequency = np.logspace(2, 9, 71)
    with pytest.raises(ParameterError, match="flat part"):
        blocks.two_poles(frequency, two_pole_response(frequency))
    frequency = np.logspace(-1, 1, 21)
    with pytest.raises(ParameterError, match="never crosses"):
        blocks.two_poles(frequency, two_pole_response(frequency))


def test_network_recovers_rz_cz_cp():
    result = blocks.network((1e4, 1e7), network_admittance([1e4, 1e7]))
    assert result == pytest.approx({"fb_rz": 1.15e6, "fb_cz": 7e-12, "fb_cp": 0.14e-12}, rel=1e-6)


def test_network_refuses_frequencies_in_falling_order():
    with pytest.raises(ParameterError, match="higher"):
        blocks.network((1e7, 1e4), network_admittance([1e7, 1e4]))


def test_loops_from_a_written_sweep(tmp_path):
    frequency = np.logspace(-1, 9, 101)
    table = tmp_path / "loops_ac.txt"
    write_ac(table, frequency, {"v(out)": two_pole_response(frequency),
                                "net_current": network_admittance(frequency)})
    result = blocks.loops(dict(LOOPS), table)
    assert result["fb_core_rtop"] == pytest.approx(50e3)
    assert result["fb_io_rbot"] == pytest.approx(25e3)
    assert result["fb_rz"] == pytest.approx(1.15e6, rel=1e-6)
    assert result["ea_pole1_hz"] == pytest.approx(50.0, rel=0.01)


def test_loops_fail_on_a_missing_or_garbled_sweep(tmp_path):
    with pytest.raises(ParameterError, match="no data file"):
        blocks.loops(dict(LOOPS), tmp_path / "absent.txt")
    table = tmp_path / "garbled.txt"
    table.write_text("frequency v(out) v(out)\n1 2 3\n10 2 x\n100 1 1\n")
    with pytest.raises(ParameterError, match="unreadable"):
        blocks.loops(dict(LOOPS), table)
    frequency = np.logspace(-1, 9, 101)
    write_ac(table, frequency, {"v(out)": two_pole_response(frequency)})
    with pytest.raises(ParameterError, match="net_current"):
        blocks.loops(dict(LOOPS), table)


def test_loops_fail_on_swapped_output_limits(tmp_path):
    found = dict(LOOPS, ea_out_low=3.28, ea_out_high=0.02)
    with pytest.raises(ParameterError, match="output high limit"):
        blocks.loops(found, tmp_path / "unused.txt")


# MISSING AND GARBLED OUTPUT

def test_missing_deck_value_names_the_block():
    with pytest.raises(SimulationError, match="pwm: no value for sel_rise"):
        blocks.pwm({})


def test_garbled_log_line_is_not_a_value():
    found = values("sense_i_low = 0.05\nsense_v_low = nan\nsense_i_high = 0.25\nsense_v_high = 1.05x\n")
    with pytest.raises(SimulationError, match="sense_v_low, sense_v_high"):
        blocks.sense(found)


def test_checked_wants_every_key_finite():
    params = {key: 1.0 for key in blocks.KEYS}
    assert blocks.checked(params) == params
    with pytest.raises(ParameterError, match="timer: no value for timer_td_high"):
        blocks.checked({key: 1.0 for key in blocks.KEYS if key != "timer_td_high"})
    with pytest.raises(ParameterError, match="loops: ea_gain is nan"):
        blocks.checked(dict(params, ea_gain=math.nan))
    with pytest.raises(ParameterError, match="unexpected parameters extra"):
        blocks.checked(dict(params, extra=2.0))
