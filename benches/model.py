#!/usr/bin/env python3
"""model: the comparator model's parameters from this run's own block runs, its agreement with the slice, and the
SNDR of the quantizer built of it (rows sndr and model_agreement; architecture section 8, design review R6, R14).

The circuit is the trim bench's: the whole quantizer with the slice as drawn and extracted, comparator 3 under
test, the six others at their nominal codes on the shared input and phase lines (R2), inputs through 1 kOhm. Every
parameter comes from this run at this corner, never from the codes that the model is judged on (R14):
- dVs: single-bit reset-and-shift cycles, s1 (dp, hp) and s2 (dn, hn) of the slice under test read where the
  stage starts to integrate (dres falling through vdd/2), less their levels in a cycle with no bit
  set. The plan reads them before cmp_b falls, but on the drawn slice shift rises over about 0.3 ns and the plates
  follow it, so that s is still falling when cmp_b falls: there the reading was 50 to 80 % of the shift, a
  different share for each bit (4.2, 6.0, 9.8, 18.3, 55.4, 130.0 mV for bits 0 to 5 at tt), and not the shift that
  the stage integrates with. At the start of integration the plates have settled; the pair has drawn its current
  from s since cmp_b fell, and the lower a source the less it draws, so the reading is the shift less a share
  that grows smoothly with it, which k and k2 take up (at tt the thresholds of codes 1 to 32 over these readings
  ran 1.151 to 1.174, a design run on this bench's netlist). s1 and s2 are separate DACs, so one cycle carries an
  item of each (a bit or the half step; never both half steps, which the logic never holds): 8 cycles. The input
  is held at +200 mV, at least 120 mV above every threshold that those cycles set, so that each decides cleanly;
  it is the same in the cycle with no bit, so it leaves the differences alone.
- th0, k+-, k2+-: thresholds bisected at codes 0, +-32, +-63 (0.2 mV resolution). th(0) in +-3.2 mV about 0;
  th(+32) in +-12.8 mV about th0 + 32 design steps VDD/360 (the step spreads by up to 8 % between corners);
  th(+63) in +-6.4 mV about th0 + k dVs(63), k from th(+32) (the readings' curvature put it 0.7 to 4.4 mV off in the
  first runs); th(-32) and th(-63) in +-3.2 mV about the mirror of the side measured (0.1 to 1.8 mV off in those
  runs: the slice is drawn mirrored about its axis). Two codes a side fix k and k2 of that side exactly;
  k from the schematic's design (0.99, design notes 13) is printed beside them (it relates the threshold to the
  settled shift, these k to the reading above, so they differ by the pair's share).
- t_ap, t0, tau: decision delays with the opposite answer forced before (QuantizerBench.delay, R7) at 1, 10 and
  50 mV of overdrive at code 0 (t0 and tau by least squares on ln(V1/vod); the forced cycle sits 100 mV the other
  way, so 100 mV itself would force nothing) and at 1 mV at code +63 (t0 there); t_ap is the clock's fall to dres
  in the same cycles. Where the comparator's memory of the forced cycle keeps the other answer at 1 mV, the input
  steps on by 1 mV, as in the tuning bench.
- sigma_n: benches/noise.sp itself (the noise row's method: .noise on the stage frozen at its integration point
  and the latch referred through the stage's gain, schematic cells with the drawn slice's wiring on d and s), run
  by ngspice on this run's header: an estimate, since ngspice has no periodic noise analysis. Its code 0 and
  worst extreme code give sigma_n(c).
Agreement: the slice bisected at -48, -16, +16, +48 (none of the fitted codes), each in +-3.2 mV about the
model's threshold, to 0.2 mV; agreement_mv is the rms of model minus slice over those four codes.
SNDR: the model quantizer (seven comparators with these parameters, nominal corner: no mismatch) calibrated with
noise (five votes a step, fixed seed), then a coherent full-scale sine of 2039 cycles in 4096 samples, 49.78 MHz
at 100 MS/s (hauvra/model.py).
Cost (R26): 8 reading cycles, 9 bisections of 5 to 7 cycles and 4 forced delay decisions of 2: about 65 clock
cycles of the whole quantizer a run, printed as `cycles` (`decisions` counts a forced decision once).
Exits non-zero when a simulation, a decision or a reading fails.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra.model import BITS, Comparator, Dac, Quantizer, V1, fit, noise_figures, sine_sndr     # noqa: E402
from hauvra.qbench import COUNT, QuantizerBench                                 # noqa: E402
from hauvra.trimsearch import FULL, nominal                                     # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UNDER_TEST = 3
SOURCES = (f"xq.xs{UNDER_TEST}.s1", f"xq.xs{UNDER_TEST}.s2")
INTEGRATE = "xq.dres"   # the sources are read where dres falls through vdd/2: integration starts
READ_INPUT = 0.2        # input held in the reading cycles, above every threshold they set (at most +80 mV)
AGREEMENT_CODES = (-48, -16, 16, 48)
OVERDRIVES = (1e-3, 10e-3, 50e-3)
EXTREME = FULL
MEMORY_STEPS = 4
K_DESIGN = 0.99         # the stage's k from the schematic's step bench at tt (design notes 13)
SEED = 1
NOISE_TIMEOUT_S = 600


def source_shifts(bench, others):
    """(dac1, dac2): the shift of each bit and of each half step, read on s1 and s2 of the slice under test.
    Cycle j sets item j of s1's DAC and item j + 1 of s2's, items being bits 0 to 5 and then the half step, so that
    no cycle holds both half steps (the logic never does)."""
    def read(dp, dn, halves=(0, 0)):
        bench.decide((None, others | {UNDER_TEST: (dp, dn)}), (None, READ_INPUT), (None, 0), {UNDER_TEST: None},
                     halves=(None, {UNDER_TEST: halves}))
        return bench.levels(SOURCES, INTEGRATE, 0.0)

    base1, base2 = read(0, 0)
    print(f"s1_base_v = {base1:.6f}")
    print(f"s2_base_v = {base2:.6f}")
    items = [*range(BITS), "half"]
    shift1, shift2 = {}, {}
    for j, item1 in enumerate(items):
        item2 = items[(j + 1) % len(items)]
        dp, hp = (0, 1) if item1 == "half" else (1 << item1, 0)
        dn, hn = (0, 1) if item2 == "half" else (1 << item2, 0)
        s1, s2 = read(dp, dn, (hp, hn))
        shift1[item1], shift2[item2] = base1 - s1, base2 - s2
    for name, shift in (("dvs1", shift1), ("dvs2", shift2)):
        for item in items:
            print(f"{name}_{item if item == 'half' else f'bit{item}'}_mv = {shift[item] * 1e3:.4f}")
    return (Dac(tuple(shift1[b] for b in range(BITS)), shift1["half"]),
            Dac(tuple(shift2[b] for b in range(BITS)), shift2["half"]))


def delays(bench, others, code, th, overdrives):
    """[(overdrive, delay, clk to dres)] at code, each 1 mV further on while the forced cycle's memory holds."""
    out = []
    for vod in overdrives:
        for extra in range(MEMORY_STEPS):
            got = bench.delay(UNDER_TEST, others | {UNDER_TEST: code}, th + vod + extra * 1e-3, True)
            if got:
                break
        else:
            raise SystemExit(f"code {code}: no answer 1 within {MEMORY_STEPS} mV past {vod * 1e3:g} mV")
        out.append((vod + extra * 1e-3, *got))
        print(f"delay_c{code}_{vod * 1e3:g}mv_ns = {got[0] * 1e9:.4f}")
    return out


