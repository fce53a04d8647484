import numpy as np

from .frequency import MeasureError, edges

# SETTLING AFTER A KICK
# The ring's nodes recover within a cycle, and VRING within about three of its 8 ns time constants,
# so each kick's shift is read over the last ring cycle before the next kick.
WINDOW_CYCLES = 1.2


def crossings(t, v, threshold):
    """Rising and falling crossings together, in time order."""
    both = np.concatenate([edges(t, v, threshold, rising=True), edges(t, v, threshold, rising=False)])
    return np.sort(both)


def kick_shifts(reference, kicked, kick_times, period):
    """Time shift that each kick adds, from the crossings of a kicked run against the reference run.

    reference and kicked hold one array of crossing times per probed node, in the same order. The
    offset of the kicked run is averaged over the crossings of every node in the last
    WINDOW_CYCLES before each kick; a kick's shift is the offset before the next kick less the
    offset before its own."""
    if len(reference) != len(kicked) or not reference:
        raise MeasureError("the kicked run and the reference run probe different nodes")
    ref_all, offset_all = [], []
    for ref, kick in zip(reference, kicked):
        ref, kick = np.asarray(ref, float), np.asarray(kick, float)
        if len(ref) < 4 or abs(len(ref) - len(kick)) > 1:
            raise MeasureError(f"{len(ref)} reference crossings against {len(kick)} kicked ones")
        n = min(len(ref), len(kick))
        ref_all.append(ref[:n])
        offset_all.append(kick[:n] - ref[:n])
    ref_all, offset_all = np.concatenate(ref_all), np.concatenate(offset_all)
    if np.any(np.abs(offset_all) > period / 4):
        raise MeasureError("a kicked run moved by more than a quarter period: the kicks are not small")

    def offset_before(t_end):
        w = (ref_all < t_end) & (ref_all >= t_end - WINDOW_CYCLES * period)
        if w.sum() < 2:
            raise MeasureError(f"no crossings in the window before {t_end:.4e} s")
        return float(np.mean(offset_all[w]))

    kick_times = np.asarray(kick_times, float)
    if len(kick_times) < 2 or np.any(np.diff(kick_times) < 2 * WINDOW_CYCLES * period):
        raise MeasureError("kicks must be at least two windows apart")
    ends = np.append(kick_times, kick_times[-1] + np.median(np.diff(kick_times)))
    if ends[-1] > ref_all.max():
        raise MeasureError("the run ends before the last kick has settled")
    before = np.array([offset_before(t) for t in ends])
    return np.diff(before)


def kick_phases(reference_rising, kick_times):
    """Phase of each kick in the cycle (0 to 1), from the reference run's last rising edge before it."""
    rise = np.asarray(reference_rising, float)
    if len(rise) < 3:
        raise MeasureError("too few rising edges to give the phase of a kick")
    period = float(np.median(np.diff(rise)))
    phases = []
    for t in kick_times:
        earlier = rise[rise <= t]
        if not len(earlier):
            raise MeasureError("a kick before the first rising edge")
        phases.append(((t - earlier[-1]) / period) % 1.0)
    return np.array(phases), period


def periodic_interp(phases, values, at):
    """Values sampled at phases in [0, 1), interpolated linearly around the cycle at the phases `at`."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    order = np.argsort(phases)
    p, v = phases[order], values[order]
    p = np.concatenate([p - 1, p, p + 1])
    v = np.concatenate([v, v, v])
    return np.interp(np.asarray(at, float) % 1.0, p, v)


def _check_spectrum(freq, density):
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 4:
        raise MeasureError("a spectrum needs matching frequency and density arrays of four points or more")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(freq <= 0):
        raise MeasureError("a spectrum holds a negative, zero-frequency or non-finite point")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("a spectrum's frequencies must rise")
    return freq, density


def _density_on(freq, density, grid):
    """Log-log interpolation of a one-sided density onto grid, held flat beyond its ends."""
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(floor)))


def loop_highpass(freq, bandwidth):
    """The frequency-locked loop corrects the ring's frequency below its bandwidth (first order)."""
    if bandwidth is None or bandwidth <= 0:
        return np.ones_like(np.asarray(freq, float))
    f = np.asarray(freq, float)
    return f ** 2 / (f ** 2 + bandwidth ** 2)


