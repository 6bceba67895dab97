import math
import resource
import string
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from sizing.retdet import AVIN as RETDET_AVIN, LEAK, SHIFT, divider  # noqa: E402
from ngspice_run import SimulationError, deck_text, require, run, values  # noqa: E402
from wrdata import read_table  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cendual_model import CORE, IO, ModelError, params_from, trip_after_edge  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

# key: block that measures it
KEYS = {
    "gain_sense": "sense", "sense_offset": "sense and pwm", "ramp_slope": "sense",
    "blanking": "pwm", "comparator_delay": "pwm", "level_down_delay": "pwm",
    "level_up_delay": "drive", "driver_off_delay": "drive",
    "ea_gain": "loops", "ea_pole1_hz": "loops", "ea_pole2_hz": "loops", "ea_offset": "loops",
    "ea_out_low": "loops", "ea_out_high": "loops",
    "fb_core_rtop": "loops", "fb_core_rbot": "loops", "fb_io_rtop": "loops", "fb_io_rbot": "loops",
    "fb_rz": "loops", "fb_cz": "loops", "fb_cp": "loops",
    "timer_isen_low": "timer", "timer_td_low": "timer", "timer_isen_high": "timer", "timer_td_high": "timer",
    "r_mp": "switches", "r_mn": "switches", "r_ma": "switches", "r_mb": "switches", "r_mf": "switches",
    "r_sen_core": "lsense", "r_sen_io": "lsense",
    "ls_gain_core": "lsense", "ls_gain_io": "lsense", "ls_offset_core": "lsense", "ls_offset_io": "lsense",
    "return_delay_core": "retdet", "return_delay_io": "retdet",
    "zero_delay_core": "retdet", "zero_delay_io": "retdet",
    "return_leak": "retdet", "return_shift": "retdet",
    "trip_lag_current_low": "charge", "trip_lag_current_high": "charge",
    "trip_lag_low_core": "charge", "trip_lag_high_core": "charge",
    "trip_lag_low_io": "charge", "trip_lag_high_io": "charge",
}

# Sense currents of the two timer runs, and when each run reads its window. The light run
# settles within 1.5 us of its presets, the heavy one is read where benches/timer.sp reads it.
TIMER_RUNS = {"low": (0.0, 1.5e-6), "high": (7.5e-6, 4.5e-6)}
TIMER_WINDOW_END = 0.5e-6        # s after the read time, one period of tmr_run

NETWORK_FREQUENCIES = (1e4, 1e7)  # Hz, near the zero and well above it

# Trip runs: the current held in the inductor before the edge, and V_C set from the sense law so
# that the trip comes about CHARGE_TRIP into CHARGE, well after the blanking.
CHARGE_CURRENTS = {"low": 10e-3, "high": 150e-3}
CHARGE_RAILS = {CORE: 1.2, IO: 1.8}
CHARGE_TRIP = 100e-9
CHARGE_STOP = 60e-9 + CHARGE_TRIP + 60e-9


class ParameterError(SimulationError):
    pass


# DERIVATIONS

def line(x_low, y_low, x_high, y_high, where):
    """Slope and intercept at x = 0 of the line through two readings, x_low < x_high."""
    if not x_high > x_low:
        raise ParameterError(f"{where}: readings must be taken at rising x, got {x_low:g} then {x_high:g}")
    slope = (y_high - y_low) / (x_high - x_low)
    return slope, y_low - slope * x_low


def positive(value, where):
    if not value > 0:
        raise ParameterError(f"{where}: {value:g} must be positive")
    return value


def slowest(delays, where):
    """The longest of several delays of one path, each of which must be positive."""
    return max(positive(delay, f"{where} ({k})") for k, delay in enumerate(delays))


