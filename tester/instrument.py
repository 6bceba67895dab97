"""The tester hardware as one ngspice session on the whole macro, driven through a pipe."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ngspice_run import FATAL, ROOT, Setup, SimulationError, deck_text, require, values  # noqa: E402,F401

from tester.procedure import DEFAULT_CODE, HIGH_CURRENT, LAST_CODE, LOW_CURRENT, Reading  # noqa: E402

INCLUDES = ("cells/cendual.spice", "benches/board.inc", "benches/preset.inc")
PROMPT = re.compile(r"^ngspice \d+ -> ")

# FORCED CURRENT PROGRAM
START = 0.2e-6      # no current while the macro starts from its preset
EDGE = 0.1e-6
SETTLE = 0.25e-6
WINDOW = 0.15e-6    # read in two halves
CLOCK_HIGH = 1.2    # VDDL level of a running CLK


class Session:
    """ngspice in pipe mode on one deck. Every command batch ends at an echoed mark."""

    def __init__(self, deck, text):
        self.deck = Path(deck)
        self.deck.write_text(text)
        self.log = open(self.deck.with_suffix(".log"), "w")
        self.marks = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.command([])

    def command(self, lines):
        """Send the lines, return what ngspice printed for them, and raise on any fatal line."""
        self.marks += 1
        mark = f"@@done {self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.deck.name}: ngspice has ended (see {self.log.name})") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(PROMPT.sub("", line))
        else:
            self.log.flush()
            raise SimulationError(f"{self.deck.name}: ngspice ended before {mark} "
                                  f"(last line: {output[-1].strip() if output else 'none'}; see {self.log.name})")
        self.log.flush()
        text = "".join(output)
        problems = [line.strip() for line in text.splitlines() if FATAL.search(line)]
        if problems:
            raise SimulationError(f"{self.deck.name}: {problems[0]} (see {self.log.name})")
        return text

    def close(self):
        """Quit ngspice; a non-zero exit raises. Returns ngspice's CPU seconds."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise SimulationError(f"{self.deck.name}: ngspice exit code {code} (see {self.log.name})")
        times = os.times()
        return times.children_user + times.children_system


def current_program(currents):
    """PWL text of the forced LX current, and the (early, late) read windows of each level."""
    points = [(0.0, 0.0), (START, 0.0)]
    windows = []
    time = START
    for current in currents:
        time += EDGE
        points.append((time, current))
        time += SETTLE
        windows.append(((time, time + WINDOW / 2), (time + WINDOW / 2, time + WINDOW)))
        time += WINDOW
        points.append((time, current))
    return " ".join(f"{t:.4g} {i:.4g}" for t, i in points), windows


def read_windows(log, prefix, count):
    """Readings named PREFIX_K_early and PREFIX_K_late from a log, K = 0 .. count - 1."""
    found = values(log)
    names = [f"{prefix}_{k}_{half}" for k in range(count) for half in ("early", "late")]
    early_late = require(found, names, prefix)
    return [Reading(early_late[2 * k], early_late[2 * k + 1]) for k in range(count)]


class NgspiceInstrument:
    """TEST high, trim pins forced, two DC currents drawn from LX through MP, SNS read by averaging.

    Each reading resets the circuit with the code, supply and temperature in force, so that one
    process serves every reading of a sample and keeps its mismatch draw.
    """

    def __init__(self, setup, currents=(LOW_CURRENT, HIGH_CURRENT), clock_running=False):
        self.currents = tuple(currents)
        self.pwl, self.windows = current_program(self.currents)
        self.clock = CLOCK_HIGH if clock_running else 0
        self.temp, self.vdd = setup.temp, setup.vdd
        self.code = DEFAULT_CODE
        self.readings = 0
        body = (ROOT / "benches/sense.sp").read_text()
        body += f"\n* FORCED CURRENT\nitest lx 0 pwl({self.pwl})\n"
        text = deck_text("sense: production trim in test mode", body, setup, INCLUDES)
        self.session = Session(Path(setup.folder) / "sense.sp", text)

    def set_conditions(self, temp, vdd):
        self.temp, self.vdd = temp, vdd

    def apply_code(self, code):
        if not (isinstance(code, int) and 0 <= code <= LAST_CODE):
            raise ValueError(f"trim code {code!r} is outside 0 to {LAST_CODE}")
        self.code = code

    def read_sns(self):
        self.readings += 1
        prefix = f"r{self.readings}"
        stop = self.windows[-1][1][1]
        # reset reloads the deck's own .temp, so the temperature follows it
        lines = [f"alterparam vdd={self.vdd:g}", f"alterparam code={self.code}",
                 f"alterparam clk_high={self.clock:g}", "reset", f"option temp={self.temp:g}",
                 f"tran 1n {stop:.4g} 0 2n uic"]
        for k, halves in enumerate(self.windows):
            for half, (start, end) in zip(("early", "late"), halves):
                lines.append(f"meas tran {prefix}_{k}_{half} avg v(sns) from={start:.4g} to={end:.4g}")
        lines.append("destroy all")
        log = self.session.command(lines)
        return read_windows(log, prefix, len(self.currents))

    def close(self):
        return self.session.close()
