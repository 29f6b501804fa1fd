#!/usr/bin/env python3
"""cal_rtl bench: the calibration logic (rtl/hauvra_cal.sv) in Icarus, with its self-checking bench and reset test
(benches/cal_rtl_tb.sv); rows logic_bench (failures) and logic_reset (reset_unknowns).

The logic is judged in RTL around a behavioural comparator model, so no corner bears on it. The script compiles
the RTL and the bench into its run folder ($SIGNOFF_DIR, else the current folder), runs them, and prints the
bench's figures with its other lines as comments. It exits non-zero when a tool is missing, when the compilation
or the simulation fails, and when a figure is missing, garbled or printed twice: a bench that can't run is no
pass.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "hauvra_cal.sv", ROOT / "benches" / "cal_rtl_tb.sv")
TOP = "cal_rtl_tb"
REQUIRED = ("failures", "reset_unknowns")
OPTIONAL = ("worst_residual_uv", "late_q")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(RuntimeError):
    """The bench did not run to its end, or its output can't be read."""


def figures(text):
    """{name: count} of the figures the bench printed; REQUIRED must each be there once, as a whole number >= 0."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in REQUIRED + OPTIONAL:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BenchError(f"the bench printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"the bench printed {name} = {value!r}, not a count")
        found[name] = int(value)
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} did not end within {timeout} s") from None
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def simulate(folder, sources=None):
    """Output of the bench compiled from `sources` (the RTL and the bench by default) and run in `folder`."""
    sources = SOURCES if sources is None else sources
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"no source {source}")
    vvp = Path(folder) / f"{TOP}.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(vvp), "-s", TOP, *map(str, sources)], folder, 120)
    return run([tool("vvp"), "-n", str(vvp)], folder, 600)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = simulate(folder)
        got = figures(text)
    except BenchError as error:
        print(f"cal_rtl: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        match = LINE.match(line)
        if line.strip() and not (match and match[1] in got):
            print(f"# {line}")
    for name, value in got.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
