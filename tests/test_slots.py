import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from cendual_model import CORE, IO, run_slot  # noqa: E402
from slots import compare, replay, transistor_slots  # noqa: E402
from test_model import HAND  # noqa: E402
from waves import WaveError  # noqa: E402

T = 250e-9
STEP = 0.25e-9


def synthetic(slots=12, v_control=0.45, level=0.05, extra_drop=0.0):
    """Waveforms of HAND slots drawn from the model itself, with an optional extra fall of the
    inductor current over each slot."""
    time = np.arange(0, (slots + 1) * T + STEP / 2, STEP)
    columns = {name: np.zeros_like(time) for name in ("clk", "sel", "hs_on", "fw_on", "lx", "i_l")}
    corners_t, corners_i = [], []
    start = 0.0
    for n in range(slots):
        channel = CORE if n % 2 == 0 else IO
        rail = 1.2 if channel == CORE else 1.8
        slot = run_slot(HAND, channel, level, v_control, rail, 1.8, 0.0)
        t0 = n * T
        inside = (time >= t0) & (time < t0 + T)
        columns["clk"][inside & (time < t0 + T / 2)] = 1.2
        columns["sel"][inside] = 3.3 if channel == IO else 0.0
        columns["hs_on"][inside & (time < t0 + slot.t_charge)] = 1.2
        columns["lx"][inside & (time > t0 + STEP) & (time < t0 + slot.t_charge)] = 3.3
        fw_start = t0 + slot.t_charge + slot.t_discharge
        columns["fw_on"][inside & (time >= fw_start) & (slot.t_freewheel > 0)] = 1.2
        end = slot.i_end - extra_drop
        corners_t += [t0, t0 + slot.t_charge, fw_start]
        corners_i += [level, slot.i_peak, slot.i_end - extra_drop * slot.t_discharge / T]
        level = end
    corners_t.append(slots * T)
    corners_i.append(level)
    columns["i_l"] = np.interp(time, corners_t, corners_i)
    columns["clk"][0] = 0.0       # the first edge is a rising one inside the record
    waves = {"time": time, **columns}
    for name, value in (("vcomp1", v_control), ("vcomp2", v_control), ("vc1", 1.2), ("vc2", 1.8),
                        ("vo1", 1.2), ("vo2", 1.8), ("pvin", 3.3)):
        waves[name] = np.full_like(time, value)
    return waves


def test_model_matches_its_own_slots():
    slots = transistor_slots(synthetic(), HAND, start=0.0)
    assert [s.channel for s in slots[:3]] == [CORE, IO, CORE]
    result = compare(HAND, slots)
    for name in ("core", "io"):
        assert abs(result[f"slot_bias_{name}_ma"]) < 0.02
        assert abs(result[f"charge_err_{name}_ns"]) < 0.5
        assert result[f"freewheel_agree_{name}_pct"] == 100
    for _, transistor, model in replay(HAND, slots):
        assert model == pytest.approx(transistor, abs=1e-4)


def test_a_level_that_falls_faster_shows_a_positive_bias():
    result = compare(HAND, transistor_slots(synthetic(extra_drop=1e-3), HAND, start=0.0))
    assert result["slot_bias_core_ma"] == pytest.approx(1.0, abs=0.05)
    assert result["slot_bias_io_ma"] == pytest.approx(1.0, abs=0.05)


def test_control_voltage_read_at_the_edge_or_at_the_trip():
    waves = synthetic()
    # V_C climbs 1 V/us from the first edge; HAND has no trip path or comparator delay
    waves["vcomp1"] = 0.45 + 1e6 * waves["time"]
    first = transistor_slots(waves, HAND, start=0.0)[0]
    at_trip = transistor_slots(waves, HAND, start=0.0, control="trip")[0]
    assert first.v_control == pytest.approx(0.45, abs=1e-3)
    assert at_trip.v_control == pytest.approx(0.45 + 1e6 * first.t_charge, abs=1e-3)
    assert first.t_charge == pytest.approx(run_slot(HAND, CORE, 0.05, 0.45, 1.2, 1.8, 0.0).t_charge, abs=2 * STEP)
    with pytest.raises(WaveError, match="middle"):
        transistor_slots(waves, HAND, start=0.0, control="middle")


def test_missing_or_short_waveforms_fail():
    waves = synthetic()
    del waves["vcomp2"]
    with pytest.raises(WaveError, match="vcomp2"):
        transistor_slots(waves, HAND, start=0.0)
    waves = synthetic()
    del waves["lx"]
    with pytest.raises(WaveError, match="lx"):
        transistor_slots(waves, HAND, start=0.0)
    short = {name: values[:400] for name, values in synthetic().items()}
    with pytest.raises(WaveError):
        transistor_slots(short, HAND, start=0.0)
