"""Sense-gain trim of the cendual macro, as the production tester runs it in test mode."""
import math
from dataclasses import dataclass, field
from typing import Protocol

TARGET_GAIN = 3.0           # V/A
LOW_CURRENT = 0.05          # A drawn from LX
HIGH_CURRENT = 0.25
DEFAULT_CODE = 16
LAST_CODE = 31
CODE_OFFSET = 84            # sense width at code 0, in LSB fingers
SETTLE_TOLERANCE = 0.3e-3   # V between the two halves of a read window
TRIM_TEMP = 27.0
TRIM_VDD = 3.3


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    """SNS averaged over the first and the second half of one read window."""
    early: float
    late: float


class Instrument(Protocol):
    """The tester hardware: TEST high and CLK stopped, trim pins forced, currents drawn from LX."""

    def apply_code(self, code: int) -> None: ...

    def read_sns(self) -> list[Reading]: ...   # one reading at LOW_CURRENT, then one at HIGH_CURRENT


@dataclass
class Trim:
    code: int
    gains: dict[int, float] = field(default_factory=dict)   # V/A by code, at the trim conditions

    @property
    def gain(self):
        return self.gains[self.code]


def error_pct(gain):
    return (gain / TARGET_GAIN - 1) * 100


def settled_value(reading, label):
    """The SNS voltage of a reading, which must be a settled number."""
    if not isinstance(reading, Reading):
        raise TrimError(f"no SNS reading at {label}")
    for value in (reading.early, reading.late):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"SNS reading at {label} is not a number: {value!r}")
    if abs(reading.late - reading.early) > SETTLE_TOLERANCE:
        raise TrimError(f"SNS at {label} is not settled: {reading.early:.5f} V, then {reading.late:.5f} V")
    return (reading.early + reading.late) / 2


def gain(readings):
    """Sense gain in V/A from the readings at the low and the high current."""
    if len(readings) != 2:
        raise TrimError(f"expected SNS readings at 2 currents, got {len(readings)}")
    low = settled_value(readings[0], f"{LOW_CURRENT * 1e3:g} mA")
    high = settled_value(readings[1], f"{HIGH_CURRENT * 1e3:g} mA")
    if high <= low:
        raise TrimError(f"SNS at {HIGH_CURRENT * 1e3:g} mA ({high:.5f} V) is not above SNS at "
                        f"{LOW_CURRENT * 1e3:g} mA ({low:.5f} V)")
    return (high - low) / (HIGH_CURRENT - LOW_CURRENT)


def predicted_code(measured_gain, code):
    """The code whose gain comes closest to the target, by the finger law gain ~ (84 + code)."""
    ideal = (CODE_OFFSET + code) * TARGET_GAIN / measured_gain - CODE_OFFSET
    return min(max(round(ideal), 0), LAST_CODE)


def measure_gain(instrument, code):
    instrument.apply_code(code)
    return gain(instrument.read_sns())


def trim(instrument):
    """Measure at the default code, apply the predicted code, and take a neighbour if it is closer."""
    result = Trim(DEFAULT_CODE)
    result.gains[DEFAULT_CODE] = measure_gain(instrument, DEFAULT_CODE)

    code = predicted_code(result.gains[DEFAULT_CODE], DEFAULT_CODE)
    if code not in result.gains:
        result.gains[code] = measure_gain(instrument, code)

    # Only the neighbour on the side of the target can be closer by the finger law
    neighbour = code - 1 if result.gains[code] > TARGET_GAIN else code + 1
    if 0 <= neighbour <= LAST_CODE and neighbour not in result.gains:
        result.gains[neighbour] = measure_gain(instrument, neighbour)

    # The closest code measured wins. The carry from code 15 to 16 does not follow the law (on the
    # schematic at tt code 15 reads within 0.25% of code 16, at times above it), so the default
    # code stays a candidate.
    result.code = min(result.gains, key=lambda measured: (abs(result.gains[measured] - TARGET_GAIN), measured))
    return result
