"""Double correlated sampling after the dissertation's Appendix A, its H and residual noise."""
import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

# relative accuracy of every band integral
INTEGRAL_RTOL = 1e-9
# Low end of the band of a 1/f integral: H goes as (w Ts)^2 below fs, so the low end hardly
# matters, and the appendix takes the source band-limited to the sampling frequency
FLICKER_LOW_HZ = 0.01


class DcsError(ValueError):
    pass


def _finite(name, value):
    try:
        result = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise DcsError(f"{name} '{value}' is not a number") from None
    if not np.all(np.isfinite(result)):
        raise DcsError(f"{name} '{value}' is not a finite number")
    return result


def _positive(name, value):
    result = float(_finite(name, value))
    if not result > 0:
        raise DcsError(f"{name} = {result:g} is not positive")
    return result


def wts_argument(text):
    """A command-line wTs as a float; a negative, garbled or infinite one is refused."""
    value = float(_finite("wTs", text))
    if value < 0:
        raise DcsError(f"wTs = {value:g} is negative (H is even in w, so give |wTs|)")
    return value


def power_transfer(wts):
    """H(wTs) = |Y/S|^2 of y(t) = s(t) - s_h(t - Ts/2), the source band-limited, for any real wTs.

    The sample-and-hold gives S_h = sinc(wTs/2) e^(-jwTs/2) S in band and the delay another
    e^(-jwTs/2), so Y/S = 1 - sinc(wTs/2) e^(-jwTs), whose squared magnitude is the appendix's
    1 + sinc^2(wTs/2) - 2 cos(wTs) sinc(wTs/2), sinc(x) = sin(x)/x. The transcription's
    formula agrees with this derivation.
    """
    x = _finite("wTs", wts)
    # numpy's sinc is sin(pi u)/(pi u)
    hold = np.sinc(x / (2 * np.pi))
    h = 1.0 + hold * hold - 2.0 * np.cos(x) * hold
    return float(h) if h.ndim == 0 else h


@dataclass(frozen=True)
class Density:
    """One-sided noise density white_v2_hz + flicker_v2/f, in V^2/Hz."""
    white_v2_hz: float
    flicker_v2: float

    def __post_init__(self):
        for field in ("white_v2_hz", "flicker_v2"):
            value = float(_finite(field, getattr(self, field)))
            if value < 0:
                raise DcsError(f"{field} = {value:g} is negative")
            object.__setattr__(self, field, value)

    def __call__(self, f_hz):
        return self.white_v2_hz + self.flicker_v2 / np.asarray(f_hz, dtype=float)


def _band(ts_s, f_low_hz, f_high_hz):
    ts_s = _positive("Ts", ts_s)
    f_low_hz = _positive("lower band edge", f_low_hz)
    f_high_hz = float(_finite("upper band edge", f_high_hz))
    if not f_high_hz > f_low_hz:
        raise DcsError(f"upper band edge {f_high_hz:g} Hz is not above the lower {f_low_hz:g} Hz")
    return ts_s, f_low_hz, f_high_hz


def _integral(function, ts_s, f_low_hz, f_high_hz):
    """Integral of FUNCTION over the band, in pieces of fs/2 where H and the images are smooth."""
    half_hz = 0.5 / ts_s
    edges = [f_low_hz]
    edges += [k * half_hz for k in range(math.floor(f_low_hz / half_hz) + 1,
                                         math.ceil(f_high_hz / half_hz))]
    edges.append(f_high_hz)
    total = 0.0
    for low, high in zip(edges[:-1], edges[1:]):
        # the first piece runs from the 1/f end, so it is integrated over log f
        if low < 0.01 * high:
            part, _ = integrate.quad(lambda u: function(math.exp(u)) * math.exp(u),
                                     math.log(low), math.log(high), epsabs=0.0,
                                     epsrel=INTEGRAL_RTOL, limit=200)
        else:
            part, _ = integrate.quad(function, low, high, epsabs=0.0, epsrel=INTEGRAL_RTOL,
                                     limit=200)
        total += part
    return total


def residual_power(density, ts_s, f_low_hz, f_high_hz):
    """Integral of density(f) H(2 pi f Ts) df over the band, in V^2 for a density in V^2/Hz."""
    ts_s, f_low_hz, f_high_hz = _band(ts_s, f_low_hz, f_high_hz)
    return _integral(lambda f: float(density(f)) * power_transfer(2 * math.pi * f * ts_s),
                     ts_s, f_low_hz, f_high_hz)


