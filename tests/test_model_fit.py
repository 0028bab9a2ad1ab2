"""The model's fit: a known response must come back, and bad input must fail."""

import math

import numpy as np
import pytest

from model.fit import Amplifier, FitError, bandwidth, crossover, fit_amplifier, fit_dac, input_capacitance

FREQ = np.logspace(-2, 9, 20 * 11 + 1)
# A three-pole amplifier like the channel's: 8 MHz gain-bandwidth, an output pole at
# 6 MHz and a parasitic pole at 40 MHz. Its loop crosses near 3 MHz, as the channel's does.
A0, FP1, FP2, FP3 = 1e5, 80.0, 6e6, 40e6
CROSSOVER = 3e6
BAND = (CROSSOVER / 3, CROSSOVER * 3)


def three_pole(freq, a0=A0, fp1=FP1, fp2=FP2, fp3=FP3):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)) * (1 + s / (2 * np.pi * fp3)))


def miss(amplifier, truth_freq, truth):
    """Phase (degrees) and gain (%) of an amplifier against a true response, at the crossover."""
    value = amplifier.response([CROSSOVER])[0] / np.interp(np.log(CROSSOVER), np.log(truth_freq), truth)
    return abs(np.angle(value, deg=True)), abs(abs(value) - 1) * 100


def test_three_pole_comes_back_within_2_degrees():
    truth = three_pole(FREQ)
    fit = fit_amplifier(FREQ, truth, BAND)
    phase, gain = miss(fit.amplifier, FREQ, truth)
    assert phase < 2.0 and gain < 5.0
    assert abs(fit.phase_deg) < 2.0
    assert fit.amplifier.a0 == pytest.approx(A0, rel=1e-6)
    assert fit.amplifier.gbw == pytest.approx(A0 * FP1, rel=0.05)


@pytest.mark.parametrize("change", ["gbw", "fp2"])
def test_a_factor_of_2_is_caught(change):
    # the fitted amplifier with one figure doubled misses the truth by more than the fit's bar
    truth = three_pole(FREQ)
    amplifier = fit_amplifier(FREQ, truth, BAND).amplifier
    if change == "gbw":
        wrong = Amplifier(amplifier.a0, 2 * amplifier.fp1, amplifier.fp2, amplifier.tz)
    else:
        wrong = Amplifier(amplifier.a0, amplifier.fp1, 2 * amplifier.fp2, amplifier.tz)
    phase, gain = miss(wrong, FREQ, truth)
    assert phase > 2.0 or gain > 5.0


def test_the_fit_follows_a_doubled_pole():
    # fitted to a truth whose output pole is doubled, the model no longer matches the original
    truth = three_pole(FREQ)
    moved = fit_amplifier(FREQ, three_pole(FREQ, fp2=2 * FP2), BAND).amplifier
    phase, gain = miss(moved, FREQ, truth)
    assert phase > 2.0 or gain > 5.0


def test_a_swapped_pole_is_caught():
    # the fitted second pole and zero traded places (swapping two poles of a product changes nothing)
    truth = three_pole(FREQ)
    amplifier = fit_amplifier(FREQ, truth, BAND).amplifier
    swapped = Amplifier(amplifier.a0, amplifier.fp1, abs(amplifier.fz), 1 / (2 * math.pi * amplifier.fp2))
    phase, gain = miss(swapped, FREQ, truth)
    assert phase > 2.0 or gain > 5.0


def test_a_pole_in_the_wrong_half_plane_is_caught():
    truth = three_pole(FREQ)
    amplifier = fit_amplifier(FREQ, truth, BAND).amplifier
    s = 2j * math.pi * CROSSOVER
    flipped = amplifier.response([CROSSOVER])[0] * (1 + s / (2 * math.pi * amplifier.fp2)) / (1 - s / (2 * math.pi * amplifier.fp2))
    value = flipped / np.interp(np.log(CROSSOVER), np.log(FREQ), truth)
    assert abs(np.angle(value, deg=True)) > 2.0


