"""The calibration logic in Icarus: its self-checking bench (tests/hauvra_cal_tb.sv) and the d_cosim view.

The bench prints "failures = N" and "reset_unknowns = N"; both must be printed and be 0. Without Icarus the
tests fail: a logic check that can't run is no pass.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hauvra_cal.sv"
COSIM = ROOT / "rtl" / "hauvra_cal_cosim.sv"
BENCH = ROOT / "tests" / "hauvra_cal_tb.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the calibration logic can't be checked")
    return path


def compile_sv(tmp_path, top, sources):
    out = tmp_path / f"{top}.vvp"
    run = subprocess.run([tool("iverilog"), "-g2012", "-o", str(out), "-s", top, *map(str, sources)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"iverilog failed:\n{run.stdout}{run.stderr}"
    return out


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert found, f"the bench printed no '{name}'; its output:\n{text[-3000:]}"
    return int(found[-1])


def test_bench(tmp_path):
    vvp = compile_sv(tmp_path, "hauvra_cal_tb", [RTL, BENCH])
    run = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=300,
                         cwd=tmp_path)
    text = run.stdout + run.stderr
    assert run.returncode == 0, f"vvp failed:\n{text[-3000:]}"
    assert figure(text, "failures") == 0, text[-3000:]
    assert figure(text, "reset_unknowns") == 0, text[-3000:]


def test_cosim_view_compiles(tmp_path):
    # The same command as `make cosim`, into a scratch folder.
    assert compile_sv(tmp_path, "hauvra_cal_cosim", [RTL, COSIM]).stat().st_size > 0