def aliased_density(density, ts_s, f_hz, source_band_hz):
    """The terms the appendix drops at f: sinc^2(pi f Ts) times the source at every image f - n fs.

    SOURCE_BAND_HZ is (low, high), the band outside which the source is zero.
    """
    low_hz, high_hz = source_band_hz
    f_hz = np.asarray(f_hz, dtype=float)
    fs_hz = 1.0 / ts_s
    total = np.zeros_like(f_hz)
    for n in range(-math.ceil(high_hz / fs_hz) - 1, math.ceil(high_hz / fs_hz) + 2):
        if n == 0:
            continue
        image_hz = np.abs(f_hz - n * fs_hz)
        inside = (image_hz >= low_hz) & (image_hz <= high_hz)
        total += np.where(inside, density(np.where(inside, image_hz, low_hz)), 0.0)
    result = np.sinc(f_hz * ts_s) ** 2 * total
    return float(result) if result.ndim == 0 else result


def aliased_power(density, ts_s, f_low_hz, f_high_hz, source_band_hz):
    """Integral of aliased_density over the band f_low_hz to f_high_hz, in V^2."""
    ts_s, f_low_hz, f_high_hz = _band(ts_s, f_low_hz, f_high_hz)
    return _integral(lambda f: aliased_density(density, ts_s, f, source_band_hz), ts_s,
                     f_low_hz, f_high_hz)


def trnoise_density(na_v, nt_s, namp_v, alpha=1.0):
    """One-sided density, in V^2/Hz, of ngspice's trnoise(NA NT NALPHA NAMP).

    ngspice draws a value every NT, white of rms NA plus a 1/f^alpha sequence that filters white
    noise of rms NAMP by (1 - z^-1)^(-alpha/2), and joins the values with straight lines. The
    lines give the factor sinc^4 of f NT. At f NT << 1 the 1/f part is NAMP^2/(pi f) for alpha = 1.
    """
    na_v = float(_finite("NA", na_v))
    nt_s = _positive("NT", nt_s)
    namp_v = float(_finite("NAMP", namp_v))

    def density(f_hz):
        f_hz = np.asarray(f_hz, dtype=float)
        steps = np.abs(2 * np.sin(np.pi * f_hz * nt_s)) ** alpha
        return 2 * nt_s * (na_v ** 2 + namp_v ** 2 / steps) * np.sinc(f_hz * nt_s) ** 4

    return density


def trrandom_density(sigma_v, ts_s):
    """One-sided density, in V^2/Hz, of ngspice's trrandom(2 TS 0 SIGMA 0): a Gaussian value of
    rms SIGMA held for each TS, so white 2 SIGMA^2 TS shaped by the hold's sinc^2 of f TS.
    """
    sigma_v = float(_finite("SIGMA", sigma_v))
    ts_s = _positive("TS", ts_s)

    def density(f_hz):
        f_hz = np.asarray(f_hz, dtype=float)
        return 2 * ts_s * sigma_v ** 2 * np.sinc(f_hz * ts_s) ** 2

    return density


# Discrete-time model of the appendix's operation

def source_record(density, ts_s, periods, points, band_hz, rng):
    """A record of `periods` sampling periods, `points` a period, of a Gaussian source.

    Every bin of the record's transform from 1/(record length) to band_hz gets an independent
    complex amplitude of power density(f) df and every other bin none, so the source is
    band-limited and periodic over the record.
    """
    count = periods * points
    step_s = ts_s / points
    f_hz = np.fft.rfftfreq(count, step_s)
    df_hz = 1.0 / (count * step_s)
    inside = (f_hz >= df_hz) & (f_hz <= band_hz)
    sigma_v = np.zeros_like(f_hz)
    sigma_v[inside] = np.sqrt(density(f_hz[inside]) * df_hz)
    # a bin of amplitude A is A cos + B sin in time, of power sigma^2 when A, B have sigma^2 / 1
    amplitude = (rng.standard_normal(f_hz.size) + 1j * rng.standard_normal(f_hz.size))
    spectrum = 0.5 * count * sigma_v * amplitude
    return np.fft.irfft(spectrum, count)


def double_sample(source, points):
    """y = s - s_h(t - Ts/2) of a record with `points` a period (a multiple of 4) and a sample at 0.

    Returns y at the odd grid points, points/2 a period. The edges of the hold and of its delay
    fall on even points, so every odd point lies inside a hold, and the ages of the held sample
    it sees run symmetrically about Ts. Reading y on the edges would shorten the mean age by half a
    grid step and bias H low by 1/points at low frequency. The record wraps around.
    """
    if points % 4:
        raise DcsError(f"{points} points a period is not a multiple of 4")
    index = np.arange(1, source.size, 2)
    period = (index - points // 2) // points
    return source[index] - source[(period * points) % source.size]