def sense(found):
    i_low, v_low, i_high, v_high = require(
        found, ["sense_i_low", "sense_v_low", "sense_i_high", "sense_v_high"], "sense")
    gain, offset = line(i_low, v_low, i_high, v_high, "sense gain")
    t_early, v_early, t_late, v_late = require(
        found, ["ramp_t_early", "ramp_v_early", "ramp_t_late", "ramp_v_late"], "sense")
    ramp, _ = line(t_early, v_early, t_late, v_late, "ramp slope")
    return {"gain_sense": positive(gain, "sense gain"), "sense_intercept": offset,
            "ramp_slope": positive(ramp, "ramp slope")}


def pwm(found):
    names = ["sel_rise", "armed_after_rise", "sel_fall", "armed_after_fall", "cross_a", "trip_a",
             "cross_b", "trip_b", "trip_l_b", "armed_l_rise", "comparator_shift"]
    (sel_rise, armed_rise, sel_fall, armed_fall, cross_a, trip_a, cross_b, trip_b,
     trip_level, armed_level, shift) = require(found, names, "pwm")
    return {
        "comparator_shift": positive(shift, "comparator shift"),
        "blanking": slowest([armed_rise - sel_rise, armed_fall - sel_fall], "blanking"),
        "comparator_delay": slowest([trip_a - cross_a, trip_b - cross_b], "comparator delay"),
        # the sequencer acts on rising edges of trip and armed only
        "level_down_delay": slowest([trip_level - trip_b, armed_level - armed_rise], "lvl_dn rising edge"),
    }


def pedestal(params):
    """The pedestal of the trip law: V_SENSE at zero current plus the comparator's shift, which
    replace the two readings in params."""
    offset = params.pop("sense_intercept") + params.pop("comparator_shift")
    params["sense_offset"] = positive(offset, "pedestal at the comparator")
    return params


def drive(found):
    on_rise, p_rise, on_fall, p_fall, lx_fall = require(
        found, ["hs_on_rise", "hs_p_rise", "hs_on_fall", "hs_p_fall", "lx_fall"], "drive")
    return {"level_up_delay": slowest([p_rise - on_rise, p_fall - on_fall], "lvl_up"),
            "driver_off_delay": positive(lx_fall - p_fall, "driver off delay")}


def switches(found):
    current = positive(require(found, ["switch_current"], "switches")[0], "switch current")
    drops = require(found, ["drop_mp", "drop_mn", "drop_ma", "drop_mb", "drop_mf"], "switches")
    return {f"r_{name}": positive(drop / current, f"r_{name}")
            for name, drop in zip(["mp", "mn", "ma", "mb", "mf"], drops)}


def lsense(found):
    low, high = require(found, ["load_low", "load_high"], "lsense")
    result = {}
    for rail in ("core", "io"):
        isen_low, isen_high, drop_low, drop_high = require(
            found, [f"{rail}_isen_low", f"{rail}_isen_high", f"{rail}_drop_low", f"{rail}_drop_high"], "lsense")
        gain, offset = line(low, isen_low, high, isen_high, f"lsense {rail} gain")
        r_sen, _ = line(low, drop_low, high, drop_high, f"lsense {rail} R_SEN")
        result[f"ls_gain_{rail}"] = positive(gain, f"lsense {rail} gain")
        result[f"ls_offset_{rail}"] = offset
        result[f"r_sen_{rail}"] = positive(r_sen, f"lsense {rail} R_SEN")
    return result


# Stand-in rails and inductor of the retdet deck
RETDET_RAILS = {"core": 1.2, "io": 1.8}
RETDET_INDUCTANCE = 2.2e-6


def retdet_leak():
    """The LX converter's gain over the Y one less one, and the input-referred shift of both per
    volt of AVIN, from the cell's sizing (a resistor ratio and a divider)."""
    gain = divider()[0]
    return LEAK, SHIFT / gain / RETDET_AVIN


