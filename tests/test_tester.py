import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tester.instrument import Session, SimulationError, current_program, read_windows, values  # noqa: E402
from tester.procedure import (HIGH_CURRENT, LOW_CURRENT, Reading, TrimError, gain,  # noqa: E402
                              predicted_code, trim)
from tester.sense_bench import characterize, figures  # noqa: E402


def pair(gain_v_per_a, offset=0.0):
    low = offset + gain_v_per_a * LOW_CURRENT
    high = offset + gain_v_per_a * HIGH_CURRENT
    return [Reading(low, low), Reading(high, high)]


class LawPart:
    """A part whose gain follows the finger law from its gain at code 16, with optional exceptions."""

    def __init__(self, gain16, exceptions=None):
        self.gain16 = gain16
        self.exceptions = exceptions or {}
        self.applied = []
        self.code = None

    def apply_code(self, code):
        assert 0 <= code <= 31
        self.code = code
        self.applied.append(code)

    def gain(self, code):
        return self.exceptions.get(code, self.gain16 * (84 + code) / 100)

    def read_sns(self):
        return pair(self.gain(self.code), offset=0.01 * self.code)


class CannedPart:
    def __init__(self, readings):
        self.readings = readings

    def apply_code(self, code):
        pass

    def read_sns(self):
        return self.readings


# GAIN FROM READINGS

def test_gain_of_known_readings():
    assert gain([Reading(0.45, 0.45), Reading(1.05, 1.05)]) == pytest.approx(3.0)
    assert gain(pair(2.5)) == pytest.approx(2.5)


def test_swapped_readings_fail():
    low, high = pair(3.0)
    with pytest.raises(TrimError, match="250 mA .* is not above SNS at 50 mA"):
        gain([high, low])
    with pytest.raises(TrimError, match="is not above"):
        trim(CannedPart([high, low]))


@pytest.mark.parametrize("readings, message", [
    ([Reading(0.45, 0.45)], "expected SNS readings at 2 currents, got 1"),
    ([None, Reading(1.05, 1.05)], "no SNS reading at 50 mA"),
    ([Reading(0.45, 0.45), Reading(float("nan"), 1.05)], "at 250 mA is not a number"),
    ([Reading(0.45, "0.45x"), Reading(1.05, 1.05)], "at 50 mA is not a number"),
    ([Reading(0.45, 0.45), Reading(1.04, 1.05)], "at 250 mA is not settled"),
])
def test_missing_garbled_or_unsettled_readings_fail(readings, message):
    with pytest.raises(TrimError, match=message):
        trim(CannedPart(readings))


# CODE SELECTION

def test_law_gives_the_code():
    assert predicted_code(3.0, 16) == 16
    assert predicted_code(3.0 * 100 / 96, 16) == 12
    assert predicted_code(3.0 * 100 / 104, 16) == 20


def test_known_gain_gives_known_code():
    part = LawPart(3.0 * 100 / 96.2)
    result = trim(part)
    assert result.code == 12
    assert result.gain == pytest.approx(3.0 * 96 / 96.2)
    assert part.applied == [16, 12, 13]


def test_codes_clamp_at_the_ends():
    high = LawPart(3.0 * 100 / 70)
    assert trim(high).code == 0
    assert high.applied == [16, 0]
    low = LawPart(3.0 * 100 / 130)
    assert trim(low).code == 31
    assert low.applied == [16, 31]


def test_closer_neighbour_moves_the_code_down_by_one():
    part = LawPart(3.03, {15: 3.02, 14: 2.995})
    result = trim(part)
    assert part.applied == [16, 15, 14]
    assert result.code == 14


def test_closer_neighbour_moves_the_code_up_by_one():
    part = LawPart(2.97, {17: 2.98, 18: 3.004})
    result = trim(part)
    assert part.applied == [16, 17, 18]
    assert result.code == 18


def test_farther_neighbour_keeps_the_code():
    part = LawPart(2.97, {17: 2.99, 18: 3.025})
    assert trim(part).code == 17


def test_default_code_stays_when_the_carry_reads_high():
    part = LawPart(3.02, {15: 3.03, 14: 2.975})
    result = trim(part)
    assert part.applied == [16, 15, 14]
    assert result.code == 16


# BENCH FIGURES

class CornerPart(LawPart):
    """Gain 2% higher away from 27 C, so the corner's figures must differ from the trim's."""

    def __init__(self, gain16):
        super().__init__(gain16)
        self.conditions = None
        self.taken = []

    def set_conditions(self, temp, vdd):
        self.conditions = (temp, vdd)

    def read_sns(self):
        self.taken.append((self.conditions, self.code))
        scale = 1.0 if self.conditions == (27.0, 3.3) else 1.02
        return pair(self.gain(self.code) * scale)


def test_trim_at_27_c_then_measure_at_the_corner():
    part = CornerPart(3.0 * 100 / 96.2)
    result, gains = characterize(part, SimpleNamespace(temp=-40.0, vdd=3.0))
    assert result.code == 12
    assert part.taken[:3] == [((27.0, 3.3), 16), ((27.0, 3.3), 12), ((27.0, 3.3), 13)]
    assert sorted(code for conditions, code in part.taken[3:]) == [0, 12, 16, 17, 31]
    values = figures(result, gains)
    assert values["trim_gain_err_pct"] == pytest.approx((96 / 96.2 - 1) * 100)
    assert values["gain_err_signed_pct"] == pytest.approx((1.02 * 96 / 96.2 - 1) * 100)
    assert values["gain_err_untrimmed_pct"] == pytest.approx((1.02 * 100 / 96.2 - 1) * 100)
    assert values["gain_step_pct"] == pytest.approx(1.0)
    assert values["gain_code0_pct"] == pytest.approx(-16.0)
    assert values["gain_code31_pct"] == pytest.approx(15.0)


