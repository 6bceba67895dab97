#!/usr/bin/env python3
"""Figures of the converter benches from the waveforms that each deck writes.

Usage: python3 benches/waves.py BENCH [DATAFILE]
BENCH is step_core, step_io or full. DATAFILE defaults to waves.txt in $SIGNOFF_DIR
(or the current folder). Every figure is printed as "name = value".
"""
import os
import sys
from pathlib import Path

import numpy as np

from ngspice_run import print_figures
from wrdata import read_table

NOMINAL = {"vo1": 1.2, "vo2": 1.8}
PERIOD = 250e-9
T_STEP = 10e-6
STEP_A = 50e-3
CLAMP_LOW = 0.2           # V, lowest V_C the comparator accepts
CLAMP_HIGH = 1.6
CLAMP_MARGIN = 0.05
SHORTEST_CHARGE = 20e-9   # s, a CHARGE this short means the loop has lost control
SETTLE = 1e-6             # s at the start that no figure reads
LOGIC_HIGH = 0.6          # V, half of VDDL
SEL_HIGH = 1.5            # V, half of AVIN at its lowest; sel high is the I/O slot
EDGE_DELAY = 3.4e-9       # s, clock edge to the switches in the model bench (sequencer, lvl_up, drv_hsls)
LEVEL_SETTLE = 2e-6       # s at the start that the level figures do not read
BEFORE = 2e-6             # s before the step that the drift figures read
STEP_COLUMNS = ("vo1", "vo2", "vcomp1", "vcomp2", "clk", "hs_on", "fw_on", "sel", "i_l")


class WaveError(RuntimeError):
    pass


def read_waves(path):
    """One time column and a column for each saved vector, by name."""
    names, data = read_table(path, "time", WaveError)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.replace("v(", "").replace(")", ""): data[:, k] for k, name in enumerate(names)}