def retdet(found, vin, leak_and_shift=None):
    """Return delays after the leaky target, and zero-floor delays after the zero crossing.

    The target is the start current less leak * (VIN t_CHARGE + shift * VIN t_slot) / L, as in the
    model. A delay is the current left above the target when ret rises, over the falling slope.
    """
    leak, shift = leak_and_shift or retdet_leak()
    result = {"return_leak": leak, "return_shift": shift}
    for rail, vc in RETDET_RAILS.items():
        keys = ["start_current", "ret", "ret_current", "slot_start", "charge_start", "charge_end"]
        start_current, ret, ret_current, slot_start, charge_start, charge_end = require(
            found, [f"return_{rail}_{key}" for key in keys], "retdet")
        below = leak * (vin * (charge_end - charge_start) + shift * vin * (ret - slot_start)) / RETDET_INDUCTANCE
        result[f"return_delay_{rail}"] = (start_current - below - ret_current) / (vc / RETDET_INDUCTANCE)
        crossing, fired = require(found, [f"zero_{rail}_crossing", f"zero_{rail}_ret"], "retdet")
        result[f"zero_delay_{rail}"] = fired - crossing
    return result


def timer_delay(found, where):
    """t_D of one window: tmr_a rising to tdone rising, which must come before tmr_a falls."""
    rise, fall, done, isen = require(found, ["tmr_rise", "tmr_fall", "tdone_rise", "isen_reached"], where)
    delay = positive(done - rise, f"{where} t_D")
    if done >= fall:
        raise ParameterError(f"{where}: tdone came {(done - fall) * 1e9:.1f} ns after the window closed")
    return isen, delay


def timer(low, high):
    isen_low, td_low = timer_delay(low, "timer at low I_SEN")
    isen_high, td_high = timer_delay(high, "timer at high I_SEN")
    if not isen_high > isen_low:
        raise ParameterError(f"timer: I_SEN {isen_high:g} of the heavy run is not above {isen_low:g}")
    if not td_high > td_low:
        raise ParameterError(f"timer: t_D {td_high:g} s at {isen_high:g} A is not above {td_low:g} s")
    return {"timer_isen_low": isen_low, "timer_td_low": td_low,
            "timer_isen_high": isen_high, "timer_td_high": td_high}


def charge_control(params, channel, current):
    """V_C that the sense law reaches CHARGE_TRIP into a CHARGE from current."""
    p = params_from(params, "trip run")
    slope = (p.vin - CHARGE_RAILS[channel]) / p.inductance
    return p.sense_offset + p.gain_sense * (current + slope * CHARGE_TRIP) + p.ramp_slope * CHARGE_TRIP


def charge_lag(found, params, channel, v_control, where):
    """Current at the edge and how much later the trip came than the model's static law puts it."""
    edge, armed, trip, current = require(
        found, ["charge_edge", "charge_armed", "charge_trip", "charge_current"], where)
    if not trip > armed:
        raise ParameterError(f"{where}: the trip at {trip * 1e9:.1f} ns is not after armed at {armed * 1e9:.1f} ns")
    try:
        model = trip_after_edge(params_from(params, where), channel, current, v_control, CHARGE_RAILS[channel],
                                CHARGE_RAILS[IO])
    except ModelError as error:
        raise ParameterError(str(error)) from None
    if not math.isfinite(model):
        raise ParameterError(f"{where}: the sense law never reaches {v_control:.3f} V")
    return current, trip - edge - model


def charge(runs, params):
    """Trip lag of each channel at the low and the high edge current.

    runs maps (channel, "low" or "high") to (found, V_C); params holds the sense, pwm, drive and
    switch values and the supply.
    """
    result, currents = {}, {}
    for (channel, level), (found, v_control) in sorted(runs.items()):
        name = "core" if channel == CORE else "io"
        where = f"trip run, {name} at the {level} current"
        current, lag = charge_lag(found, params, channel, v_control, where)
        result[f"trip_lag_{level}_{name}"] = lag
        currents.setdefault(level, []).append(current)
    for level in ("low", "high"):
        if level not in currents:
            raise ParameterError(f"trip runs: none at the {level} current")
        if max(currents[level]) - min(currents[level]) > 1e-3:
            raise ParameterError(f"trip runs: the {level} edge currents differ by more than 1 mA")
        result[f"trip_lag_current_{level}"] = float(np.mean(currents[level]))
    if not result["trip_lag_current_high"] > result["trip_lag_current_low"]:
        raise ParameterError("trip runs: the high edge current is not above the low one")
    return result


