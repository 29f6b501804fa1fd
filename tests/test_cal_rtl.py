"""The calibration logic's views compile, and the cal_rtl bench script (benches/cal_rtl.py) reads its bench's output.

Whether the logic passes its bench is the sign-off's rows logic_bench and logic_reset, not a test here. Without
Icarus these tests fail: a logic check that can't run is no pass.
"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hauvra_cal.sv"
COSIM = ROOT / "rtl" / "hauvra_cal_cosim.sv"
BENCH = ROOT / "benches" / "cal_rtl_tb.sv"

spec = importlib.util.spec_from_file_location("cal_rtl", ROOT / "benches" / "cal_rtl.py")
cal_rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal_rtl)


def compile_sv(tmp_path, top, sources):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH; the calibration logic can't be checked")
    out = tmp_path / f"{top}.vvp"
    run = subprocess.run([iverilog, "-g2012", "-o", str(out), "-s", top, *map(str, sources)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"iverilog failed:\n{run.stdout}{run.stderr}"
    return out


def test_cosim_view_compiles(tmp_path):
    # The same command as `make cosim`, into a scratch folder.
    assert compile_sv(tmp_path, "hauvra_cal_cosim", [RTL, COSIM]).stat().st_size > 0


def test_bench_compiles(tmp_path):
    assert compile_sv(tmp_path, "cal_rtl_tb", [RTL, BENCH]).stat().st_size > 0


def test_figures_read():
    text = "FAIL at 3 ns: something\nworst_residual_uv = 2500\nlate_q = 12\nfailures = 3\nreset_unknowns = 0\n"
    assert cal_rtl.figures(text) == {"worst_residual_uv": 2500, "late_q": 12, "failures": 3, "reset_unknowns": 0}


@pytest.mark.parametrize("text, match", [
    ("failures = 0\n", "no reset_unknowns"),
    ("reset_unknowns = 0\n", "no failures"),
    ("", "no failures, reset_unknowns"),
    ("failures = x\nreset_unknowns = 0\n", "not a count"),
    ("failures = -1\nreset_unknowns = 0\n", "not a count"),
    ("failures = 0\nreset_unknowns = 2.5\n", "not a count"),
    ("failures = 0\nfailures = 0\nreset_unknowns = 0\n", "failures twice"),
])
def test_missing_or_garbled_figure_fails(text, match):
    with pytest.raises(cal_rtl.BenchError, match=match):
        cal_rtl.figures(text)


def stand_in(tmp_path, body):
    """A module named as the bench's top, printing what `body` prints."""
    source = tmp_path / "stand_in.sv"
    source.write_text(f"module cal_rtl_tb;\n  initial begin\n{body}\n    $finish;\n  end\nendmodule\n")
    return source


def test_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    source = stand_in(tmp_path, '    $display("FAIL: one");\n    $display("failures = 1");\n'
                                '    $display("reset_unknowns = 2");')
    monkeypatch.setattr(cal_rtl, "SOURCES", (source,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cal_rtl.main() == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 1", "reset_unknowns = 2"]


@pytest.mark.parametrize("body", [
    '    $display("failures = 0");',                                            # reset test's figure missing
    '    $display("failures = 0");\n    $display("reset_unknowns = z");',       # garbled
    '    $display("nothing");',
])
def test_script_fails_on_missing_or_garbled_output(tmp_path, monkeypatch, body):
    monkeypatch.setattr(cal_rtl, "SOURCES", (stand_in(tmp_path, body),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cal_rtl.main() != 0


def test_script_fails_when_the_bench_does_not_compile(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module cal_rtl_tb;\n  initial $display(\"failures = 0\")\nendmodule\n")   # no ';'
    monkeypatch.setattr(cal_rtl, "SOURCES", (broken,))
    with pytest.raises(cal_rtl.BenchError, match="iverilog exited"):
        cal_rtl.simulate(tmp_path)


def test_script_fails_on_a_missing_source(tmp_path):
    with pytest.raises(cal_rtl.BenchError, match="no source"):
        cal_rtl.simulate(tmp_path, (tmp_path / "no_such.sv",))


def test_script_fails_when_the_simulation_stops(tmp_path, monkeypatch):
    source = stand_in(tmp_path, '    $display("failures = 0");\n    $display("reset_unknowns = 0");\n'
                                '    $fatal(1, "stopped");')
    monkeypatch.setattr(cal_rtl, "SOURCES", (source,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cal_rtl.main() != 0
