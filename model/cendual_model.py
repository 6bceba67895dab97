#!/usr/bin/env python3
"""Lossless cycle-by-cycle model of both cendual channels."""
import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

NS = 1e-9


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    vin: float = 3.3              # V
    v_core: float = 1.2           # V, channel A
    v_io: float = 1.8             # V, channel B
    inductance: float = 2.2e-6    # H
    period: float = 250e-9        # s, one clock period
    gain_sense: float = 3.0       # V/A, G0
    sense_offset: float = 0.3     # V, pedestal under V_SENSE so that V_C stays above its clamp
    ramp_slope: float = 1.23e6    # V/s at the comparator
    blanking: float = 10e-9       # s
    trip_delay: float = 8e-9      # s, end of blanking or trip to the gate
    c_dc: float = 1.6e-12         # F
    c_sc: float = 5e-12           # F
    vref: float = 0.6             # V
    isen_full: float = 7.5e-6     # A at the timer for load_full
    load_full: float = 60e-3      # A
    vc_min: float = 0.2           # V, error amplifier clamps
    vc_max: float = 1.6           # V
    freewheel_tau: float = 4e-6   # s, L/R of the freewheel loop

    @property
    def shortest_charge(self):
        return self.blanking + self.trip_delay

    @property
    def i_ref(self):
        return self.c_sc * self.vref / self.period

    def timer(self, load):
        """t_D = (C_DC/C_SC) T / (1 - I_SEN/I_REF)."""
        ratio = self.isen_full * load / self.load_full / self.i_ref
        if ratio >= 1.0:
            return math.inf
        return (self.c_dc / self.c_sc) * self.period / (1.0 - ratio)


@dataclass
class Slot:
    """One clock period of one channel, from its start current i_start."""
    i_start: float
    t_charge: float
    t_discharge: float
    t_freewheel: float
    i_peak: float
    i_end: float
    i_min: float
    charge: float                 # C delivered to the rail
    tripped: bool
    returned: bool
    timed_out: bool


def run_slot(p, rail_voltage, load, v_control, i_start, forced_charge=None):
    """CHARGE to the peak trip, DISCHARGE to the timer or the return, then FREEWHEEL."""
    rise = (p.vin - rail_voltage) / p.inductance
    fall = rail_voltage / p.inductance

    # CHARGE: G0 i(t) + S t >= V_C after the blanking
    if forced_charge is not None:
        t_charge = min(forced_charge, p.period)
        tripped = True
    else:
        ramp_current = p.ramp_slope / p.gain_sense
        t_trip = ((v_control - p.sense_offset) / p.gain_sense - i_start) / (rise + ramp_current)
        t_charge = max(t_trip + p.trip_delay, p.shortest_charge)
        tripped = t_charge < p.period
        t_charge = min(t_charge, p.period)
    i_peak = i_start + rise * t_charge
    charge = (i_start + i_peak) / 2 * t_charge

    # DISCHARGE: ends at t_D, at the return to max(i_start, 0), or at the edge
    remaining = p.period - t_charge
    t_timer = p.timer(load)
    target = max(i_start, 0.0)
    t_return = max((i_peak - target) / fall, 0.0)
    t_discharge = min(t_timer, t_return, remaining)
    i_end = i_peak - fall * t_discharge
    charge += (i_peak + i_end) / 2 * t_discharge

    # FREEWHEEL: the only loss kept, so that the start current can fall again
    t_freewheel = remaining - t_discharge
    i_end *= math.exp(-t_freewheel / p.freewheel_tau)

    return Slot(i_start=i_start, t_charge=t_charge, t_discharge=t_discharge,
                t_freewheel=t_freewheel, i_peak=i_peak, i_end=i_end,
                i_min=min(i_start, i_end), charge=charge, tripped=tripped,
                returned=t_return <= min(t_timer, remaining),
                timed_out=t_timer < min(t_return, remaining))


@dataclass
class SteadyState:
    params: Params
    load_core: float
    load_io: float
    v_control: list
    slots: list                   # last two slots: core, io
    settled: bool
    clamped: bool
    residual: float               # worst relative charge error over the last pair
    notes: list = field(default_factory=list)

    @property
    def freewheel_share(self):
        return sum(s.t_freewheel for s in self.slots) / (2 * self.params.period)

    @property
    def i_min(self):
        return min(s.i_min for s in self.slots)

    @property
    def shortest_ratio(self):
        return min(s.t_charge for s in self.slots) / self.params.shortest_charge