def read_complex(path):
    """Frequency and the complex vectors of an ngspice wrdata file of an .ac run."""
    names, data = read_table(path, "frequency", ParameterError)
    if len(names) % 2 != 1:
        raise ParameterError(f"{path}: expected frequency and pairs of real and imaginary columns")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ParameterError(f"{path}: frequencies must rise from above zero")
    vectors = {}
    for k in range(1, len(names), 2):
        if names[k] != names[k + 1]:
            raise ParameterError(f"{path}: {names[k]} is not followed by its imaginary part")
        vectors[names[k]] = data[:, k] + 1j * data[:, k + 1]
    return frequency, vectors


def crossing(frequency, values_, level, where):
    """First frequency at which values_ rises through level, interpolated on log frequency."""
    above = np.nonzero(values_ >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ParameterError(f"{where}: never crosses {level:g} inside the sweep")
    k = above[0]
    share = (level - values_[k - 1]) / (values_[k] - values_[k - 1])
    return float(10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1])))


def two_poles(frequency, response):
    """DC gain and the poles of A0 / ((1 + jf/p1)(1 + jf/p2)) through the -3 dB point and the
    frequency of 135 degrees of phase lag. Further poles and zeros are lumped into p2."""
    gain = abs(response[0])
    if not gain > 1:
        raise ParameterError(f"ea: DC gain {gain:g} is not above 1")
    loss = -20 * np.log10(np.abs(response) / gain)
    lag = -np.degrees(np.unwrap(np.angle(response / response[0])))
    if np.max(np.abs(lag[:2])) > 1 or loss[1] > 0.1:
        raise ParameterError("ea: the sweep does not start on the flat part of the response")
    f3 = crossing(frequency, loss, 10 * math.log10(2), "ea gain")
    f135 = crossing(frequency, lag, 135.0, "ea phase")
    pole1, pole2 = f3, math.inf
    for _ in range(60):
        rest = math.radians(135.0) - math.atan(f135 / pole1)
        if not 0 < rest < math.pi / 2:
            raise ParameterError(f"ea: no two-pole fit through {f3:g} Hz and {f135:g} Hz")
        pole2 = f135 / math.tan(rest)
        share = 2 / (1 + (f3 / pole2) ** 2) - 1
        if share <= 0:
            raise ParameterError(f"ea: no two-pole fit through {f3:g} Hz and {f135:g} Hz")
        pole1 = f3 / math.sqrt(share)
    return gain, pole1, pole2


def at_frequency(frequency, vector, wanted, where):
    k = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[k] / wanted - 1) > 1e-6:
        raise ParameterError(f"{where}: the sweep has no point at {wanted:g} Hz")
    return vector[k]


def network(frequencies, admittances):
    """Rz, Cz and Cp of Cp in parallel with Rz and Cz in series, from its admittance at a
    frequency near the zero and one well above it."""
    (f_low, f_high), (y_low, y_high) = frequencies, admittances
    if not f_high > f_low:
        raise ParameterError("fb network: the second frequency must be the higher one")
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    cp = y_high.imag / w_high
    for _ in range(40):
        branch = 1 / (y_low - 1j * w_low * cp)
        rz, cz = branch.real, -1 / (w_low * branch.imag)
        cp = (y_high - 1 / (rz + 1 / (1j * w_high * cz))).imag / w_high
    return {"fb_rz": positive(rz, "fb network Rz"), "fb_cz": positive(cz, "fb network Cz"),
            "fb_cp": positive(cp, "fb network Cp")}


