#!/usr/bin/env python3
"""The datasheet's plots, drawn from one sign-off run's folders (`make plots RUN=build/signoff/hauvra`).

Each plot reads only what the run's benches printed or wrote, and names that run in its title:
- thresholds.png: comparator 3's threshold against trim code at the four corners, the bisections of the tuning and
  model benches (extracted slice) and the model's curve from the parameters the model bench fitted at that corner,
  with the seven comparators' calibrated thresholds of the model bench's quantizer against their targets;
- ramp.png: the quantizer bench's slow ramp at tt after calibration (extracted slice, logic co-simulated): the
  output code, sampled as the logic samples q, against the input;
- delay.png: the model bench's decision delays against overdrive at the four corners, with its fitted law
  delay = t0 + tau ln(1 mV / |vod|);
- spectrum.png: the model's output spectrum at tt for the full-scale sine near Nyquist, from the model bench's
  fitted parameters, computed again here with the same seed.
The layout's picture is design/layout/render.py's (`make layout-png`).
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.ramp import RAMP_END, RAMP_START, TCYC   # noqa: E402
from hauvra import model, ramp                     # noqa: E402
from hauvra.ngspice import VALUE                   # noqa: E402
from hauvra.trimsearch import FULL                 # noqa: E402

CORNERS = {"tt": 1.80, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89}
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
OUT = Path(__file__).resolve().parent


def printed(path):
    """{name: value} of every 'name = number' line a bench printed; a missing log is an error."""
    if not path.is_file():
        raise SystemExit(f"no bench output at {path}")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        if match := VALUE.match(line):
            found[match[1]] = float(match[2])
    return found


def code_of(name, prefix):
    """The trim code in a printed name such as th_m63_mv (-63) or th_16_mv (16)."""
    text = name[len(prefix):-len("_mv")]
    return -int(text[1:]) if text.startswith("m") else int(text)


def bisections(values):
    return {code_of(n, "th_"): v for n, v in values.items()
            if n.startswith("th_") and n.endswith("_mv") and n[3:-3].lstrip("m").isdigit()}


def fitted(values):
    """The model bench's comparator at its corner, from what it printed."""
    return model.from_printed(values)


def thresholds(run, label):
    fig, axes = plt.subplots(1, 2, figsize=(10, 4.2))
    codes = np.arange(-FULL, FULL + 1)
    for corner in CORNERS:
        got = printed(run / "model" / corner / "command.log")
        comparator = fitted(got)
        curve = np.array([comparator.threshold(int(c)) for c in codes])
        measured = bisections(printed(run / "tuning" / corner / "command.log")) | bisections(got)
        axes[0].plot(codes, curve * 1e3, color=COLOURS[corner], lw=0.8, label=f"{corner} model")
        axes[0].plot(list(measured), [v for v in measured.values()], "o", ms=3, color=COLOURS[corner])
        axes[1].plot(list(measured), [(v * 1e-3 - comparator.threshold(c)) * 1e3 for c, v in measured.items()],
                     "o", ms=3, color=COLOURS[corner], label=corner)
    axes[0].set(xlabel="trim code c", ylabel="threshold (mV)",
                title="comparator 3: bisection (dots) and model (lines)")
    axes[0].legend(fontsize=7)
    axes[0].grid(alpha=0.3)
    axes[1].axhline(0, color="grey", lw=0.5)
    axes[1].set(xlabel="trim code c", ylabel="bisection - model (mV)", title="model against the extracted slice")
    axes[1].legend(fontsize=7)
    axes[1].grid(alpha=0.3)
    fig.suptitle(f"Threshold against trim code, extracted slice ({label})", fontsize=10)
    fig.tight_layout()
    fig.savefig(OUT / "thresholds.png", dpi=110)


