#!/usr/bin/env python3
"""Slot-by-slot comparison of the model with a transistor run's waveforms.

Usage: python3 model/slots.py WAVES [--params PARAMS.json] [--start US] [--control edge|trip] [--table]
"""
import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from cendual_model import CORE, IO, ModelError, Params, load_params, run_slot  # noqa: E402
from waves import LOGIC_HIGH, SEL_HIGH, WaveError, pulses, read_waves, rising_edges  # noqa: E402

COLUMNS = ("clk", "sel", "hs_on", "fw_on", "i_l", "lx", "vcomp1", "vcomp2", "vc1", "vc2", "vo1", "vo2", "pvin")


@dataclass
class TransistorSlot:
    channel: int
    start: float                  # s, switch-level start of the slot
    i_start: float
    i_end: float
    v_control: float
    v_rail: float
    v_io: float
    i_load: float                 # A through R_SEN, read as (VC - VO) / R_SEN
    vin: float
    t_charge: float               # s, LX above half of PVIN, nan if no such pulse began in the slot
    freewheel: bool


def transistor_slots(waves, p, start=1e-6, control="edge"):
    """Every whole slot after start, bounded by the clock edges moved to the switches.

    V_C is read at the slot's start (control="edge"), as the model's converter takes it, or where
    the comparator saw it (control="trip"), so that the slot itself is judged apart from how V_C
    moves within it.
    """
    if control not in ("edge", "trip"):
        raise WaveError(f"V_C is read at the edge or at the trip, not at {control!r}")
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise WaveError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    delay = p.sequencer_delay + p.level_up_delay + p.driver_off_delay
    edges = [t + delay for t in rising_edges(time, waves["clk"], start, time[-1])]
    lx_high = waves["lx"] / np.maximum(waves["pvin"], 1.0)
    charges = pulses(time, lx_high, start, time[-1], threshold=0.5)
    if len(edges) < 3:
        raise WaveError("fewer than two whole slots in the waveforms")

    def at(name, t):
        return float(np.interp(t, time, waves[name]))

    found = []
    for begin, end in zip(edges, edges[1:]):
        if end > time[-1]:
            break
        channel = IO if at("sel", (begin + end) / 2) > SEL_HIGH else CORE
        rail = "vc1" if channel == CORE else "vc2"
        r_sen = p.rail(channel)[2]
        vo = "vo1" if channel == CORE else "vo2"
        # with reverse current LX flies high as MN opens, a little before the slot's start
        inside = [(t, w) for t, w in charges if begin - p.driver_off_delay <= t < end - p.driver_off_delay]
        read = begin
        if control == "trip" and inside:
            t, w = inside[0]
            read = t + w - p.trip_path - p.comparator_delay
        fw = np.interp(np.linspace(begin, end, 64), time, waves["fw_on"]) > LOGIC_HIGH
        found.append(TransistorSlot(
            channel, begin, at("i_l", begin), at("i_l", end),
            at("vcomp1" if channel == CORE else "vcomp2", read), at(rail, begin), at("vc2", begin),
            (at(rail, begin) - at(vo, begin)) / r_sen, at("pvin", begin),
            inside[0][1] if inside else math.nan, bool(fw.any())))
    return found


def predict(p, slot):
    gain, offset = p.rail(slot.channel)[4:6]
    return run_slot(replace(p, vin=slot.vin), slot.channel, slot.i_start, slot.v_control,
                    slot.v_rail, slot.v_io, gain * slot.i_load + offset)


def compare(p, slots):
    """Per channel: the mean and RMS of the model's error in the level change over one slot (A),
    the mean error of the CHARGE width (s), and the share of slots whose freewheel agrees."""
    result = {}
    for channel, name in ((CORE, "core"), (IO, "io")):
        mine = [s for s in slots if s.channel == channel]
        if not mine:
            raise WaveError(f"no {name} slot in the waveforms")
        errors, charge_errors, agree = [], [], 0
        for slot in mine:
            model = predict(p, slot)
            errors.append((model.i_end - slot.i_start) - (slot.i_end - slot.i_start))
            if not math.isnan(slot.t_charge):
                charge_errors.append(model.t_charge - slot.t_charge)
            agree += (model.t_freewheel > 0) == slot.freewheel
        errors = np.array(errors)
        result[f"slot_bias_{name}_ma"] = float(errors.mean()) * 1e3
        result[f"slot_rms_{name}_ma"] = float(np.sqrt((errors ** 2).mean())) * 1e3
        result[f"slot_level_change_{name}_ma"] = float(np.mean([s.i_end - s.i_start for s in mine])) * 1e3
        result[f"charge_err_{name}_ns"] = float(np.mean(charge_errors)) * 1e9 if charge_errors else math.nan
        result[f"freewheel_agree_{name}_pct"] = agree / len(mine) * 100
    return result


def by_ending(p, slots):
    """The model's error in the level change over one slot, grouped by channel and by how the
    model ends the slot."""
    groups = {}
    for slot in slots:
        model = predict(p, slot)
        error = (model.i_end - slot.i_start) - (slot.i_end - slot.i_start)
        groups.setdefault((slot.channel, model.ended_by), []).append(error)
    return groups


def replay(p, slots):
    """The level carried by the model alone from the first slot, with each slot's V_C, rails and
    load taken from the transistors: (time, transistor level, model level) at each slot start."""
    level = slots[0].i_start
    rows = []
    for slot in slots:
        rows.append((slot.start, slot.i_start, level))
        level = predict(p, replace(slot, i_start=level)).i_end
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistor slots")
    parser.add_argument("waves", help="waves.txt of a converter bench")
    parser.add_argument("--params", help="model parameters (JSON), default: the model's own")
    parser.add_argument("--start", type=float, default=1.0, help="first time read, us")
    parser.add_argument("--control", default="edge", choices=("edge", "trip"),
                        help="read V_C at the slot's start (as the model does) or at the trip")
    parser.add_argument("--table", action="store_true", help="print the level replay every microsecond")
    args = parser.parse_args(argv)
    try:
        p = load_params(args.params) if args.params else Params()
        slots = transistor_slots(read_waves(args.waves), p, args.start * 1e-6, args.control)
        for name, value in compare(p, slots).items():
            print(f"{name} = {value:.6g}")
        if args.table:
            print("channel  model_end  slots  bias_mA  rms_mA")
            for (channel, ended), errors in sorted(by_ending(p, slots).items()):
                errors = np.array(errors) * 1e3
                print(f"{'core' if channel == CORE else 'io':7s}  {ended:9s}  {len(errors):5d}  "
                      f"{errors.mean():7.2f}  {np.sqrt((errors ** 2).mean()):6.2f}")
            print("time_us  level_transistor_ma  level_model_ma")
            shown = -1
            for t, tran, model in replay(p, slots):
                if int(t * 1e6) != shown:
                    shown = int(t * 1e6)
                    print(f"{t * 1e6:7.2f}  {tran * 1e3:19.1f}  {model * 1e3:14.1f}")
    except (ModelError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