def loops(found, table):
    names = ["ea_offset", "ea_out_low", "ea_out_high", "fb_core_vo", "fb_core_inn", "fb_core_current",
             "fb_io_vo", "fb_io_inn", "fb_io_current"]
    offset, out_low, out_high, core_vo, core_inn, core_i, io_vo, io_inn, io_i = require(found, names, "loops")
    if not out_high > out_low:
        raise ParameterError(f"ea: output high limit {out_high:g} V is not above the low one {out_low:g} V")
    frequency, vectors = read_complex(table)
    missing = [name for name in ("v(out)", "net_current") if name not in vectors]
    if missing:
        raise ParameterError(f"{table}: no column {', '.join(missing)}")
    gain, pole1, pole2 = two_poles(frequency, vectors["v(out)"])
    admittances = [at_frequency(frequency, vectors["net_current"], f, "fb network") for f in NETWORK_FREQUENCIES]
    result = {"ea_gain": gain, "ea_pole1_hz": pole1, "ea_pole2_hz": pole2, "ea_offset": offset,
              "ea_out_low": out_low, "ea_out_high": out_high}
    for rail, vo, inn, current in (("core", core_vo, core_inn, core_i), ("io", io_vo, io_inn, io_i)):
        current = positive(current, f"fb_{rail} divider current")
        result[f"fb_{rail}_rtop"] = positive((vo - inn) / current, f"fb_{rail} top resistor")
        result[f"fb_{rail}_rbot"] = positive(inn / current, f"fb_{rail} bottom resistor")
    result.update(network(NETWORK_FREQUENCIES, admittances))
    return result


def checked(params):
    """params with exactly the model's keys, each a finite float."""
    for key, block in KEYS.items():
        if key not in params:
            raise ParameterError(f"{block}: no value for {key}")
        value = params[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{block}: {key} is {value!r}, not a finite number")
    extra = sorted(set(params) - set(KEYS))
    if extra:
        raise ParameterError(f"unexpected parameters {', '.join(extra)}")
    return {key: float(params[key]) for key in KEYS}


# SIMULATIONS

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(setup, name, body=None, title=None):
    """Run one block deck and return its figures. Its CPU time goes to model_cpu.txt."""
    body = (DECKS / f"{name}.sp").read_text() if body is None else body
    deck = setup.folder / f"model_{name}.sp"
    start = child_cpu()
    log = run(deck, deck_text(title or f"model: {name} block", body, setup))
    with open(setup.folder / "model_cpu.txt", "a") as record:
        record.write(f"{name} {child_cpu() - start:.2f}\n")
    return values(log)


def measure(setup):
    setup.folder.mkdir(parents=True, exist_ok=True)
    params = {}
    params.update(sense(simulate(setup, "sense")))
    params.update(switches(simulate(setup, "switches")))
    params.update(pwm(simulate(setup, "pwm")))
    pedestal(params)
    params.update(drive(simulate(setup, "drive")))
    params.update(lsense(simulate(setup, "lsense")))
    params.update(loops(simulate(setup, "loops"), setup.folder / "loops_ac.txt"))
    params.update(retdet(simulate(setup, "retdet"), setup.vdd))

    known = {**params, "vin": setup.vdd}
    template = string.Template((DECKS / "charge.sp").read_text())
    runs = {}
    for channel, name in ((CORE, "core"), (IO, "io")):
        for level, current in CHARGE_CURRENTS.items():
            v_control = round(charge_control(known, channel, current), 4)
            body = template.safe_substitute(chan=channel, i_edge=f"{current:g}", v_c=f"{v_control:.4f}",
                                            stop=f"{CHARGE_STOP:g}")
            found = simulate(setup, f"charge_{name}_{level}", body,
                             f"model: trip of the {name} channel from {current * 1e3:g} mA")
            runs[(channel, level)] = (found, v_control)
    params.update(charge(runs, known))

    template = string.Template((DECKS / "timer.sp").read_text())
    timer_found = {}
    for label, (isen, read) in TIMER_RUNS.items():
        body = template.safe_substitute(isen=f"{isen:g}", read=f"{read:g}", stop=f"{read + TIMER_WINDOW_END:g}")
        timer_found[label] = simulate(setup, f"timer_{label}", body, f"model: timer at {isen * 1e6:g} uA")
    params.update(timer(timer_found["low"], timer_found["high"]))
    return checked(params)
