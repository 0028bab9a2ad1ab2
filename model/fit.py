"""Parameters of the sadmpd_amp model from the transistors' responses."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

# the fit must follow the transistors this closely at crossover
FIT_PHASE_DEG = 2.0
FIT_GAIN_PCT = 5.0
# Around crossover a far second pole and a right-half-plane zero both act as excess lag, and
# the fit could trade one for the other until the pole runs off to infinity and the model's
# gain stops falling above the band (design notes, the model's fit). The effective second
# pole is therefore held between the band's bottom and 1.5 times its top.
FP2_TOP = 1.5


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Amplifier:
    a0: float      # DC gain, V/V
    fp1: float     # dominant pole, Hz
    fp2: float     # effective second pole, Hz
    tz: float      # effective zero as 1 / (2 pi fz), s; negative in the right half-plane

    @property
    def gbw(self):
        return self.a0 * self.fp1

    @property
    def fz(self):
        return math.inf if self.tz == 0 else 1 / (2 * math.pi * self.tz)

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.a0 * (1 + s * self.tz) / ((1 + s / (2 * np.pi * self.fp1)) * (1 + s / (2 * np.pi * self.fp2)))


@dataclass(frozen=True)
class Fit:
    amplifier: Amplifier
    centre: float            # Hz, the loop's crossover
    phase_deg: float         # fitted less true phase at the centre
    gain_pct: float          # fitted over true gain at the centre, less 1
    band_phase_deg: float    # largest phase error in the band
    band_gain_pct: float     # largest gain error in the band


def _clean(freq, values, what):
    freq, values = np.asarray(freq, dtype=float), np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 3:
        raise FitError(f"{what}: {len(freq)} frequencies against {len(values)} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError(f"{what}: a frequency or value is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError(f"{what}: frequencies must rise from above zero")
    return freq, values


def crossover(freq, loop):
    """First frequency at which |loop| falls through 1, interpolated on log axes."""
    freq, loop = _clean(freq, loop, "loop gain")
    gain = np.log(np.abs(loop))
    falls = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if len(falls) == 0:
        raise FitError("the loop gain never falls through 1")
    k = falls[0]
    share = gain[k] / (gain[k] - gain[k + 1])
    return float(np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))))


def fit_amplifier(freq, gain, band):
    """Two poles and a zero fitted to a complex open-loop gain.

    a0 is read at the lowest frequency, which must lie well below the dominant pole.
    The gain-bandwidth, second pole and zero are fitted by least squares on the log
    of the complex gain (magnitude in nepers, phase in radians) over band, whose
    geometric centre is taken as the loop's crossover; the second pole stays between
    the band's bottom and FP2_TOP times its top.
    """
    freq, gain = _clean(freq, gain, "open-loop gain")
    low, high = band
    if not 0 < low < high:
        raise FitError(f"fit band {low:.4g} to {high:.4g} Hz is empty")
    if abs(np.angle(gain[0], deg=True)) > 1:
        raise FitError(f"the gain's phase at {freq[0]:.3g} Hz is {np.angle(gain[0], deg=True):.2f} deg, "
                       "so the sweep starts above the dominant pole")
    a0 = float(abs(gain[0]))
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 5:
        raise FitError(f"only {np.count_nonzero(inside)} points between {low:.4g} and {high:.4g} Hz")
    f_band, g_band = freq[inside], gain[inside]
    centre = math.sqrt(low * high)

    def model(x):
        gbw, fp2, tz = math.exp(x[0]), math.exp(x[1]), x[2] / (2 * math.pi * centre)
        return Amplifier(a0, gbw / a0, fp2, tz)

    # weighted towards the band's centre, the loop's crossover
    weight = np.exp(-0.5 * (np.log(f_band / centre) / (0.5 * math.log(high / centre))) ** 2)

    def residual(x):
        error = weight * np.log(model(x).response(f_band) / g_band)
        return np.concatenate([error.real, error.imag])

    # start from an integrator through the band's lowest point, with the second pole at the band's top
    start = [math.log(abs(g_band[0]) * f_band[0]), math.log(high), 0.0]
    bounds = ([-np.inf, math.log(low), -np.inf], [np.inf, math.log(FP2_TOP * high), np.inf])
    result = least_squares(residual, start, bounds=bounds, method="trf", xtol=1e-12, ftol=1e-12)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"least squares did not converge: {result.message}")
    amplifier = model(result.x)
    error = amplifier.response(f_band) / g_band
    centre_error = amplifier.response([centre])[0] / np.interp(np.log(centre), np.log(f_band), g_band)
    fit = Fit(amplifier, centre,
              float(np.angle(centre_error, deg=True)), float(abs(centre_error) - 1) * 100,
              float(np.max(np.abs(np.angle(error, deg=True)))), float(np.max(np.abs(np.abs(error) - 1))) * 100)
    if abs(fit.phase_deg) > FIT_PHASE_DEG or abs(fit.gain_pct) > FIT_GAIN_PCT:
        raise FitError(f"the fit misses by {fit.phase_deg:.2f} deg and {fit.gain_pct:.2f}% at {centre:.4g} Hz")
    return fit


def input_capacitance(freq, admittance, band):
    """Least-squares capacitance of an input admittance over band."""
    freq, admittance = _clean(freq, admittance, "input admittance")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 2:
        raise FitError("too few points for the input capacitance")
    omega = 2 * np.pi * freq[inside]
    cap = float(np.sum(omega * admittance[inside].imag) / np.sum(omega ** 2))
    if not cap > 0:
        raise FitError(f"input capacitance {cap:.3g} F is not positive")
    return cap


def bandwidth(freq, transfer):
    """-3 dB frequency of a low-pass transfer against its value at the lowest frequency."""
    freq, transfer = _clean(freq, transfer, "transfer")
    level = np.log(np.abs(transfer) / abs(transfer[0]))
    corner = math.log(10 ** (-3 / 20))
    falls = np.nonzero((level[:-1] > corner) & (level[1:] <= corner))[0]
    if len(falls) == 0:
        raise FitError("the transfer never falls 3 dB")
    k = falls[0]
    share = (level[k] - corner) / (level[k] - level[k + 1])
    return float(np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))))


@dataclass(frozen=True)
class Dac:
    vos: float     # out - ref at code 0, V
    up: tuple      # weights of magnitude bits 0 to 4 for positive codes, V
    down: tuple    # the same for negative codes, V
    lsb: float     # mean step from -31 to +31, V
    worst_lsb: float  # largest distance of the table from the bit-weight sum, in LSB

    def offset(self, code):
        magnitude = abs(code)
        bits = [(magnitude >> bit) & 1 for bit in range(5)]
        weights = self.up if code >= 0 else self.down
        shift = sum(bit * weight for bit, weight in zip(bits, weights))
        return self.vos + (shift if code >= 0 else -shift)


def fit_dac(table):
    """Bit weights of the sign-magnitude DAC from its offset at every code from -31 to +31."""
    table = dict(table)
    codes = list(range(-31, 32))
    missing = [code for code in codes if code not in table]
    if missing or len(table) != len(codes):
        raise FitError(f"the code table lacks codes {missing[:5]} or holds others")
    values = {}
    for code in codes:
        try:
            values[code] = float(table[code])
        except (TypeError, ValueError):
            raise FitError(f"code {code}: reading {table[code]!r} is not a number") from None
        if not math.isfinite(values[code]):
            raise FitError(f"code {code}: reading {values[code]} is not finite")
    vos = values[0]
    bits = np.array([[(code >> bit) & 1 for bit in range(5)] for code in range(1, 32)], dtype=float)
    up = np.linalg.lstsq(bits, np.array([values[code] - vos for code in range(1, 32)]), rcond=None)[0]
    down = np.linalg.lstsq(bits, np.array([vos - values[-code] for code in range(1, 32)]), rcond=None)[0]
    lsb = (values[31] - values[-31]) / 62
    if not lsb > 0:
        raise FitError(f"the table falls from code -31 to +31 (mean step {lsb:.3g} V)")
    dac = Dac(vos, tuple(float(w) for w in up), tuple(float(w) for w in down), float(lsb), 0.0)
    worst = max(abs(dac.offset(code) - values[code]) for code in codes) / lsb
    return Dac(dac.vos, dac.up, dac.down, dac.lsb, float(worst))
