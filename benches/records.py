#!/usr/bin/env python3
"""records: the model's long records, outside CI (`make records RUN=... LABEL=...`; architecture section 8).

The sign-off's model bench fits each corner's comparator on the extracted slice and runs one calibration and one
4096-sample sine. These records run the same model, with the parameters that a sign-off run's model bench printed
at each corner (hauvra.model.from_printed), for longer than CI can afford, and write docs/records.md:
- calibration statistics over 1,000 seeds of the comparators' noise: each comparator's residual th(c_off) after
  the search (five votes a step, the half step released), in steps of VDD/360, and the worst calibrated threshold
  error of the seven against (i - 3) VDD/36; the share of comparators within half a step, and of quantizers within
  the 12 mV limit;
- static linearity over 100 seeds: each seed calibrates, then a slow ramp over +-4.5 LSB with 100 samples a code,
  the input held through each decision; each transition (between the highest input that gave a lower code and the
  lowest that gave this one or more) gives DNL and INL in LSB (VDD/36), the worst over the seeds;
- a longer spectrum: 65,536 samples of a coherent full-scale sine near Nyquist (32,749 cycles), its SNDR and SFDR.
The model's comparators at a nominal corner are seven copies of the fitted one: no mismatch between them, so the
statistics are those of the noise, the DAC's steps and the search. Failures are written as they come, never left
out; a corner whose model bench printed nothing fails the record.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra import model                    # noqa: E402
from hauvra.ngspice import VALUE            # noqa: E402
from hauvra.trimsearch import NO_HALF          # noqa: E402

CORNERS = {"tt": 1.80, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89}
SEEDS_CAL, SEEDS_RAMP = 1000, 100
PER_CODE = 100
LONG, LONG_CYCLES = 65536, 32749


def printed(path):
    if not path.is_file():
        raise SystemExit(f"no model bench output at {path}")
    return {m[1]: float(m[2]) for line in path.read_text(errors="replace").split("\n") if (m := VALUE.match(line))}


def calibration(comparator, vdd):
    step, residuals, worst = vdd / 360, [], []
    for seed in range(SEEDS_CAL):
        q = model.Quantizer([comparator] * model.COUNT, vdd, seed=seed)
        c_off, codes, _ = q.calibrate()
        residuals += [comparator.threshold(c_off[i], NO_HALF) / step for i in range(model.COUNT)]
        worst.append(max(abs(comparator.threshold(codes[i]) - (i - 3) * vdd / 36) for i in range(model.COUNT)))
    residuals, worst = np.array(residuals), np.array(worst) * 1e3
    return {"residual_mean_steps": residuals.mean(), "residual_std_steps": residuals.std(),
            "residual_worst_steps": np.abs(residuals).max(), "within_half_step": np.mean(np.abs(residuals) <= 0.5),
            "error_median_mv": np.median(worst), "error_worst_mv": worst.max(), "within_12mv": np.mean(worst <= 12)}


def linearity(comparator, vdd):
    lsb = vdd / 36
    inputs = np.linspace(-4.5 * lsb, 4.5 * lsb, 9 * PER_CODE)
    dnl_worst, inl_worst, missing = 0.0, 0.0, 0
    for seed in range(SEEDS_RAMP):
        q = model.Quantizer([comparator] * model.COUNT, vdd, seed=10_000 + seed)
        q.calibrate()
        codes = np.array([q.convert(lambda t, v=v: v, 0.0) for v in inputs])
        edges = []
        for k in range(1, 8):
            above = inputs[codes >= k]
            below = inputs[codes < k]
            if above.size == 0 or below.size == 0:
                missing += 1
                edges.append(math.nan)
                continue
            edges.append((above.min() + below.max()) / 2)
        edges = np.array(edges)
        ideal = (np.arange(1, 8) - 4) * lsb
        inl = (edges - ideal) / lsb
        dnl = np.diff(edges) / lsb - 1
        inl_worst = max(inl_worst, float(np.nanmax(np.abs(inl))))
        dnl_worst = max(dnl_worst, float(np.nanmax(np.abs(dnl))))
    return {"dnl_worst_lsb": dnl_worst, "inl_worst_lsb": inl_worst, "missing_transitions": missing}


def spectrum(comparator, vdd):
    q = model.Quantizer([comparator] * model.COUNT, vdd, seed=1)
    q.calibrate()
    sndr, codes = model.sine_sndr(q, LONG, LONG_CYCLES)
    power = np.abs(np.fft.rfft(np.asarray(codes, dtype=float) - 3.5)) ** 2
    spurs = np.delete(power[1:], LONG_CYCLES - 1)
    return {"sndr_db": sndr, "sfdr_db": 10 * math.log10(power[LONG_CYCLES] / spurs.max())}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: records.py RUN_SPEC_FOLDER LABEL  (e.g. build/signoff/hauvra/spec 'run A')")
    run, label = Path(sys.argv[1]), sys.argv[2]
    rows = {}
    for corner, vdd in CORNERS.items():
        comparator = model.from_printed(printed(run / "model" / corner / "command.log"))
        rows[corner] = calibration(comparator, vdd) | linearity(comparator, vdd) | spectrum(comparator, vdd)
        print(corner, {k: round(float(v), 4) for k, v in rows[corner].items()}, flush=True)
    names = list(rows["tt"])
    lines = [
        "# Hauvra: the model's long records",
        "",
        f"Made by `make records` (benches/records.py) from the model bench's fitted parameters of {label}, on the",
        "model (not the transistors); a generated file. The model's seven comparators at each corner are copies of the",
        "one fitted there, so no mismatch enters: these are the statistics of the noise, the DAC's steps and the search.",
        f"Calibration: {SEEDS_CAL} seeds; linearity: {SEEDS_RAMP} seeds of a ramp of {PER_CODE} samples a code; spectrum:",
        f"{LONG} samples, {LONG_CYCLES} cycles.",
        "",
        "| figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    lines += [f"| {n} | " + " | ".join(f"{float(rows[c][n]):.4g}" for c in CORNERS) + " |" for n in names]
    failures = [f"{c}: {n} = {float(rows[c][n]):.4g}" for c in CORNERS for n, bad in (
        ("within_half_step", rows[c]["within_half_step"] < 1), ("within_12mv", rows[c]["within_12mv"] < 1),
        ("missing_transitions", rows[c]["missing_transitions"] > 0), ("sndr_db", rows[c]["sndr_db"] < 17.5)) if bad]
    lines += ["", "Failures (a comparator outside half a step, a quantizer over 12 mV, a missing transition, SNDR under",
              "17.5 dB): " + ("; ".join(failures) if failures else "none."), ""]
    (Path(__file__).resolve().parents[1] / "docs" / "records.md").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