def test_the_second_pole_stays_finite():
    # a nearly pure integrator with a little excess lag must not send the second pole to infinity
    truth = three_pole(FREQ, fp2=200e6, fp3=400e6)
    fit = fit_amplifier(FREQ, truth, BAND)
    assert math.isfinite(fit.amplifier.fp2) and fit.amplifier.fp2 <= 1.5 * BAND[1] * (1 + 1e-9)
    assert abs(fit.phase_deg) < 2.0


def test_a_response_the_model_cannot_follow_fails():
    # a fourth pole on the crossover puts more curvature in the band than two poles and a zero hold
    s = 2j * np.pi * FREQ
    truth = three_pole(FREQ, fp2=1.5e6, fp3=1.5e6) / (1 + s / (2 * np.pi * 1.5e6)) ** 2
    with pytest.raises(FitError):
        fit_amplifier(FREQ, truth, BAND)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "length", "above_pole", "empty_band", "few_points"])
def test_garbled_input_fails(garble):
    freq, gain, band = FREQ.copy(), three_pole(FREQ), BAND
    if garble == "nan":
        gain[100] = complex(math.nan, 0)
    elif garble == "short":
        freq, gain = freq[:2], gain[:2]
    elif garble == "falling":
        freq = freq[::-1]
    elif garble == "length":
        gain = gain[:-1]
    elif garble == "above_pole":
        freq, gain = freq[FREQ > 1e3], gain[FREQ > 1e3]
    elif garble == "empty_band":
        band = (BAND[1], BAND[0])
    elif garble == "few_points":
        band = (CROSSOVER, CROSSOVER * 1.1)
    with pytest.raises(FitError):
        fit_amplifier(freq, gain, band)


def test_crossover_and_bandwidth():
    loop = three_pole(FREQ, a0=1e3, fp1=1e3, fp2=1e9, fp3=1e9)
    assert crossover(FREQ, loop) == pytest.approx(1e6, rel=0.01)
    closed = 1 / (1 + 2j * np.pi * FREQ / (2 * np.pi * 1.6e6))
    assert bandwidth(FREQ, closed) == pytest.approx(1.6e6, rel=0.01)
    with pytest.raises(FitError):
        crossover(FREQ, 0.5 * np.ones_like(FREQ))
    with pytest.raises(FitError):
        bandwidth(FREQ, np.ones_like(FREQ))


def test_input_capacitance():
    cap = 0.26e-12
    admittance = 2j * np.pi * FREQ * cap + 1e-9
    assert input_capacitance(FREQ, admittance, (1e5, 1e7)) == pytest.approx(cap, rel=1e-6)
    with pytest.raises(FitError):
        input_capacitance(FREQ, -admittance, (1e5, 1e7))


UP = (0.44e-3, 0.88e-3, 1.75e-3, 3.5e-3, 7.0e-3)
DOWN = (0.43e-3, 0.87e-3, 1.76e-3, 3.49e-3, 6.98e-3)


def dac_table(vos=12e-6):
    table = {}
    for code in range(-31, 32):
        bits = [(abs(code) >> bit) & 1 for bit in range(5)]
        weights = UP if code >= 0 else DOWN
        shift = sum(bit * weight for bit, weight in zip(bits, weights))
        table[code] = vos + (shift if code >= 0 else -shift)
    return table


def test_dac_weights_come_back():
    dac = fit_dac(dac_table())
    assert dac.vos == pytest.approx(12e-6, abs=1e-12)
    assert dac.up == pytest.approx(UP, abs=1e-12)
    assert dac.down == pytest.approx(DOWN, abs=1e-12)
    assert dac.worst_lsb < 1e-9
    assert dac.offset(-31) == pytest.approx(dac_table()[-31], abs=1e-12)


@pytest.mark.parametrize("garble", ["missing", "extra", "text", "nan", "falling"])
def test_garbled_dac_table_fails(garble):
    table = dac_table()
    if garble == "missing":
        del table[17]
    elif garble == "extra":
        table[32] = 0.0
    elif garble == "text":
        table[5] = "1.2e-3?"
    elif garble == "nan":
        table[-4] = math.nan
    elif garble == "falling":
        table = {code: -value for code, value in table.items()}
    with pytest.raises(FitError):
        fit_dac(table)
