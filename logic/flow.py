#!/usr/bin/env python3
"""Run the sequencer through OpenROAD-flow-scripts and print its slack and violation figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

LOGIC_DIR = Path(__file__).resolve().parent
ROOT = LOGIC_DIR.parent
DESIGN = "ihp-sg13g2/cendual_seq/base"

# Metrics whose value is a count of violations, by the stage file that records them
VIOLATION_METRICS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "4_1_cts.json": ["cts__design__violations"],
    "5_1_grt.json": ["globalroute__design__violations", "globalroute__antenna__violating__nets"],
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
    "6_report.json": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
    ],
}

SLACK_METRICS = {
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
}


class FlowError(Exception):
    pass


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing flow report {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable flow report {path}: {error}") from None
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def count_drc_items(path):
    """Markers of a KLayout report database, as (violations, density markers).

    The global density and coverage rules are judged over the whole chip with its fill, so
    on this block alone they are counted apart.
    """
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing DRC report {path}")
    text = path.read_text()
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError(f"{path} is not a complete KLayout report database")

    descriptions = dict(re.findall(r"<name>([^<]+)</name>\s*<description>([^<]*)</description>", text))
    items_start = text.find("<items>")
    if items_start < 0:
        raise FlowError(f"{path} has no items section")
    categories = re.findall(r"<category>'?([^<']*)'?</category>", text[items_start:])
    if len(categories) != text.count("<item>", items_start):
        raise FlowError(f"{path}: an item without a category")

    violations = density = 0
    for category in categories:
        if category not in descriptions:
            raise FlowError(f"{path}: item of unknown category {category!r}")
        description = descriptions[category].lower()
        if "density" in description or "coverage ratio" in description:
            density += 1
        else:
            violations += 1
    return violations, density


def read_figures(work_home):
    logs = Path(work_home) / "logs" / DESIGN
    reports = Path(work_home) / "reports" / DESIGN
    figures = {}
    for name, key in SLACK_METRICS.items():
        figures[name] = read_metric(logs / "6_report.json", key)

    violations = 0
    for stage, keys in VIOLATION_METRICS.items():
        for key in keys:
            value = read_metric(logs / stage, key)
            if value < 0 or value != int(value):
                raise FlowError(f"{stage}: {key} is {value}, not a count")
            violations += int(value)
    drc_violations, density = count_drc_items(reports / "6_drc.lyrdb")
    figures["violations"] = violations + drc_violations
    figures["density_markers"] = density
    return figures


def run_flow(work_home, num_cores):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home}")

    # A fresh folder each run, because benches share no results.
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)

    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={LOGIC_DIR / 'flow.mk'}",
        f"WORK_HOME={work_home}",
        f"NUM_CORES={num_cores}",
    ]
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    for target in ("finish", "drc"):
        log = work_home / f"{target}.log"
        with open(log, "w") as output:
            result = subprocess.run(command + [target], cwd=work_home, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
            raise FlowError(f"flow target {target} exited with {result.returncode}, see {log}\n{tail}")


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--read":
        work_home = Path(arguments[1]).resolve()
    elif not arguments:
        work_home = ROOT / "build" / "flow"
        run_flow(work_home, len(os.sched_getaffinity(0)))
    else:
        raise FlowError("usage: flow.py [--read WORK_HOME]")
    figures = read_figures(work_home)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"density_markers = {figures['density_markers']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
