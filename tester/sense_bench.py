"""Command bench "sense": trim one sample at 27 C and 3.3 V, then measure it at its corner."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tester.instrument import NgspiceInstrument, SimulationError, Setup  # noqa: E402
from tester.procedure import (DEFAULT_CODE, LAST_CODE, TRIM_TEMP, TRIM_VDD, TrimError,  # noqa: E402
                              error_pct, measure_gain, trim)


def characterize(instrument, setup):
    """Trim at 27 C and 3.3 V, then the gains at the corner that the figures need."""
    instrument.set_conditions(TRIM_TEMP, TRIM_VDD)
    result = trim(instrument)

    # At a corner of 27 C and 3.3 V the trim readings already hold every gain wanted there
    same = (setup.temp, setup.vdd) == (TRIM_TEMP, TRIM_VDD)
    gains = dict(result.gains) if same else {}
    instrument.set_conditions(setup.temp, setup.vdd)
    for code in (result.code, DEFAULT_CODE, DEFAULT_CODE + 1, 0, LAST_CODE):
        if code not in gains:
            gains[code] = measure_gain(instrument, code)
    return result, gains


def figures(result, gains):
    default = gains[DEFAULT_CODE]
    return {
        "trim_code": result.code,
        "trim_gain_err_pct": error_pct(result.gain),
        "gain_v_per_a": gains[result.code],
        "gain_err_pct": abs(error_pct(gains[result.code])),
        "gain_err_signed_pct": error_pct(gains[result.code]),
        "gain_err_untrimmed_pct": error_pct(default),
        "gain_step_pct": (gains[DEFAULT_CODE + 1] / default - 1) * 100,
        "gain_code0_pct": (gains[0] / default - 1) * 100,
        "gain_code31_pct": (gains[LAST_CODE] / default - 1) * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock", choices=("stopped", "running"), default="stopped",
                        help="CLK during the readings (production: stopped)")
    args = parser.parse_args(argv)
    try:
        setup = Setup.from_environment()
        instrument = NgspiceInstrument(setup, clock_running=args.clock == "running")
        try:
            result, gains = characterize(instrument, setup)
        finally:
            cpu = instrument.close()
    except (SimulationError, TrimError) as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result, gains).items():
        print(f"{name} = {value:.6g}")
    print(f"readings = {instrument.readings}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
