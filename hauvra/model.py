"""The comparator model and the quantizer of seven of them (architecture, section 8; design review R6, R14).

Per comparator at one corner, with dVs1, dVs2 the source shifts that the DACs leave on s1 (dp, hp) and s2 (dn, hn):
    th(c) = th0 + g+(dVs2) - g-(dVs1),   g±(dv) = k± dv + k2± dv^2
which for a one-sided code (only one DAC shifts) is th0 + sgn(c) (k± dVs(|c|) + k2± dVs(|c|)^2), a k and a k2 a
side (R6); the half step held during the search adds its own shift to its DAC's. A DAC's shift is the sum of the
shifts of its set bits, each read on the slice (single-bit reset-and-shift cycles, where integration starts).
    q = [vdiff(t_s + t_ap(c)) + n > th(c)],   n ~ N(0, sigma_n(c))
    delay(c, vod) = t0(c) + tau ln(V1 / |vod|),   vod = vdiff + n - th(c)
t_s is the clock's fall (the compare half starts) and t_ap the time from it to the start of integration. A
decision that has not reached q by the next clock rise, t_ap + delay > T/2, leaves q at the last cycle's answer,
as the SR latch does. sigma_n, t_ap and t0 are known at code 0 and at the extreme code, and taken as straight in
|c| between them.

The quantizer: seven such comparators, calibrated as the logic does it (hauvra/trimsearch.py: sign, six magnitude
bits, the half step held against the trim's direction, five votes a step with noise, a majority), then the nominal
codes 10 (i - 3) added and saturated to +-63. Its output code is the count of ones; a coherent full-scale sine near
Nyquist gives the SNDR from the FFT of the reconstructed levels (code - 3.5) LSB, DC left out. An ideal 3-bit
quantizer gives 6.02 * 3 + 1.76 = 19.8 dB.
"""

import dataclasses
import math

import numpy as np

from .ngspice import SimulationError, read_log
from .trimsearch import FULL, NO_HALF, bits, nominal, saturate, search

COUNT = 7
BITS = 6
V1 = 1e-3           # overdrive at which delay = t0: the specification's 1 mV
VOTES = 5           # decisions a search step, majority (architecture, section 7)


def between(mid, ext, code):
    """A quantity known at code 0 (mid) and at |c| = 63 (ext), straight in |c| between them."""
    return mid + (ext - mid) * abs(code) / FULL


@dataclasses.dataclass(frozen=True)
class Side:
    """One side's threshold shift for a source shift dv (volts): k dv + k2 dv^2."""

    k: float
    k2: float

    def __call__(self, dv):
        return self.k * dv + self.k2 * dv * dv


@dataclasses.dataclass(frozen=True)
class Dac:
    """Source shifts of one DAC in volts: bit[b] of bit b alone (b = 0..5), half of the half step alone."""

    bit: tuple
    half: float

    def __post_init__(self):
        if len(self.bit) != BITS:
            raise ValueError(f"a DAC has {BITS} bits, not {len(self.bit)}")
        if not all(v > 0 for v in (*self.bit, self.half)):
            raise ValueError(f"a DAC only steps its source down: shifts {self.bit}, half step {self.half}")

    def shift(self, magnitude, half=0):
        return sum(v for b, v in enumerate(self.bit) if magnitude >> b & 1) + (self.half if half else 0.0)


def noise_figures(log):
    """(sigma_n at code 0, at the worse extreme code) in volts, from the log of the noise deck (benches/noise.sp).
    A missing or empty log, an error line, a missing or garbled figure, or a noise that is not positive fails."""
    got = read_log(log, ["noise_mid_mv", "noise_ext_mv"])
    if not all(v > 0 for v in got.values()):
        raise SimulationError(f"the noise deck gave no noise: {got}")
    return got["noise_mid_mv"] * 1e-3, got["noise_ext_mv"] * 1e-3


