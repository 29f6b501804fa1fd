"""hauvra.model: the comparator's per-side threshold law and its fit (R6), the delay law, the noise deck's reader,
the calibration with noisy votes, and the SNDR of the quantizer built of seven comparators.

The known curve: a DAC whose bits are not quite binary, th0 = +1.3 mV, k+ = 0.97 and k2+ = +0.08 /V on the s2
side, k- = 1.02 and k2- = -0.05 /V on the s1 side (unequal, so that a swapped side is seen).
"""

from pathlib import Path

import pytest

from hauvra.model import (Comparator, Dac, Quantizer, Side, fit, ideal, noise_figures, sine_input, sine_sndr,
                          sndr_db)
from hauvra.ngspice import SimulationError
from hauvra.qbench import stimulus
from hauvra.trimsearch import nominal

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = VDD / 360
DAC1 = Dac((5.1e-3, 10.0e-3, 20.2e-3, 39.8e-3, 80.0e-3, 160.4e-3), 2.5e-3)
DAC2 = Dac((4.9e-3, 10.1e-3, 19.9e-3, 40.3e-3, 80.0e-3, 159.2e-3), 2.6e-3)
PLUS, MINUS = Side(0.97, 0.08), Side(1.02, -0.05)
TH0 = 1.3e-3


def known(plus=PLUS, minus=MINUS, **more):
    return Comparator(TH0, plus, minus, DAC1, DAC2, **more)


def test_threshold_by_hand():
    # +16 is bit 4 of s2 (80.0 mV): 1.3 + 0.97 * 80 + 0.08 * 0.08^2 V; -3 is bits 0 and 1 of s1 (15.1 mV)
    assert known().threshold(16) == pytest.approx(1.3e-3 + 77.6e-3 + 0.512e-3, abs=1e-9)
    assert known().threshold(-3) == pytest.approx(1.3e-3 - 1.02 * 15.1e-3 + 0.05 * 15.1e-3 ** 2, abs=1e-9)
    assert known().threshold(0) == TH0
    # the half steps: hn raises by the s2 side's law, hp lowers by the s1 side's
    assert known().threshold(0, (0, 1)) == pytest.approx(TH0 + PLUS(2.6e-3), abs=1e-12)
    assert known().threshold(0, (1, 0)) == pytest.approx(TH0 - MINUS(2.5e-3), abs=1e-12)


@pytest.mark.parametrize("plus, minus", [(PLUS, MINUS), (MINUS, PLUS)])
def test_fit_gives_each_side_its_own_k(plus, minus):
    truth = known(plus, minus)
    got = fit(TH0, DAC1, DAC2, {c: truth.threshold(c) for c in (32, -32, 63, -63)})
    assert got[0].k == pytest.approx(plus.k, abs=1e-9) and got[0].k2 == pytest.approx(plus.k2, abs=1e-7)
    assert got[1].k == pytest.approx(minus.k, abs=1e-9) and got[1].k2 == pytest.approx(minus.k2, abs=1e-7)
    # and the fitted model gives the other codes back
    model = known(*got)
    assert all(model.threshold(c) == pytest.approx(truth.threshold(c), abs=1e-9) for c in (-48, -16, 16, 48))


def test_fit_catches_a_doubled_shift_and_a_swapped_side():
    truth = known()
    measured = {c: truth.threshold(c) for c in (32, -32, 63, -63)}
    doubled = Dac(tuple(2 * v for v in DAC2.bit), DAC2.half)
    assert fit(TH0, DAC1, doubled, measured)[0].k == pytest.approx(0.485, abs=0.01)
    swapped = fit(TH0, DAC2, DAC1, {-c: th for c, th in measured.items()})
    assert swapped[0].k < 0 and swapped[1].k < 0


def test_fit_needs_two_codes_a_side():
    with pytest.raises(ValueError):
        fit(TH0, DAC1, DAC2, {32: 0.16, -32: -0.16, 63: 0.31})


@pytest.mark.parametrize("bit, half", [((5e-3, 10e-3, 20e-3, 40e-3, -80e-3, 160e-3), 2.5e-3),
                                       ((5e-3, 10e-3, 20e-3, 40e-3, 80e-3, 160e-3), 0.0),
                                       ((5e-3, 10e-3, 20e-3, 40e-3, 80e-3), 2.5e-3)])
def test_dac_reading_that_does_not_step_down_is_refused(bit, half):
    with pytest.raises(ValueError):
        Dac(bit, half)


def test_delay_law():
    c = known(t0=(1.0e-9, 1.5e-9), tau=0.1e-9)
    assert c.delay(0, 1e-3) == pytest.approx(1.0e-9, abs=1e-15)
    assert c.delay(63, -1e-4) == pytest.approx(1.5e-9 + 0.1e-9 * 2.302585, abs=1e-15)
    assert c.delay(-63, 1e-2) == pytest.approx(1.5e-9 - 0.1e-9 * 2.302585, abs=1e-15)
    assert c.delay(21, 1e-3) == pytest.approx(1.0e-9 + 0.5e-9 / 3, abs=1e-15)


def test_late_decision_keeps_the_last_answer():
    slow = known(t_ap=(1e-9, 1e-9), t0=(2e-9, 2e-9), tau=0.5e-9)   # 1 + 2 + 0.5 ln(1 mV / vod) > 5 ns below 15 uV
    q = Quantizer([slow] * 7, VDD)
    assert q.decide(3, TH0 + 10e-3, 0) is True
    assert q.decide(3, TH0 - 1e-6, 0) is True and q.late == 1
    assert q.decide(3, TH0 - 1e-3, 0) is False and q.late == 1