def test_typical_corner_reuses_the_trim_readings():
    part = CornerPart(3.0 * 100 / 96.2)
    characterize(part, SimpleNamespace(temp=27.0, vdd=3.3))
    assert [code for conditions, code in part.taken] == [16, 12, 13, 17, 0, 31]


def test_trimmed_error_is_a_magnitude():
    result = SimpleNamespace(code=15, gain=2.97)
    gains = {15: 2.97, 16: 3.0, 17: 3.03, 0: 2.52, 31: 3.45}
    values = figures(result, gains)
    assert values["gain_err_pct"] == pytest.approx(1.0)
    assert values["gain_err_signed_pct"] == pytest.approx(-1.0)
    assert values["gain_err_untrimmed_pct"] == pytest.approx(0.0)


# INSTRUMENT

def test_read_windows_lie_on_the_flat_levels():
    pwl, windows = current_program((LOW_CURRENT, HIGH_CURRENT))
    numbers = [float(word) for word in pwl.split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert [current for time, current in points] == [0, 0, LOW_CURRENT, LOW_CURRENT, HIGH_CURRENT, HIGH_CURRENT]
    for level, ((early_start, early_end), (late_start, late_end)) in enumerate(windows):
        flat_start, flat_end = points[2 + 2 * level][0], points[3 + 2 * level][0]
        assert flat_start < early_start < early_end == late_start < late_end <= flat_end + 1e-12
        assert early_start - flat_start >= 0.25e-6
    assert windows[0][0][0] == pytest.approx(0.55e-6)
    assert windows[1][1][1] == pytest.approx(1.2e-6)


def test_readings_are_parsed_in_order():
    log = ("r3_0_early = 4.729817e-01 from= 6.5e-07 to= 7.8e-07\n"
           "r3_0_late = 4.729819e-01 from= 7.8e-07 to= 9e-07\n"
           "r3_1_early = 1.079087e+00 from= 1.35e-06 to= 1.48e-06\n"
           "r3_1_late = 1.079089e+00 from= 1.48e-06 to= 1.6e-06\n")
    readings = read_windows(log, "r3", 2)
    assert readings == [Reading(0.4729817, 0.4729819), Reading(1.079087, 1.079089)]
    assert gain(readings) == pytest.approx(3.030531)


def test_garbled_or_missing_reading_lines_fail():
    log = "r1_0_early = 4.7e-01\nr1_0_late = 4.7e-0x1\nr1_1_early = 1.08\n"
    with pytest.raises(SimulationError, match="no value for r1_0_late, r1_1_late"):
        read_windows(log, "r1", 2)


DIVIDER = """* divider
.param top=1
v1 a 0 {top}
r1 a b 3k
r2 b 0 1k
.end
"""


def test_session_keeps_one_process_across_resets(tmp_path):
    session = Session(tmp_path / "divider.sp", DIVIDER)
    first = session.command(["op", "let low = v(b)", "print low"])
    second = session.command(["alterparam top=2", "reset", "op", "let low = v(b)", "print low"])
    cpu = session.close()
    assert values(first)["low"] == pytest.approx(0.25)
    assert values(second)["low"] == pytest.approx(0.5)
    assert cpu >= 0 and math.isfinite(cpu)


def test_session_fails_on_an_error(tmp_path):
    session = Session(tmp_path / "divider.sp", DIVIDER)
    with pytest.raises(SimulationError, match="divider.sp"):
        session.command(["tran 1u 10u", "meas tran late find v(b) at=1"])
    session.close()


def test_session_fails_on_a_deck_that_does_not_load(tmp_path):
    with pytest.raises(SimulationError):
        Session(tmp_path / "broken.sp", DIVIDER.replace("r2 b 0 1k", "x2 b 0 nosuchcell"))


# PLOT INPUT

def write_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text)


def test_plot_reads_every_run(tmp_path):
    from doc.plot_trim import collect
    write_run(tmp_path, "tt_sample_2", "trim_code = 15\ngain_err_signed_pct = -0.3\ngain_err_untrimmed_pct = 1.2\n")
    write_run(tmp_path, "ff_hot_sample_1", "trim_code = 27\ngain_err_signed_pct = 0.2\ngain_err_untrimmed_pct = -9.5\n")
    write_run(tmp_path, "tt_sample_4", "sense: sense.sp: doAnalyses: TRAN:  Timestep too small\n")
    runs, failed = collect(tmp_path)
    assert failed == [("tt", 4, "sense: sense.sp: doAnalyses: TRAN:  Timestep too small")]
    assert runs["tt"][2] == {"trim_code": 15, "gain_err_signed_pct": -0.3, "gain_err_untrimmed_pct": 1.2}
    assert runs["ff_hot"][1]["gain_err_untrimmed_pct"] == -9.5


def test_plot_fails_on_a_missing_figure_or_no_runs(tmp_path):
    from doc.plot_trim import collect
    with pytest.raises(SystemExit, match="no sense runs"):
        collect(tmp_path)
    write_run(tmp_path, "ss_cold_sample_1", "trim_code = 6\ngain_err_signed_pct = x\n")
    with pytest.raises(SimulationError, match="no value for gain_err_signed_pct, gain_err_untrimmed_pct"):
        collect(tmp_path)
