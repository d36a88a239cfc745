# ============================================================================
# noise.py  --  ring and pump noise, jitter generation estimate
# ============================================================================
import math

import numpy as np

from .transfer import TRANSITION_DENSITY

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)


class NoiseError(ValueError):
    pass


def _spectrum(frequency, density, name):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError(f"{name}: frequency and density must be flat lists of equal length, two or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{name}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{name}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"{name}: negative density")
    return frequency, density


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def integrate(frequency, psd, low=BAND[0], high=BAND[1], points_per_decade=200):
    """Integral of a one-sided power spectral density from low to high.

    The spectrum is interpolated as a power law between its points, so a
    coarse .noise sweep of a 1/f^2 spectrum integrates exactly. The band
    must lie inside the points given.
    """
    frequency, psd = _spectrum(frequency, psd, "spectrum")
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz is not covered by {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(psd <= 0):
        raise NoiseError("a power-law spectrum needs densities above zero")
    count = max(int(math.log10(high / low) * points_per_decade), 8) + 1
    grid = np.logspace(math.log10(low), math.log10(high), count)
    log_psd = np.interp(np.log(grid), np.log(frequency), np.log(psd))
    values = np.exp(log_psd)

    # exact integral of a power law on each interval
    exponent = np.diff(log_psd) / np.diff(np.log(grid))
    x0, x1 = grid[:-1], grid[1:]
    y0 = values[:-1]
    flat = np.abs(exponent + 1) < 1e-9
    power = np.where(flat, 0.0, exponent + 1)
    safe = np.where(flat, 1.0, power)
    pieces = np.where(flat, y0 * x0 * np.log(x1 / x0), y0 * x0 / safe * ((x1 / x0) ** power - 1))
    return float(np.sum(pieces))


def white_level(frequency, density, low, high):
    """Median of a noise density between low and high, where it is flat."""
    frequency, density = _spectrum(frequency, density, "density")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"fewer than three points between {low:g} and {high:g} Hz")
    return float(np.median(density[inside]))


def thermal_noise_ratio(density, resistance, temp_c):
    """Measured voltage noise density of a resistor over sqrt(4kTR)."""
    for name, value in (("density", density), ("resistance", resistance)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} {value!r}")
    if not (math.isfinite(temp_c) and temp_c > -273.15):
        raise NoiseError(f"temperature {temp_c!r}")
    return density / math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------
# The ring's noise is an estimate from the delay stage's .noise, because
# ngspice has no periodic noise analysis. White current noise of one-sided
# density i^2 on the stage's differential output, whose capacitance is C,
# integrates over one stage delay td before the output crossing to a voltage
# variance (i^2 / 2) td / C^2, which the differential slew S turns into a
# timing variance per crossing of (i^2 / 2) td / (C S)^2. A ring of N stages
# makes 2N independent crossings a period, so the timing error is a random
# walk, sigma^2 = kappa^2 t, with kappa^2 = 2N sigma_stage^2 f0, the measure
# of jitter in A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and Phase
# Noise in Ring Oscillators", IEEE Journal of Solid-State Circuits, vol. 34,
# no. 6, June 1999, section II (measures of jitter and phase noise). The
# walk's one-sided phase spectrum is S_phi(f) = 2 kappa^2 f0^2 / f^2, that is
# L(f) = kappa^2 f0^2 / f^2. Flicker noise of the ring is left out.

def stage_timing_variance(current_density, delay, capacitance, slew):
    """Timing variance in s^2 that one stage adds at each output crossing."""
    for name, value in (("current density", current_density), ("delay", delay),
                        ("capacitance", capacitance), ("slew", slew)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} {value!r}")
    return (current_density ** 2 / 2) * delay / (capacitance * slew) ** 2


def ring_kappa_squared(stage_variance, stages, f0):
    if not (math.isfinite(stage_variance) and stage_variance > 0):
        raise NoiseError(f"stage variance {stage_variance!r}")
    if stages < 1 or not (math.isfinite(f0) and f0 > 0):
        raise NoiseError(f"{stages} stages at {f0!r} Hz")
    return 2 * stages * stage_variance * f0


def ring_phase_psd(frequency, kappa_squared, f0):
    """One-sided phase noise S_phi(f) = 2 L(f) of the free ring, in rad^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return 2 * kappa_squared * f0 ** 2 / frequency ** 2


# ----------------------------------------------------------------------------
# Pump noise
# ----------------------------------------------------------------------------

def pump_current_psd(up, down, idle, density=TRANSITION_DENSITY):
    """Time average of the pump's output current noise at lock, in A^2/Hz.

    At lock a Hogge detector holds UP and DN each for half a UI per data
    transition, so each source reaches VCTRL for density / 2 of the time and
    neither for the rest. The loop is far slower than a bit, so the average
    of the three static spectra stands for the cyclostationary noise.
    """
    up, down, idle = (np.asarray(x, dtype=float) for x in (up, down, idle))
    if not (up.shape == down.shape == idle.shape) or up.ndim != 1:
        raise NoiseError("the three pump spectra must be flat lists of equal length")
    if not 0 < density <= 1:
        raise NoiseError(f"transition density {density!r}")
    for spectrum in (up, down, idle):
        if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise NoiseError("a pump spectrum is negative or not finite")
    return density / 2 * (up + down) + (1 - density) * idle


# ----------------------------------------------------------------------------
# Jitter generation
# ----------------------------------------------------------------------------

def generation_ui(loop, frequency, ring_psd, pump_psd, low=BAND[0], high=BAND[1]):
    """RMS jitter of the recovered clock with clean data, in UI.

    The ring's phase noise is shaped by 1 - H and the pump's current noise,
    referred to the input through Kpd, by H. Returns the total and the two
    parts, each in UI rms.
    """
    frequency, ring_psd = _spectrum(frequency, ring_psd, "ring")
    _, pump_psd = _spectrum(frequency, pump_psd, "pump")
    ring_out = ring_psd * np.abs(loop.error_transfer(frequency)) ** 2
    pump_out = pump_psd / loop.kpd ** 2 * np.abs(loop.transfer(frequency)) ** 2
    ring_part = math.sqrt(integrate(frequency, ring_out, low, high)) / (2 * math.pi)
    pump_part = math.sqrt(integrate(frequency, pump_out, low, high)) / (2 * math.pi)
    return math.hypot(ring_part, pump_part), ring_part, pump_part
