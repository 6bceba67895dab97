#!/usr/bin/env python3
"""Step benches at ss_cold from other starting states than the decks' own presets.

Usage: python3 benches/preset_spread.py [--presets rails,inductor] [--benches step_core,step_io]
                                        [--out build/preset_spread]
"""
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import ROOT, SimulationError, require, values  # noqa: E402

CONFIG = "signoff/cendual.toml"
CORNER = "ss_cold"
BENCHES = ("step_core", "step_io")

# Settings given to signoff sim as --at. They are appended to the deck, so they replace the
# deck's own .param lines and the VC presets that board.inc derives from the starting loads.
PRESETS = {
    "rails": ("vc1_preset=1.2", "vc2_preset=1.8"),
    "inductor": ("i_preset=60m",),
}

COLUMNS = ("xreg_mv_per_ma", "level_min_ma", "vc_min_v")
RECORDED = COLUMNS + ("level_slope_ma_per_us", "vo1_slope_mv_per_us", "vo2_slope_mv_per_us")


class SpreadError(RuntimeError):
    pass


def sim_command(preset, benches, out):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", CORNER,
               "-j", str(min(2, len(benches))), "--out", str(out)]
    for setting in PRESETS[preset]:
        command += ["--at", setting]
    return command


def run_folder(out, bench):
    """The one run folder of a bench under a signoff sim output folder."""
    found = sorted((Path(out) / "spec" / bench).glob(f"{CORNER}*"))
    if len(found) != 1:
        raise SpreadError(f"{out}: {len(found)} {CORNER} run folders of {bench}, expected one")
    return found[0]


def figures(folder):
    """The recorded figures that the bench's post-processor printed in post.log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise SpreadError(f"{log}: missing")
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.startswith("error")]
    if errors:
        raise SpreadError(f"{log}: {'; '.join(errors)}")
    try:
        return dict(zip(RECORDED, require(values(text), RECORDED, str(log))))
    except SimulationError as error:
        raise SpreadError(str(error)) from None


def record_lines(results):
    """"preset.bench.figure = value" for every figure of every run that gave them."""
    lines = []
    for (preset, bench), found in results.items():
        if isinstance(found, dict):
            lines += [f"{preset}.{bench}.{name} = {value:.6g}" for name, value in found.items()]
    return lines


def table(results):
    header = ("preset", "bench") + COLUMNS
    rows = [(preset, bench) + tuple(f"{found[name]:.4g}" for name in COLUMNS)
            for (preset, bench), found in results.items() if isinstance(found, dict)]
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]
    lines += [f"{preset}  {bench}  failed: {found}"
              for (preset, bench), found in results.items() if not isinstance(found, dict)]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--presets", default=",".join(PRESETS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default="build/preset_spread")
    args = parser.parse_args(argv[1:])
    presets = args.presets.split(",")
    benches = args.benches.split(",")
    unknown = [p for p in presets if p not in PRESETS] + [b for b in benches if b not in BENCHES]
    if unknown:
        parser.error(f"unknown preset or bench: {', '.join(unknown)}")

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for preset in presets:
        folder = out / preset
        command = sim_command(preset, benches, folder)
        print(" ".join(command), flush=True)
        try:
            status = subprocess.run(command, cwd=ROOT).returncode
        except FileNotFoundError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for bench in benches:
            try:
                results[(preset, bench)] = figures(run_folder(folder, bench))
            except SpreadError as error:
                results[(preset, bench)] = f"{error} (signoff sim exited with {status})"

    record = out / "figures.txt"
    record.write_text("\n".join(record_lines(results)) + "\n")
    print(table(results))
    print(f"figures in {record}")
    return 0 if all(isinstance(found, dict) for found in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
