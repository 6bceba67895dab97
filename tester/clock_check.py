"""Trim one sense-bench sample again with CLK running, and compare its code with the stopped-clock one."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ngspice_run import SimulationError, require, values  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def code_of(log_text, where):
    return int(require(values(log_text), ["trim_code"], where)[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sense-bench run folder of signoff (header.spice, cells.spice, command.log)")
    parser.add_argument("out", help="folder for the CLK-running session")
    parser.add_argument("--spiceinit", required=True, help="folder of the .spiceinit that signoff wrote")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)

    run = Path(args.run).resolve()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        stopped = code_of((run / "command.log").read_text(), str(run / "command.log"))
        seed = run.name.rsplit("_", 1)[-1]
        environ = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                       SIGNOFF_DIR=str(out), SIGNOFF_CORNER=args.corner, SIGNOFF_VDD=str(args.vdd),
                       SIGNOFF_TEMP=str(args.temp), SIGNOFF_SEED=seed,
                       SPICE_USERINIT_DIR=str(Path(args.spiceinit).resolve()))
        done = subprocess.run([sys.executable, str(ROOT / "tester/sense_bench.py"), "--clock", "running"],
                              cwd=ROOT, env=environ, capture_output=True, text=True)
        (out / "command.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SimulationError(f"the CLK-running trim failed: {done.stderr.strip()} (see {out / 'command.log'})")
        running = code_of(done.stdout, str(out / "command.log"))
    except (OSError, SimulationError) as error:
        print(f"clock_check: {error}", file=sys.stderr)
        return 1

    print(f"trim_code_clock_stopped = {stopped}")
    print(f"trim_code_clock_running = {running}")
    if abs(running - stopped) > 1:
        print(f"clock_check: codes differ by {abs(running - stopped)} steps", file=sys.stderr)
        return 1
    print("codes agree within one step")
    return 0


if __name__ == "__main__":
    sys.exit(main())