def held_white(freq, variance, sample_rate):
    """One-sided density (1/Hz) of a white sequence of the given variance, each sample held for one
    period of sample_rate: 2*variance/sample_rate*sinc^2(f/sample_rate)."""
    if variance < 0 or sample_rate <= 0:
        raise MeasureError("a sampled source needs a variance of zero or more and a positive rate")
    f = np.asarray(freq, float)
    return 2 * variance / sample_rate * np.sinc(f / sample_rate) ** 2


def sampled_loop(freq, loop_gain, ki, a, sample_rate):
    """Gains of the locked loop at freq, with loop_gain its sampled L(z) there at z = exp(j 2 pi f/fs).

    Returns the power gains to the output frequency from the ring's own rate and from a rate referred
    to V_H, and the complex gain of the FVC's sharing pole, (1 - a)/(z - a). The OTA integrates V_H
    continuously, so a source on V_H reaches the ring through K_I fs/(j 2 pi f). Below fs/2 the loop
    corrects by 1/(1 + L), and from fs/2 up its correction is left out."""
    if sample_rate <= 0 or ki <= 0 or not 0 <= a < 1:
        raise MeasureError("a sampled loop needs a positive rate and K_I, and a pole a in [0, 1)")
    f = np.asarray(freq, float)
    lg = np.asarray(loop_gain, complex)
    if lg.shape != f.shape or not np.all(np.isfinite(lg)):
        raise MeasureError("the loop gain must be finite at every frequency of the spectrum")
    correction = np.where(f < sample_rate / 2, 1 / (1 + lg), 1.0)
    ring = np.abs(correction) ** 2
    on_vh = np.abs(ki * sample_rate / (2j * np.pi * f) * correction) ** 2
    pole = (1 - a) / (np.exp(2j * np.pi * f / sample_rate) - a)
    return ring, on_vh, pole


def locked_jitter(freq, sources, period):
    """Period jitter of independent sources, each already shaped by its path through the loop: the
    whole, each source's share and the density of the whole."""
    if not sources:
        raise MeasureError("the locked loop's jitter needs its sources")
    shares = {name: period_jitter(freq, s, period) for name, s in sources.items()}
    whole = float(np.sqrt(sum(v ** 2 for v in shares.values())))
    density = sum(np.asarray(s, float) for s in sources.values())
    return whole, shares, density


def period_jitter(freq, rate_density, period, bandwidth=None, points=200000):
    """RMS period jitter from the one-sided density of the timing rate dx/dt (1/Hz).

    sigma_T^2 = integral of S(f) |H_loop(f)|^2 sin^2(pi f T) / (pi f)^2 df over the spectrum's span,
    the density held flat past its top and the loop's high-pass applied with the given bandwidth."""
    freq, rate_density = _check_spectrum(freq, rate_density)
    if period <= 0:
        raise MeasureError("the period must be positive")
    grid = np.geomspace(freq[0], freq[-1], points)
    s = _density_on(freq, rate_density, grid) * loop_highpass(grid, bandwidth)
    integrand = s * np.sin(np.pi * grid * period) ** 2 / (np.pi * grid) ** 2
    var = np.trapezoid(integrand, grid)
    # white tail past the top, where sin^2 averages 1/2
    var += s[-1] / (2 * np.pi ** 2 * grid[-1])
    return float(np.sqrt(var))


def phase_noise_dbc(freq, rate_density, f_carrier, bandwidth=None):
    """L(f) in dBc/Hz: S_phi = (f0/f)^2 S(f), L = S_phi/2."""
    freq, rate_density = _check_spectrum(freq, rate_density)
    s_phi = (f_carrier / freq) ** 2 * rate_density * loop_highpass(freq, bandwidth)
    return 10 * np.log10(np.maximum(s_phi / 2, 1e-300))
