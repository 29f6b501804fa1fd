"""One ngspice session a run, driven through its pipe mode.

Each command batch ends with an echoed marker, so the reader knows where the answer to one batch stops.
Everything ngspice prints goes to a log. Any line that makes the results worthless (an error, an aborted
simulation, a step that became too small) raises SimulationError, and so does a figure that was asked for and
not printed: a failed measure is never read as a number.
"""

import os
import re
import subprocess
import itertools
import threading
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Too (few|many) parameters for subcircuit|failed!|no such vector",
    re.M)
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class SimulationError(RuntimeError):
    """ngspice did not give the figure that was asked for; the run can't be judged."""


def parse_values(text, names):
    """{name: float} for each asked name, from 'name = number' lines; the last one counts.

    A name that is missing, printed without a number, or next to an error line raises SimulationError."""
    if bad := [line.strip() for line in text.split("\n") if FATAL.search(line)]:
        raise SimulationError(f"ngspice reported: {bad[0][:200]}")
    found = {}
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name.lower() not in found]:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_log(path, names):
    """The values of a finished ngspice log on disk. A missing or empty log is an error, never a zero."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no ngspice log at {path}")
    return parse_values(path.read_text(errors="replace"), names)


class Session:
    """ngspice -p on one deck; commands are sent in batches and answered up to an echoed marker."""

    def __init__(self, deck, log, cwd=None, timeout_s=600):
        self.log = open(log, "w")
        self.timeout_s = timeout_s
        self.count = itertools.count()
        env = dict(os.environ)
        self.proc = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, cwd=cwd, env=env, bufsize=1)
        try:
            self.run(["set num_threads=1"])
        except Exception:
            self.close()
            raise

    def run(self, commands):
        """Send commands, return what ngspice printed for them. Raises on any fatal line."""
        marker = f"@@hauvra-{next(self.count)}@@"
        self.proc.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        self.proc.stdin.flush()
        lines = []
        watchdog = threading.Timer(self.timeout_s, self.proc.kill)  # a hung batch ends as an error, not a wait
        watchdog.start()
        try:
            lines = self._read_to(marker)
        finally:
            watchdog.cancel()
        text = "".join(lines)
        self.log.flush()
        if bad := [line.strip() for line in lines if FATAL.search(line)]:
            raise SimulationError(f"ngspice reported: {bad[0][:200]}")
        return text

    def _read_to(self, marker):
        lines = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationError("ngspice ended before answering (crash or time-out): "
                                  + "".join(lines[-5:]).strip()[:300])
        return lines

    def values(self, commands, names):
        """Run commands, then print each name; {name: float}."""
        text = self.run([*commands, *(f"print {name}" for name in names)])
        return parse_values(text, names)

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=20)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.proc.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