def steady_state(p, load_core, load_io, periods=6000, gain=0.25):
    """Both loops as integrators on V_C until each slot delivers its rail's load."""
    if load_core < 0 or load_io < 0:
        raise ModelError("loads must not be negative")
    rails = (p.v_core, p.v_io)
    loads = (load_core, load_io)
    v_control = [0.8, 0.8]
    current = 0.0
    history = []
    for n in range(periods):
        k = n % 2
        slot = run_slot(p, rails[k], loads[k], v_control[k], current)
        demand = loads[k] * 2 * p.period
        error = (demand - slot.charge) / max(demand, 1e-6 * 2 * p.period)
        step = gain * p.gain_sense * error * max(loads[k], 5e-3)
        v_control[k] = min(max(v_control[k] + step, p.vc_min), p.vc_max)
        current = slot.i_end
        history.append((slot, error))
    core, io = history[-2][0], history[-1][0]
    residual = max(abs(history[-2][1]), abs(history[-1][1]))
    clamped = any(abs(v - p.vc_min) < 0.05 or abs(v - p.vc_max) < 0.05 for v in v_control)
    return SteadyState(p, load_core, load_io, list(v_control), [core, io],
                       settled=residual < 0.01 and not clamped, clamped=clamped,
                       residual=residual)


def light_rail_margin(state):
    """Charge that the lighter rail would take at the shortest CHARGE, over its load."""
    p = state.params
    if state.load_core <= state.load_io:
        index, rail, load, start = 0, p.v_core, state.load_core, state.slots[1].i_end
    else:
        index, rail, load, start = 1, p.v_io, state.load_io, state.slots[0].i_end
    slot = run_slot(p, rail, load, 0.0, start, forced_charge=p.shortest_charge)
    return slot.charge / (load * 2 * p.period), index


PAIRS = [(10, 30), (30, 10), (30, 30), (60, 30), (30, 60), (60, 60)]
LISTED = [(60, 10), (10, 60)]
SUPPLIES = [3.0, 3.3, 3.6]
SPREADS = [(1.0, 1.0), (0.9, 1.0), (1.1, 1.0), (1.0, 0.9), (1.0, 1.1)]


def load_params(path):
    """Read a JSON file of Params fields; a missing or garbled file stops the run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled JSON ({error.msg})") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: expected an object of parameters")
    known = Params.__dataclass_fields__
    unknown = sorted(set(values) - set(known))
    if unknown:
        raise ModelError(f"{path}: unknown parameters {unknown}")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{path}: {key} must be a finite number")
    return replace(Params(), **values)


def margin_table(base, pairs=PAIRS):
    rows = []
    for vin in SUPPLIES:
        for c_scale, gain_scale in SPREADS:
            p = replace(base, vin=vin, c_sc=base.c_sc * c_scale, isen_full=base.isen_full * gain_scale)
            for core, io in pairs:
                state = steady_state(p, core * 1e-3, io * 1e-3)
                margin, light = light_rail_margin(state)
                rows.append({
                    "vin": vin, "c_sc": c_scale, "ls_gain": gain_scale, "core_ma": core, "io_ma": io,
                    "td_core_ns": p.timer(core * 1e-3) / NS, "td_io_ns": p.timer(io * 1e-3) / NS,
                    "light_margin": margin, "light": "core" if light == 0 else "io",
                    "i_min_ma": state.i_min * 1e3, "fw_pct": state.freewheel_share * 100,
                    "shortest_ratio": state.shortest_ratio, "settled": state.settled,
                    "vc_core": state.v_control[0], "vc_io": state.v_control[1],
                })
    return rows


def format_rows(rows):
    head = ("vin  c_sc ls   core/io  tD_core tD_io  light  Qmin/Qload  Imin_mA  fw_%   "
            "CHG/min  VC_core VC_io  settled")
    lines = [head]
    for r in rows:
        lines.append(
            f"{r['vin']:.1f}  {r['c_sc']:.1f}  {r['ls_gain']:.1f}  {r['core_ma']:>3}/{r['io_ma']:<3}  "
            f"{r['td_core_ns']:7.1f} {r['td_io_ns']:6.1f}  {r['light']:<5}  {r['light_margin']:10.2f}  "
            f"{r['i_min_ma']:7.1f}  {r['fw_pct']:5.1f}  {r['shortest_ratio']:7.2f}  "
            f"{r['vc_core']:7.3f} {r['vc_io']:5.3f}  {'yes' if r['settled'] else 'NO'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cendual cycle-by-cycle model")
    parser.add_argument("--params", help="JSON file of parameters to override")
    parser.add_argument("--listed", action="store_true", help="also print the listed pairs 60/10 and 10/60")
    args = parser.parse_args(argv)
    try:
        base = load_params(args.params) if args.params else Params()
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"shortest CHARGE {base.shortest_charge / NS:.1f} ns, I_REF {base.i_ref * 1e6:.2f} uA, "
          f"t_D(0) {base.timer(0) / NS:.1f} ns, t_D(60 mA) {base.timer(60e-3) / NS:.1f} ns")
    rows = margin_table(base)
    print(format_rows(rows))
    worst = max(r["fw_pct"] for r in rows if r["core_ma"] == 60 and r["io_ma"] == 60)
    print(f"freewheel at 60/60 mA, worst over supply and spread: {worst:.1f} %")
    bad = [r for r in rows if r["light_margin"] >= 1.0 or r["shortest_ratio"] < 1.3 or not r["settled"]]
    print(f"pairs without margin: {len(bad)} of {len(rows)}")
    if args.listed:
        print("listed pairs (a limit until pulse skipping):")
        print(format_rows(margin_table(base, LISTED)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