def test_noise_log_reader():
    assert noise_figures(CASES / "noise_clean.log") == pytest.approx((0.737067e-3, 0.616508e-3), abs=1e-12)
    for bad in ("noise_missing.log", "noise_garbled.log", "noise_error.log", "log_empty.log", "no_such.log"):
        with pytest.raises(SimulationError):
            noise_figures(CASES / bad)


def test_search_with_noise_ends_within_half_a_step():
    # offsets from -40 to +40 mV, 0.3 mV rms of noise, five votes a step: the residual th(c_off) with the half step
    # released lies within half a step, plus what a vote near its boundary can move (1 mV)
    worst = 0.0
    for n in range(81):
        c = Comparator(n * 1e-3 - 40e-3 + 0.37e-3, Side(1.0, 0.0), Side(1.0, 0.0), ideal(VDD).dac1, ideal(VDD).dac2,
                       sigma_n=(0.3e-3, 0.3e-3))
        q = Quantizer([c] * 7, VDD, seed=n)
        c_off, codes, clipped = q.calibrate()
        assert codes == [min(63, max(-63, c_off[i] + nominal(i))) for i in range(7)] and not any(clipped)
        worst = max(worst, max(abs(c.threshold(c_off[i])) for i in range(7)))
    assert STEP / 2 - 0.2e-3 < worst <= STEP / 2 + 1e-3


def test_sndr_of_a_known_record():
    sine, _ = sine_input(VDD, 4096, 2039)
    a = [3.5 + 3 * float(sine(m * 10e-9)) / (4 * VDD / 36) for m in range(4096)]   # 3 LSB peak
    spur, _ = sine_input(VDD, 4096, 1001)
    record = [x + 0.03 * float(spur(m * 10e-9)) / (4 * VDD / 36) for m, x in enumerate(a)]   # 0.03 LSB peak
    assert sndr_db(record, 2039) == pytest.approx(40.0, abs=1e-6)       # 20 log10(3 / 0.03)
    with pytest.raises(ValueError):
        sndr_db(a, 2039)                                               # no noise at all: not a quantizer
    for cycles in (2048, 2040, 4095):
        with pytest.raises(ValueError):
            sine_input(VDD, 4096, cycles)


def test_ideal_quantizer_sndr():
    q = Quantizer([ideal(VDD)] * 7, VDD)
    assert q.calibrate()[1] == [nominal(i) for i in range(7)]
    sndr, codes = sine_sndr(q)
    # 6.02 * 3 + 1.76 = 19.8 dB takes the error as uniform; a full-scale sine on 8 levels gives 19.52 dB (the same
    # quantizer on a 2,000,000-point sine, by hand)
    assert sndr == pytest.approx(19.52, abs=0.02) and abs(sndr - 19.8) < 0.35
    assert sorted(set(codes)) == list(range(8))


@pytest.mark.parametrize("plus, minus, below", [(Side(2.0, 0.0), Side(1.0, 0.0), 15.0),    # a factor of 2 in k+
                                                (Side(1.0, 0.0), Side(-1.0, 0.0), 10.0)])  # a swapped side
def test_wrong_side_law_breaks_the_sndr(plus, minus, below):
    dac = ideal(VDD).dac1
    q = Quantizer([Comparator(0.0, plus, minus, dac, dac)] * 7, VDD)
    q.calibrate()
    assert sine_sndr(q)[0] < below


def test_stimulus_sets_both_dacs_from_a_pair():
    # the model bench's reading cycles: bit 0 of dp (s1) with bit 1 of dn (s2), and a trim code as before
    out = stimulus({3: (1, 2), 4: -5}, 0.2, 0, VDD, {3: (0, 1)})
    assert [out[f"vdp3_{b}"] for b in range(6)] == [VDD, 0, 0, 0, 0, 0]
    assert [out[f"vdn3_{b}"] for b in range(6)] == [0, VDD, 0, 0, 0, 0]
    assert (out["vhp3"], out["vhn3"]) == (0, VDD)
    assert [out[f"vdp4_{b}"] for b in range(6)] == [VDD, 0, VDD, 0, 0, 0] and out["vdn4_0"] == 0
    assert out["vp"] - out["vn"] == pytest.approx(0.2)
    for bad in ((64, 0), (0, -1), (1.0, 0)):
        with pytest.raises(ValueError):
            stimulus({3: bad}, 0.0, 0, VDD)


def test_from_printed_rebuilds_the_fitted_comparator():
    from hauvra.model import from_printed
    values = {f"dvs1_bit{b}_mv": v * 1e3 for b, v in enumerate(DAC1.bit)} | {"dvs1_half_mv": DAC1.half * 1e3}
    values |= {f"dvs2_bit{b}_mv": v * 1e3 for b, v in enumerate(DAC2.bit)} | {"dvs2_half_mv": DAC2.half * 1e3}
    values |= {"th0_mv": TH0 * 1e3, "k_plus": PLUS.k, "k2_plus": PLUS.k2, "k_minus": MINUS.k, "k2_minus": MINUS.k2,
               "sigma_n_mv": 0.7, "sigma_n_ext_mv": 0.6, "t_ap_ns": 1.7, "t_ap_ext_ns": 1.6, "t0_ns": 1.2,
               "t0_ext_ns": 1.4, "tau_ns": 0.05}
    rebuilt = from_printed(values)
    for code in (-63, -17, 0, 5, 48):
        assert rebuilt.threshold(code) == pytest.approx(known().threshold(code), abs=1e-12)
    assert rebuilt.delay(0, 1e-3) == pytest.approx(1.2e-9)
    with pytest.raises(SimulationError, match="k_minus"):
        from_printed({k: v for k, v in values.items() if k != "k_minus"})