def fit_side(th0, points):
    """(k, k2) of one side from [(dv, th - th0 signed by the side)], least squares; two points solve it exactly."""
    if len(points) < 2:
        raise ValueError("a side's k and k2 need two codes")
    a = np.array([[dv, dv * dv] for dv, _ in points])
    y = np.array([shift for _, shift in points])
    if np.linalg.matrix_rank(a) < 2:
        raise ValueError("a side's codes must have two different source shifts")
    (k, k2), *_ = np.linalg.lstsq(a, y, rcond=None)
    return Side(float(k), float(k2))


def fit(th0, dac1, dac2, thresholds):
    """(plus, minus) sides from {code: threshold} at two or more codes of each sign, th0 the threshold at code 0.
    c > 0 shifts s2 (dn) and raises the threshold; c < 0 shifts s1 (dp) and lowers it."""
    plus = fit_side(th0, [(dac2.shift(c), th - th0) for c, th in thresholds.items() if c > 0])
    minus = fit_side(th0, [(dac1.shift(-c), th0 - th) for c, th in thresholds.items() if c < 0])
    return plus, minus


@dataclasses.dataclass(frozen=True)
class Comparator:
    """One comparator at one corner. Times in seconds, voltages in volts; (mid, ext) pairs at c = 0 and |c| = 63."""

    th0: float
    plus: Side              # c > 0: dn on s2
    minus: Side             # c < 0: dp on s1
    dac1: Dac               # s1: dp, hp
    dac2: Dac               # s2: dn, hn
    sigma_n: tuple = (0.0, 0.0)
    t_ap: tuple = (0.0, 0.0)
    t0: tuple = (0.0, 0.0)
    tau: float = 0.0

    def threshold(self, code, half=NO_HALF):
        dp, dn = bits(code)
        hp, hn = half
        return self.th0 + self.plus(self.dac2.shift(dn, hn)) - self.minus(self.dac1.shift(dp, hp))

    def delay(self, code, vod):
        return between(*self.t0, code) + self.tau * math.log(V1 / abs(vod))

    def noise(self, code):
        return between(*self.sigma_n, code)

    def aperture(self, code):
        return between(*self.t_ap, code)


class Quantizer:
    """Seven comparators, their calibration and their decisions, cycle by cycle."""

    def __init__(self, comparators, vdd, tcyc=10e-9, seed=1):
        if len(comparators) != COUNT:
            raise ValueError(f"the quantizer has {COUNT} comparators")
        self.comparators, self.vdd, self.tcyc = list(comparators), vdd, tcyc
        self.rng = np.random.default_rng(seed)
        self.last = [False] * COUNT         # each SR latch's answer of the last cycle
        self.codes = [0] * COUNT
        self.late = 0                       # decisions that had not reached q by the sampling edge

    def decide(self, i, vdiff, code, half=NO_HALF):
        """q of comparator i for the input vdiff(t), t from the clock's fall (a number: a held input)."""
        comparator = self.comparators[i]
        t_ap = comparator.aperture(code)
        v = vdiff(t_ap) if callable(vdiff) else vdiff
        vod = v + self.rng.normal(0.0, comparator.noise(code)) - comparator.threshold(code, half)
        if vod == 0 or t_ap + comparator.delay(code, vod) > self.tcyc / 2:
            self.late += 1
            return self.last[i]
        self.last[i] = vod > 0
        return self.last[i]

    def calibrate(self):
        """The start-up search with the inputs tied (vdiff = 0), five votes a step, then the nominal codes added and
        saturated. Returns (c_off, codes, clipped)."""
        def decide_all(codes, halves):
            votes = {i: 0 for i in codes}
            for _ in range(VOTES):
                for i in codes:
                    votes[i] += self.decide(i, 0.0, codes[i], halves[i])
            return {i: 2 * votes[i] > VOTES for i in codes}
        c_off = search(decide_all, list(range(COUNT)))
        final = [saturate(c_off[i] + nominal(i)) for i in range(COUNT)]
        self.codes = [code for code, _ in final]
        return c_off, list(self.codes), [clipped for _, clipped in final]

    def convert(self, vdiff, t_s):
        """Output code (count of ones) of the cycle whose compare half starts at t_s; vdiff(t) is the input."""
        return sum(self.decide(i, lambda t_ap: vdiff(t_s + t_ap), self.codes[i]) for i in range(COUNT))


