#!/usr/bin/env python3
"""Starting V_C of the converter benches: the model's steady state at each bench's starting loads.

The benches start every corner from the same presets, so the figures printed here come from the
typical corner's block simulations at 3.3 V (make presets) and are typed into each bench's
vc_preset1 and vc_preset2. What is left to settle at the other corners is the error-amplifier
loop's own settling from a V_C a few tens of millivolts off, which model/level.py states.
"""
import argparse
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cendual_model import ModelError, Params, load_params, steady_state  # noqa: E402

# core and I/O load in A at the start of each converter bench
BENCH_LOADS = {
    "step_core": (10e-3, 30e-3),
    "step_io": (30e-3, 10e-3),
    "dc": (30e-3, 30e-3),
    "full": (60e-3, 60e-3),
}


def bench_presets(p, loads=BENCH_LOADS):
    """For each bench: V_C of the core and I/O amplifiers and the level of each slot, at steady state."""
    found = {}
    for bench, (core, io) in loads.items():
        state = steady_state(p, core, io, duration=150e-6)
        levels = {s.channel: s.i_start for s in state.slots}
        found[bench] = (*state.v_control, levels[0], levels[1])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="the converter benches' starting V_C from the model")
    parser.add_argument("--params", help="JSON file of parameters, as the model bench writes them")
    parser.add_argument("--vin", type=float, default=3.3, help="supply in V (default 3.3)")
    args = parser.parse_args(argv)
    try:
        base = replace(load_params(args.params) if args.params else Params(), vin=args.vin)
        print(f"steady state at {args.vin:.2f} V: bench, vc_preset1, vc_preset2 in V, level of each slot in mA")
        for bench, (vc1, vc2, level_core, level_io) in bench_presets(base).items():
            print(f"{bench:<10} {vc1:.3f} {vc2:.3f}   {level_core * 1e3:6.1f} {level_io * 1e3:6.1f}")
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
