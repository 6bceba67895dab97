"""Decks and ngspice runs for the command benches, on the files that signoff hands them."""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Lines that void a run. A failed measure is caught where its value is read.
FATAL = re.compile(
    r"timestep too small|simulation\(s\) aborted|interrupted due to error|^\s*(error|fatal)\b"
    r"|no such command|unable to open|^\s*undefined parameter|too (few|many) parameters",
    re.I | re.M)
INCLUDE = re.compile(r"^(\.include\s+)(?![/$])(\S+)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """What signoff gives a command bench: header, netlist, run folder and corner."""
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    seed: int | None

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
        seed = environ.get("SIGNOFF_SEED", "")
        return cls(Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                   Path(environ["SIGNOFF_DIR"]), environ["SIGNOFF_CORNER"],
                   float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                   int(seed) if seed else None)


def deck_text(title, body, setup, includes=()):
    """A deck with signoff's header and netlist first, then project files, then the body.

    $ROOT in the body becomes the project's root, as signoff does for plain decks, and a
    relative .include is taken from the root, because the deck runs in its own folder.
    """
    lines = [f"* {title}", f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {ROOT / name}" for name in includes]
    body = INCLUDE.sub(lambda match: f"{match[1]}{ROOT / match[2]}", body.replace("$ROOT", str(ROOT)))
    lines += [body.rstrip(), ".end", ""]
    return "\n".join(lines)


def run(deck, text):
    """Write the deck, run ngspice on it in its folder, and return the log.

    A non-zero exit or any fatal line in the log raises SimulationError naming the log.
    """
    deck = Path(deck)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    problems = [line.strip() for line in output.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name}: {reason} (see {log})")
    return output


def values(log):
    """Every "name = number" line of a log, by lower-case name; the last one of a name wins."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def require(found, names, where):
    """The named values, or SimulationError listing those that are missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def print_figures(figures):
    """Print each figure as "name = value"; a non-finite one stops the list and returns 1."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0