def sine_input(vdd, samples=4096, cycles=2039, tcyc=10e-9, phase=0.3):
    """(vdiff(t), fin): a full-scale sine, 4 LSB = 4 VDD/36 peak, at cycles/samples of the clock rate. cycles must be
    odd and prime to samples (a power of 2) so that the record is coherent and every sample lands at its own phase."""
    if cycles % 2 == 0 or math.gcd(cycles, samples) != 1 or not 0 < cycles < samples / 2:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record below Nyquist")
    fin = cycles / samples / tcyc
    amplitude = 4 * vdd / 36
    return (lambda t: amplitude * np.sin(2 * np.pi * fin * t + phase)), fin


def sndr_db(codes, cycles):
    """SNDR in dB of an output record with a coherent sine in bin `cycles`: signal bin over every other bin but DC."""
    levels = np.asarray(codes, dtype=float) - 3.5
    if levels.size < 2 or not 0 < cycles < levels.size / 2:
        raise ValueError("the record is too short for its sine")
    power = np.abs(np.fft.rfft(levels)) ** 2
    weight = np.full(power.size, 2.0)
    weight[0] = 1.0
    if levels.size % 2 == 0:
        weight[-1] = 1.0                    # Nyquist bin: its own conjugate
    power *= weight
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion at all: not a quantizer's output")
    return 10 * math.log10(signal / rest)


def sine_sndr(quantizer, samples=4096, cycles=2039):
    """SNDR of the calibrated quantizer for a full-scale sine near Nyquist; also returns the output codes."""
    vdiff, _ = sine_input(quantizer.vdd, samples, cycles, quantizer.tcyc)
    out = [quantizer.convert(vdiff, m * quantizer.tcyc) for m in range(samples)]
    return sndr_db(out, cycles), out


def ideal(vdd):
    """A comparator with no offset, k = 1, no curvature, the design's binary DAC of VDD/360 a unit, no noise,
    no delay: its quantizer's thresholds sit exactly at (i - 3) VDD/36."""
    unit = vdd / 360
    dac = Dac(tuple(unit * (1 << b) for b in range(BITS)), unit / 2)
    return Comparator(0.0, Side(1.0, 0.0), Side(1.0, 0.0), dac, dac)


def from_printed(values):
    """The comparator that the model bench fitted, from the figures it printed ({name: value}, mV and ns as
    printed): for the datasheet's plots and the long records outside CI, which run the model on a sign-off run's
    parameters. A missing figure is an error."""
    try:
        dacs = [Dac(tuple(values[f"dvs{s}_bit{b}_mv"] * 1e-3 for b in range(BITS)), values[f"dvs{s}_half_mv"] * 1e-3)
                for s in (1, 2)]
        return Comparator(
            th0=values["th0_mv"] * 1e-3,
            plus=Side(values["k_plus"], values["k2_plus"]), minus=Side(values["k_minus"], values["k2_minus"]),
            dac1=dacs[0], dac2=dacs[1],
            sigma_n=(values["sigma_n_mv"] * 1e-3, values["sigma_n_ext_mv"] * 1e-3),
            t_ap=(values["t_ap_ns"] * 1e-9, values["t_ap_ext_ns"] * 1e-9),
            t0=(values["t0_ns"] * 1e-9, values["t0_ext_ns"] * 1e-9), tau=values["tau_ns"] * 1e-9)
    except KeyError as missing:
        raise SimulationError(f"the model bench printed no {missing.args[0]}") from None


__all__ = ["BITS", "Comparator", "Dac", "Quantizer", "Side", "V1", "VOTES", "between", "fit", "fit_side", "from_printed",
           "ideal", "noise_figures", "sine_input", "sine_sndr", "sndr_db"]
