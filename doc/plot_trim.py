"""Picked trim code and sense-gain error over the mismatch seeds of the sense bench, per corner."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ngspice_run import require, values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURES = ("trim_code", "gain_err_signed_pct", "gain_err_untrimmed_pct")
RUN = re.compile(r"^(?P<corner>\w+?)_sample_(?P<seed>\d+)$")


def collect(folder):
    """Figures by corner and seed from every run's command log, and the runs that printed none."""
    runs, failed = {}, []
    for log in sorted(Path(folder).glob("*_sample_*/command.log")):
        match = RUN.match(log.parent.name)
        if not match or match["corner"] not in CORNERS:
            continue
        text = log.read_text()
        found = values(text)
        if not any(name in found for name in FIGURES) and text.startswith("sense: "):
            failed.append((match["corner"], int(match["seed"]), text.strip().splitlines()[0]))
            continue
        found = require(found, FIGURES, str(log))
        runs.setdefault(match["corner"], {})[int(match["seed"])] = dict(zip(FIGURES, found))
    if not runs:
        raise SystemExit(f"plot_trim: no sense runs under {folder}")
    return runs, failed


def plot(runs, failed, output):
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for corner in CORNERS:
        if corner not in runs:
            continue
        seeds = sorted(runs[corner])
        color = COLORS[corner]
        codes.plot(seeds, [runs[corner][s]["trim_code"] for s in seeds], "o-", color=color, label=corner, ms=4)
        errors.plot(seeds, [runs[corner][s]["gain_err_untrimmed_pct"] for s in seeds], "o", mfc="none",
                    color=color, ms=5)
        errors.plot(seeds, [runs[corner][s]["gain_err_signed_pct"] for s in seeds], "o", color=color, ms=4)
    # A failed run is marked on the code axis, so that it is not read as a missing seed
    for corner, seed, reason in failed:
        codes.plot([seed], [0], "x", color=COLORS[corner], ms=7)
    codes.set_ylabel("trim code (x: failed run)")
    figure.legend(*codes.get_legend_handles_labels(), fontsize=7, ncol=3, loc="upper center", frameon=False)
    for limit in (-3, 3):
        errors.axhline(limit, color="gray", lw=0.8, ls="--")
    errors.set_ylabel("gain error (%)")
    errors.set_xlabel("mismatch seed (open: code 16, filled: trimmed)")
    for axes in (codes, errors):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/cendual.sim.sense/spec/sense")
    parser.add_argument("output", nargs="?", default="doc/trim_codes.png")
    args = parser.parse_args(argv)
    runs, failed = collect(args.runs)
    plot(runs, failed, args.output)
    for corner in CORNERS:
        if corner in runs:
            seeds = runs[corner].values()
            print(f"{corner}: {len(runs[corner])} seeds, codes {min(r['trim_code'] for r in seeds):g} to "
                  f"{max(r['trim_code'] for r in seeds):g}, trimmed error at most "
                  f"{max(abs(r['gain_err_signed_pct']) for r in seeds):.2f}%")
    for corner, seed, reason in failed:
        print(f"{corner} seed {seed} failed (marked x at code 0): {reason}")


if __name__ == "__main__":
    main()
