#!/usr/bin/env python3
"""Settling of the freewheel level under the return law, from the cycle-by-cycle model."""
import argparse
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cendual_model import (CORE, IO, LISTED, PAIRS, SUPPLIES, ModelError, Params, load_params,  # noqa: E402
                           params_from, simulate, steady_state)

COMPARATOR_FLOOR = 0.2     # V, lowest V_C at which the comparator still trips
VC_MARGIN = 0.2            # V above the floor that each V_C must keep
LEVEL_PRESETS = (0.0, 0.150)
VC_OFFSET = 0.2            # V, V_C preset off its steady value
RUN = 25e-6
SETTLE_LIMIT = 5e-6
LEVEL_BAND = 5e-3          # A, or a tenth of the steady level if that is more
VC_BAND = 10e-3            # V


def settling_time(values, finals, channels, band, share, period):
    """Time after which every slot's value stays within its channel's band of the final value."""
    outside = [k for k, (v, c) in enumerate(zip(values, channels))
               if abs(v - finals[c]) > max(band, share * abs(finals[c]))]
    return (outside[-1] + 1) * period if outside else 0.0


def from_preset(p, state, level=None, vc_offset=None):
    """Run 25 us from the steady state with the level or every V_C node moved.

    Returns each slot's channel, start current and the V_C that its comparator saw.
    """
    loads = (state.load_core, state.load_io)
    converter = state.converter.copy()
    if level is not None:
        converter.level = level
    if vc_offset is not None:
        for x in converter.rails:
            x[2:6] += vc_offset
    record = []
    for _ in range(int(round(RUN / p.period))):
        channel = converter.slot_count % 2
        v_control = converter.rails[channel][5]
        slot = converter.step(loads)
        record.append((channel, slot.i_start, v_control))
    return record


def level_row(p, core_ma, io_ma):
    state = steady_state(p, core_ma * 1e-3, io_ma * 1e-3, duration=150e-6)
    finals = {s.channel: s.i_start for s in state.slots}
    row = {"vin": p.vin, "core_ma": core_ma, "io_ma": io_ma,
           "level_core_ma": finals[CORE] * 1e3, "level_io_ma": finals[IO] * 1e3,
           "fw_pct": state.freewheel_share * 100, "ended": "/".join(s.ended_by for s in state.slots)}
    settle, least_level, least_vc = [], np.inf, np.inf
    for level in LEVEL_PRESETS:
        record = from_preset(p, state, level=level)
        channels, levels, v_control = zip(*record)
        settle.append(settling_time(levels, finals, channels, LEVEL_BAND, 0.1, p.period))
        least_level = min(least_level, min(levels[8:]))
        least_vc = min(least_vc, min(v_control))
    row["settle_level_us"] = max(settle) * 1e6
    row["least_level_ma"] = least_level * 1e3
    row["vc_core"], row["vc_io"] = state.v_control
    row["least_vc"] = least_vc
    vc_settle = []
    for offset in (-VC_OFFSET, VC_OFFSET):
        channels, _, v_control = zip(*from_preset(p, state, vc_offset=offset))
        vc_settle.append(settling_time(v_control, dict(enumerate(state.v_control)), channels,
                                       VC_BAND, 0.0, p.period))
    row["settle_vc_us"] = max(vc_settle) * 1e6
    row["met"] = (row["settle_level_us"] <= SETTLE_LIMIT * 1e6 and row["least_level_ma"] >= 0
                  and row["least_vc"] >= COMPARATOR_FLOOR + VC_MARGIN)
    return row


def level_table(base, pairs=[(10, 10)] + PAIRS + LISTED, supplies=SUPPLIES):
    return [level_row(replace(base, vin=vin), core, io) for vin in supplies for core, io in pairs]


def heavy_freewheel(base, gain_scale=1.1, vin=3.6):
    """Freewheel share at 60/60 mA with the load-sense gain moved, in %."""
    p = replace(base, vin=vin, ls_gain_core=base.ls_gain_core * gain_scale, ls_gain_io=base.ls_gain_io * gain_scale)
    return steady_state(p, 60e-3, 60e-3).freewheel_share * 100


def format_table(rows):
    lines = ["vin  core/io  level_mA      fw_%   ends            settle_us  least_mA  VC_core VC_io  "
             "least_VC  VC_settle_us"]
    for r in rows:
        lines.append(
            f"{r['vin']:.1f}  {r['core_ma']:>3}/{r['io_ma']:<3}  {r['level_core_ma']:6.1f}/{r['level_io_ma']:<6.1f} "
            f"{r['fw_pct']:5.1f}  {r['ended']:<15} {r['settle_level_us']:9.2f}  {r['least_level_ma']:8.1f}  "
            f"{r['vc_core']:7.3f} {r['vc_io']:5.3f}  {r['least_vc']:8.3f}  {r['settle_vc_us']:12.2f}"
            f"{'' if r['met'] else '  MISSED'}")
    return "\n".join(lines)


def with_settings(base, settings):
    """Params with NAME=VALUE settings applied; an unknown name or a value that is no number fails."""
    values = {f.name: getattr(base, f.name) for f in fields(base)}
    for setting in settings:
        name, _, value = setting.partition("=")
        if name not in values:
            raise ModelError(f"--set {setting}: no parameter {name!r}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"--set {setting}: {value!r} is not a number") from None
    return params_from(values, "--set")


def main(argv=None):
    parser = argparse.ArgumentParser(description="freewheel level under the return law (model)")
    parser.add_argument("--params", help="JSON file of parameters, as the model bench writes them")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a parameter, repeatable: a candidate law on the same block simulations")
    parser.add_argument("--ls-spread", type=float, action="append", default=None,
                        help="load-sense gain error in %% for the freewheel check, repeatable (default 10)")
    args = parser.parse_args(argv)
    try:
        base = load_params(args.params) if args.params else Params()
        base = with_settings(base, args.set)
        for setting in args.set:
            print(f"set {setting}")
        print(f"return leak {base.return_leak:.3f}; level presets 0 and 150 mA with V_C at its steady value; "
              f"V_C presets {VC_OFFSET:.1f} V off")
        rows = level_table(base)
        print(format_table(rows))
        missed = [r for r in rows if not r["met"]]
        print(f"pairs that miss 5 us, a level of 0 or V_C {COMPARATOR_FLOOR + VC_MARGIN:.1f} V: "
              f"{len(missed)} of {len(rows)}")
        for spread in args.ls_spread or [10.0]:
            print(f"freewheel at 60/60 mA, 3.6 V, load-sense gain {spread:.1f}% high: "
                  f"{heavy_freewheel(base, 1 + spread / 100):.2f} %")
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