def window(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise WaveError(f"no samples between {start} and {stop}")
    return time[mask], values[mask]


def mean(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    t, v = window(time, values, start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def moving_average(time, values, width):
    """Average over the preceding width seconds at every sample, from the running integral."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    earlier = np.interp(time - width, time, integral)
    smooth = (integral - earlier) / width
    smooth[time < time[0] + width] = np.nan
    return time, smooth


def peak_deviation(time, values, start, stop, reference, width=500e-9):
    grid, smooth = moving_average(time, values, width)
    mask = (grid >= start + width) & (grid <= stop)
    if not mask.any():
        raise WaveError("window shorter than the moving average")
    return float(np.nanmax(np.abs(smooth[mask] - reference)))


def slope(time, values, start, stop):
    t, v = window(time, values, start, stop)
    return float(np.polyfit(t, v, 1)[0])


def pulses(time, logic, start, stop, threshold=LOGIC_HIGH):
    """Start times and widths of the high pulses that begin and end inside [start, stop]."""
    high = logic > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    found = []
    rise = None
    for k in edges:
        # interpolate the crossing
        t0, t1, v0, v1 = time[k], time[k + 1], logic[k], logic[k + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if not high[k]:
            rise = crossing
        elif rise is not None:
            if start <= rise and crossing <= stop:
                found.append((rise, crossing - rise))
            rise = None
    return found


def rising_edges(time, logic, start, stop, threshold=LOGIC_HIGH):
    high = logic > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)) > 0)
    return [time[k] for k in edges if start <= time[k] <= stop]


def high_share(time, logic, start, stop, threshold=LOGIC_HIGH):
    t, v = window(time, logic, start, stop)
    return mean(t, (v > threshold).astype(float), start, stop)


def stress(waves):
    """Peak drain-source and gate-drain voltage of each power device."""
    pairs = {
        "mp": ("pvin", "lx", "gp"),
        "mn": ("lx", "gnd", "gn"),
        "ma": ("y", "vc1", "ga"),
        "mb": ("vc2", "y", "gb"),
        "mf": ("y", "gnd", "gf"),
    }
    zero = np.zeros_like(waves["time"])
    figures = {}
    for device, (high, low, gate) in pairs.items():
        vh = waves.get(high, zero) if high != "gnd" else zero
        vl = waves.get(low, zero) if low != "gnd" else zero
        figures[f"vds_{device}_v"] = float(np.max(np.abs(vh - vl)))
        # the drain is the node that is not the source for each device
        drain = {"mp": "lx", "mn": "lx", "ma": "y", "mb": "y", "mf": "y"}[device]
        figures[f"vgd_{device}_v"] = float(np.max(np.abs(waves[gate] - waves[drain])))
    return figures


def charge_figures(waves, start, stop):
    time = waves["time"]
    charges = pulses(time, waves["hs_on"], start, stop)
    edges = rising_edges(time, waves["clk"], start, stop)
    if not charges:
        raise WaveError("no CHARGE pulse")
    return {
        "shortest_charge_ns": min(w for _, w in charges) * 1e9,
        "charge_pulses": len(charges),
        "clock_edges": len(edges),
    }, charges


def switching_figures(waves, charges_counts):
    """CHARGE counts, the least V(Y) and the switch stress, printed by every converter bench."""
    figures = dict(charges_counts)
    for node in ("y", "lx"):
        figures[f"{node}_min_v"] = float(waves[node].min())
        figures[f"{node}_max_v"] = float(waves[node].max())
    figures.update(stress(waves))
    return figures


def edge_levels(waves, start, stop):
    """Times and inductor currents of the freewheel level, at every rising clock edge in
    [start, stop] moved to the switches."""
    time = waves["time"]
    edges = np.array([t + EDGE_DELAY for t in rising_edges(time, waves["clk"], start, stop)])
    edges = edges[edges <= time[-1]]
    if len(edges) < 2:
        raise WaveError(f"fewer than two clock edges between {start * 1e6:g} and {stop * 1e6:g} us")
    return edges, np.interp(edges, time, waves["i_l"])


def level_slope(edges, levels):
    """Least-squares slope of the level in A/s, fitted with an offset between alternate slots.

    The core and I/O slots usually leave the level a few mA apart, and over an even number of
    edges a plain line would read that alternation as a drift of about 0.4 times its amplitude
    per microsecond.
    """
    if len(edges) < 4:
        raise WaveError(f"{len(edges)} clock edges are too few for the level's slope")
    basis = np.column_stack([np.ones_like(edges), edges, np.arange(len(edges)) % 2])
    return float(np.linalg.lstsq(basis, levels, rcond=None)[0][1])


def level_figures(waves):
    """Least freewheel level after LEVEL_SETTLE, its drift and the rails' drift before the step,
    and the least V_C of either loop after LEVEL_SETTLE."""
    time = waves["time"]
    end = time[-1]
    before = (T_STEP - BEFORE, T_STEP)
    _, levels = edge_levels(waves, LEVEL_SETTLE, end)
    edges, levels_before = edge_levels(waves, *before)
    least_vc = min(window(time, waves[name], LEVEL_SETTLE, end)[1].min() for name in ("vcomp1", "vcomp2"))
    return {
        "level_min_ma": float(levels.min()) * 1e3,
        "level_slope_ma_per_us": level_slope(edges, levels_before) * 1e-3,
        "vo1_slope_mv_per_us": slope(time, waves["vo1"], *before) * 1e-3,
        "vo2_slope_mv_per_us": slope(time, waves["vo2"], *before) * 1e-3,
        "vc_min_v": float(least_vc),
    }


def slot_currents(waves, start, stop):
    """Mean inductor current at the start and the end of each channel's slots, in mA.

    A slot runs from one rising clock edge to the next, and its DISCHARGE ends at the first
    rise of fw_on inside it, or at the next edge when it has no freewheel.
    """
    time = waves["time"]
    edges = rising_edges(time, waves["clk"], start, stop)
    found = {"core": ([], []), "io": ([], [])}
    for begin, end in zip(edges, edges[1:]):
        channel = "io" if np.interp((begin + end) / 2, time, waves["sel"]) > SEL_HIGH else "core"
        freewheel = rising_edges(time, waves["fw_on"], begin, end)
        finish = freewheel[0] if freewheel else end
        found[channel][0].append(np.interp(begin, time, waves["i_l"]))
        found[channel][1].append(np.interp(finish, time, waves["i_l"]))
    figures = {}
    for channel, (starts, ends) in found.items():
        if not starts:
            raise WaveError(f"no {channel} slot between {start} and {stop}")
        figures[f"il_start_{channel}_ma"] = float(np.mean(starts)) * 1e3
        figures[f"il_end_{channel}_ma"] = float(np.mean(ends)) * 1e3
    return figures


def lost_control(waves, charges, start, stop):
    """True when a V_C is near a clamp or a CHARGE is at its shortest in [start, stop]."""
    time = waves["time"]
    for name in ("vcomp1", "vcomp2"):
        _, v = window(time, waves[name], start, stop)
        if v.min() < CLAMP_LOW + CLAMP_MARGIN or v.max() > CLAMP_HIGH - CLAMP_MARGIN:
            return True
    return any(start <= t and width <= SHORTEST_CHARGE for t, width in charges)


def step_figures(waves, bench):
    missing = [name for name in STEP_COLUMNS if name not in waves]
    if missing:
        raise WaveError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    end = time[-1]
    if end < T_STEP + 4e-6:
        raise WaveError(f"waveforms end at {end * 1e6:.3g} us, before 4 us past the step at {T_STEP * 1e6:g} us")
    stepped, other = ("vo1", "vo2") if bench == "step_core" else ("vo2", "vo1")
    before = (T_STEP - BEFORE, T_STEP)
    figures = {}

    reference = mean(time, waves[other], *before)
    figures["xreg_mv_per_ma"] = peak_deviation(time, waves[other], T_STEP, end, reference) * 1e3 / (STEP_A * 1e3)
    if bench == "step_core":
        level = mean(time, waves["vo1"], *before)
        _, after = window(time, waves["vo1"], T_STEP, end)
        figures["undershoot_mv"] = (level - after.min()) * 1e3

    last = (end - 4e-6, end)
    errors = [abs(mean(time, waves[r], *last) - NOMINAL[r]) / NOMINAL[r] * 100 for r in NOMINAL]
    counts, charges = charge_figures(waves, SETTLE, end)
    figures["reg_err_pct"] = 100.0 if lost_control(waves, charges, *last) else max(errors)
    figures["rail_err_vo1_pct"] = errors[0]
    figures["rail_err_vo2_pct"] = errors[1]
    figures["slope_vo1_mv_per_us"] = slope(time, waves["vo1"], *last) * 1e-3
    figures["slope_vo2_mv_per_us"] = slope(time, waves["vo2"], *last) * 1e-3
    figures.update(level_figures(waves))
    for name in ("vcomp1", "vcomp2"):
        _, values = window(time, waves[name], SETTLE, end)
        figures[f"{name}_min_v"] = float(values.min())
    figures.update(slot_currents(waves, *last))
    figures.update(switching_figures(waves, counts))
    return figures


def full_figures(waves):
    time = waves["time"]
    end = time[-1]
    span = (end - 20 * PERIOD, end)
    power_in = mean(time, waves["pvin"] * waves["i_pvin"] + waves["avin"] * waves["i_avin"], *span)
    power_out = mean(time, waves["vo1"] * waves["i_load1"] + waves["vo2"] * waves["i_load2"], *span)
    if power_in <= 0:
        raise WaveError("no input power")
    counts, _ = charge_figures(waves, SETTLE, end)
    figures = {
        "eff_pct": power_out / power_in * 100,
        "fw_pct": high_share(time, waves["fw_on"], *span) * 100,
        "pin_mw": power_in * 1e3,
        "pout_mw": power_out * 1e3,
        "slope_vo1_mv_per_us": slope(time, waves["vo1"], end - 4e-6, end) * 1e-3,
        "slope_vo2_mv_per_us": slope(time, waves["vo2"], end - 4e-6, end) * 1e-3,
    }
    figures.update(switching_figures(waves, counts))
    return figures


def dc_figures(waves):
    """Rails and control current at 30/30 mA. The control current is the AVIN pin plus the
    isense cell's PVIN draws (i_isense, which benches/dc.py adds from its ammeters)."""
    time = waves["time"]
    end = time[-1]
    span = (end - 5e-6, end)
    return {
        "vo1_v": mean(time, waves["vo1"], *span),
        "vo2_v": mean(time, waves["vo2"], *span),
        "ictrl_ma": mean(time, waves["i_avin"] + waves["i_isense"], *span) * 1e3,
        "iavin_ma": mean(time, waves["i_avin"], *span) * 1e3,
    }


BENCHES = {"step_core": lambda w: step_figures(w, "step_core"),
           "step_io": lambda w: step_figures(w, "step_io"),
           "full": full_figures}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: waves.py {{{','.join(BENCHES)}}} [DATAFILE]", file=sys.stderr)
        return 2
    default = Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt"
    path = Path(argv[2]) if len(argv) > 2 else default
    try:
        figures = BENCHES[argv[1]](read_waves(path))
    except (WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