def ramp_plot(run, label):
    folder = run / "quantizer" / "tt"
    columns = ramp.load(folder / "ramp.txt")
    times = ramp.column(columns, "time")
    vin, code = [], []
    for m in range(round(RAMP_START / TCYC), round(RAMP_END / TCYC) + 1):
        t_rise = m * TCYC
        t_read = t_rise - ramp.READ_BEFORE_RISE
        t_in = t_rise - ramp.INPUT_BEFORE_RISE
        if not RAMP_START <= t_in <= RAMP_END:
            continue
        vd = (ramp.value_at(times, ramp.column(columns, "p0"), t_in) -
              ramp.value_at(times, ramp.column(columns, "n0"), t_in))
        q = [ramp.value_at(times, ramp.column(columns, f"q{i}"), t_read) > CORNERS["tt"] / 2 for i in range(7)]
        vin.append(vd * 1e3)
        code.append(sum(q))
    lsb = CORNERS["tt"] / 36 * 1e3
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.step(vin, code, where="mid", color="k", lw=1, label="quantizer (extracted slice)")
    ideal = [min(7, max(0, math.floor(v / lsb + 4))) for v in vin]
    ax.step(vin, ideal, where="mid", color="tab:orange", lw=0.8, ls="--", label="ideal, VDD/36 a code")
    ax.set(xlabel="input inp - inn (mV)", ylabel="output code", title=f"Slow ramp after calibration, tt ({label})")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "ramp.png", dpi=110)


def delay_plot(run, label):
    fig, ax = plt.subplots(figsize=(6, 4))
    vod = np.logspace(-3, np.log10(0.05), 40)
    for corner in CORNERS:
        got = printed(run / "model" / corner / "command.log")
        comparator = fitted(got)
        points = {float(n.split("_")[2][:-2]): v for n, v in got.items()
                  if n.startswith("delay_c0_") and n.endswith("mv_ns")}
        ax.plot([p for p in points], list(points.values()), "o", ms=4, color=COLOURS[corner])
        ax.plot(vod * 1e3, [comparator.delay(0, v) * 1e9 for v in vod], color=COLOURS[corner], lw=0.8, label=corner)
        if "delay_c63_1mv_ns" in got:
            ax.plot([1.0], [got["delay_c63_1mv_ns"]], "s", ms=4, mfc="none", color=COLOURS[corner])
    ax.set_xscale("log")
    ax.set(xlabel="overdrive (mV)", ylabel="decision delay (ns)",
           title=f"Delay at code 0 (dots, law) and +-63 at 1 mV (squares) ({label})")
    ax.axhline(3.0, color="grey", ls=":", lw=0.8)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(OUT / "delay.png", dpi=110)


def spectrum_plot(run, label):
    got = printed(run / "model" / "tt" / "command.log")
    comparator = fitted(got)
    quantizer = model.Quantizer([comparator] * model.COUNT, CORNERS["tt"])
    quantizer.calibrate()
    sndr, codes = model.sine_sndr(quantizer)
    levels = np.asarray(codes, dtype=float) - 3.5
    power = np.abs(np.fft.rfft(levels)) ** 2
    db = 10 * np.log10(power / power.max() + 1e-20)
    freq = np.arange(power.size) / levels.size * 100
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(freq, db, color="k", lw=0.6)
    ax.set(xlabel="frequency (MHz)", ylabel="dBFS", ylim=(-100, 5),
           title=f"Model output, sine near Nyquist, tt: SNDR {sndr:.1f} dB ({label})")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "spectrum.png", dpi=110)
    printed_sndr = got.get("sndr_db")
    if printed_sndr is not None and abs(printed_sndr - sndr) > 0.05:
        raise SystemExit(f"the spectrum's SNDR {sndr:.2f} dB is not the bench's {printed_sndr:.2f} dB")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_SPEC_FOLDER LABEL  (e.g. build/signoff/hauvra/spec 'run A')")
    run, label = Path(sys.argv[1]), sys.argv[2]
    thresholds(run, label)
    ramp_plot(run, label)
    delay_plot(run, label)
    spectrum_plot(run, label)


if __name__ == "__main__":
    main()