def noise(header, workdir):
    """(sigma_n at code 0, at the worse extreme code) in volts, from benches/noise.sp run on this run's header."""
    text = (ROOT / "benches" / "noise.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    deck, log = workdir / "noise.sp", workdir / "noise.log"
    deck.write_text(f"{title}\n.include {header}\n{rest}")
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=NOISE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"the noise deck ran past {NOISE_TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise SystemExit(f"the noise deck ended with code {done.returncode} (see {log})")
    return noise_figures(log)


def main():
    header, workdir = os.environ.get("SIGNOFF_HEADER"), Path(os.environ.get("SIGNOFF_DIR", "."))
    save = [f"v({node})" for node in SOURCES]
    with QuantizerBench(extra_save=save) as bench:
        vdd = bench.vdd
        others = {i: nominal(i) for i in range(COUNT)}
        dac1, dac2 = source_shifts(bench, others)

        def th(code, expected, half_width):
            value = bench.threshold(UNDER_TEST, others | {UNDER_TEST: code}, expected, half_width, 0.2e-3)
            print(f"th_{code}_mv = {value * 1e3:.2f}".replace("th_-", "th_m"))
            return value

        th0 = th(0, 0.0, 3.2e-3)
        measured = {32: th(32, th0 + 32 * vdd / 360, 12.8e-3)}
        k = (measured[32] - th0) / dac2.shift(32)
        measured[63] = th(63, th0 + k * dac2.shift(63), 6.4e-3)
        for code in (-32, -63):                         # the slice is drawn mirrored: about the other side's shift
            measured[code] = th(code, 2 * th0 - measured[-code], 3.2e-3)
        plus, minus = fit(th0, dac1, dac2, measured)

        zero = delays(bench, others, 0, th0, OVERDRIVES)
        extreme = delays(bench, others, EXTREME, measured[EXTREME], OVERDRIVES[:1])
        x = [math.log(V1 / vod) for vod, _, _ in zero]
        y = [d for _, d, _ in zero]
        mx, my = sum(x) / len(x), sum(y) / len(y)
        tau = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sum((a - mx) ** 2 for a in x)
        t0_mid = my - tau * mx
        (vod_ext, d_ext, ap_ext), = extreme
        t0_ext = d_ext - tau * math.log(V1 / vod_ext)
        t_ap = (sum(a for _, _, a in zero) / len(zero), ap_ext)

        sigma = noise(header, workdir)
        comparator = Comparator(th0, plus, minus, dac1, dac2, sigma, t_ap, (t0_mid, t0_ext), tau)

        errors = []
        for code in AGREEMENT_CODES:
            model = comparator.threshold(code)
            slice_ = th(code, model, 3.2e-3)
            errors.append(model - slice_)
            name = f"{'m' if code < 0 else 'p'}{abs(code)}"
            print(f"agree_{name}_model_mv = {model * 1e3:.3f}")
            print(f"agree_{name}_slice_mv = {slice_ * 1e3:.3f}")
        agreement = math.sqrt(sum(e * e for e in errors) / len(errors))

        quantizer = Quantizer([comparator] * COUNT, vdd, bench.timing.tcyc, seed=SEED)
        c_off, codes, clipped = quantizer.calibrate()
        sndr, _ = sine_sndr(quantizer)

        print(f"k_plus = {plus.k:.5f}")
        print(f"k_minus = {minus.k:.5f}")
        print(f"k2_plus = {plus.k2:.5f}")
        print(f"k2_minus = {minus.k2:.5f}")
        print(f"k_design = {K_DESIGN:.2f}")
        print(f"th0_mv = {th0 * 1e3:.3f}")
        print(f"sigma_n_mv = {sigma[0] * 1e3:.4f}")
        print(f"sigma_n_ext_mv = {sigma[1] * 1e3:.4f}")
        print(f"t_ap_ns = {t_ap[0] * 1e9:.4f}")
        print(f"t_ap_ext_ns = {t_ap[1] * 1e9:.4f}")
        print(f"t0_ns = {t0_mid * 1e9:.4f}")
        print(f"t0_ext_ns = {t0_ext * 1e9:.4f}")
        print(f"tau_ns = {tau * 1e9:.4f}")
        print(f"model_c_off = {c_off[UNDER_TEST]}")
        print(f"model_clipped = {sum(clipped)}")
        for i in range(COUNT):
            print(f"model_threshold_{i}_mv = {comparator.threshold(codes[i]) * 1e3:.3f}")
        print(f"model_late = {quantizer.late}")
        print(f"agreement_mv = {agreement * 1e3:.3f}")
        print(f"sndr_db = {sndr:.3f}")
        print(f"decisions = {bench.decisions}")
        print(f"cycles = {bench.decider.cycle + 1}")
        print(f"unresolved = {bench.unresolved}")


if __name__ == "__main__":
    main()
