# ============================================================================
# test_model_noise.py  --  spectra, ring and pump noise, jitter generation
# ============================================================================
import math

import numpy as np
import pytest

from model import noise

D = 64 / 127


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_integral_of_a_power_law_from_coarse_points():
    frequency = np.logspace(3, 9, 7)
    value = noise.integrate(frequency, 4.0 / frequency ** 2, 1e4, 1e8)
    assert value == pytest.approx(4.0 * (1 / 1e4 - 1 / 1e8), rel=1e-9)


def test_integral_of_a_flat_spectrum():
    frequency = np.array([1e3, 1e6, 1e9])
    assert noise.integrate(frequency, np.full(3, 2e-20), 1e4, 1e8) == pytest.approx(2e-20 * (1e8 - 1e4), rel=1e-9)


def test_integral_of_one_over_f():
    frequency = np.logspace(3, 9, 13)
    assert noise.integrate(frequency, 1e-10 / frequency, 1e4, 1e8) == pytest.approx(1e-10 * math.log(1e4), rel=1e-9)


@pytest.mark.parametrize("frequency, psd, band", [
    (np.logspace(5, 9, 5), np.ones(5), (1e4, 1e8)),
    (np.logspace(3, 9, 7), np.ones(6), (1e4, 1e8)),
    (np.logspace(3, 9, 7), np.array([1, 1, -1, 1, 1, 1, 1.0]), (1e4, 1e8)),
    (np.logspace(3, 9, 7), np.array([1, 1, np.nan, 1, 1, 1, 1.0]), (1e4, 1e8)),
    (np.logspace(9, 3, 7), np.ones(7), (1e4, 1e8)),
    (np.logspace(3, 9, 7), np.ones(7), (1e8, 1e4)),
])
def test_integral_refuses_garbled_input(frequency, psd, band):
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, psd, *band)


def test_white_level_ignores_the_flicker_end():
    frequency = np.logspace(6, 10, 41)
    density = 5e-12 * np.sqrt(1 + 1e7 / frequency)
    assert noise.white_level(frequency, density, 1e8, 1e9) == pytest.approx(5e-12, rel=0.05)
    with pytest.raises(noise.NoiseError):
        noise.white_level(frequency, density, 2e10, 3e10)


def test_thermal_noise_ratio():
    k, t, r = 1.380649e-23, 300.0, 750.0
    density = math.sqrt(4 * k * t * r)
    assert noise.thermal_noise_ratio(density, r, t - 273.15) == pytest.approx(1.0, rel=1e-9)
    assert noise.thermal_noise_ratio(2 * density, r, t - 273.15) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.thermal_noise_ratio(0.0, r, 27)
    with pytest.raises(noise.NoiseError):
        noise.thermal_noise_ratio(density, r, float("nan"))


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def test_stage_timing_variance():
    # 5 pA/rtHz for 100 ps on 100 fF slewing at 8 V/ns
    variance = noise.stage_timing_variance(5e-12, 100e-12, 100e-15, 8e9)
    assert variance == pytest.approx((25e-24 / 2) * 100e-12 / (100e-15 * 8e9) ** 2, rel=1e-12)
    assert noise.stage_timing_variance(10e-12, 100e-12, 100e-15, 8e9) == pytest.approx(4 * variance, rel=1e-12)
    assert noise.stage_timing_variance(5e-12, 100e-12, 100e-15, 16e9) == pytest.approx(variance / 4, rel=1e-12)


@pytest.mark.parametrize("values", [(0.0, 1e-10, 1e-13, 1e9), (1e-12, -1e-10, 1e-13, 1e9),
                                    (1e-12, 1e-10, 1e-13, float("nan"))])
def test_stage_timing_variance_refuses_bad_input(values):
    with pytest.raises(noise.NoiseError):
        noise.stage_timing_variance(*values)


def test_ring_phase_noise_of_a_random_walk():
    # a timing walk of known kappa, sampled and transformed, against S_phi = 2 kappa^2 f0^2 / f^2
    f0, kappa_squared, rate, length = 1.25e9, 6.25e-16, 1e9, 2 ** 14
    generator = np.random.default_rng(7)
    window = np.hanning(length)
    psd = np.zeros(length // 2 + 1)
    for _ in range(60):
        walk = np.cumsum(generator.normal(0.0, math.sqrt(kappa_squared / rate), length))
        phase = 2 * math.pi * f0 * (walk - walk.mean())
        psd += 2 * np.abs(np.fft.rfft(phase * window)) ** 2 / (rate * np.sum(window ** 2))
    psd /= 60
    frequency = np.fft.rfftfreq(length, 1 / rate)
    for offset in (3e6, 10e6):
        index = int(np.argmin(np.abs(frequency - offset)))
        measured = psd[index - 4:index + 5].mean()
        assert measured == pytest.approx(noise.ring_phase_psd(offset, kappa_squared, f0), rel=0.15)


def test_ring_kappa_counts_two_crossings_a_stage():
    assert noise.ring_kappa_squared(1e-28, 4, 1.25e9) == pytest.approx(8 * 1e-28 * 1.25e9, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.ring_kappa_squared(1e-28, 0, 1.25e9)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

def test_pump_psd_weights_each_state_by_its_time():
    up, down, idle = np.array([4.0]), np.array([2.0]), np.array([1.0])
    assert noise.pump_current_psd(up, down, idle)[0] == pytest.approx(D / 2 * 6 + (1 - D), rel=1e-12)
    assert noise.pump_current_psd(up, 0 * down, 0 * idle)[0] == pytest.approx(D / 2 * 4, rel=1e-12)
    assert noise.pump_current_psd(0 * up, 0 * down, idle)[0] == pytest.approx(1 - D, rel=1e-12)


@pytest.mark.parametrize("spectra", [(np.ones(3), np.ones(2), np.ones(3)), (np.ones(3), -np.ones(3), np.ones(3)),
                                     (np.ones(3), np.ones(3), np.full(3, np.nan))])
def test_pump_psd_refuses_bad_spectra(spectra):
    with pytest.raises(noise.NoiseError):
        noise.pump_current_psd(*spectra)


# ----------------------------------------------------------------------------
# Jitter generation
# ----------------------------------------------------------------------------

class FirstOrder:
    """H = 1 / (1 + s / wc), whose shaped integrals have closed forms."""

    def __init__(self, corner, kpd):
        self.corner = corner
        self.kpd = kpd

    def transfer(self, frequency):
        return 1 / (1 + 1j * np.asarray(frequency) / self.corner)

    def error_transfer(self, frequency):
        return 1 - self.transfer(frequency)


GRID = np.logspace(4, 8, 2001)


def test_ring_noise_is_high_passed():
    loop = FirstOrder(5e6, 1e-6)
    scale = 2e3
    total, ring, pump = noise.generation_ui(loop, GRID, scale / GRID ** 2, np.zeros(GRID.size) + 1e-60)
    expected = scale / loop.corner * (math.atan(1e8 / loop.corner) - math.atan(1e4 / loop.corner))
    assert ring == pytest.approx(math.sqrt(expected) / (2 * math.pi), rel=1e-4)
    assert total == pytest.approx(ring, rel=1e-6)


def test_pump_noise_is_low_passed_through_kpd():
    loop = FirstOrder(5e6, 3e-6)
    level = 1e-22
    total, ring, pump = noise.generation_ui(loop, GRID, np.zeros(GRID.size) + 1e-60, np.full(GRID.size, level))
    expected = level / loop.kpd ** 2 * loop.corner * (math.atan(1e8 / loop.corner) - math.atan(1e4 / loop.corner))
    assert pump == pytest.approx(math.sqrt(expected) / (2 * math.pi), rel=1e-4)
    doubled = noise.generation_ui(FirstOrder(5e6, 6e-6), GRID, np.zeros(GRID.size) + 1e-60, np.full(GRID.size, level))
    assert doubled[2] == pytest.approx(pump / 2, rel=1e-6)


def test_generation_refuses_mismatched_spectra():
    with pytest.raises(noise.NoiseError):
        noise.generation_ui(FirstOrder(5e6, 1e-6), GRID, 1 / GRID ** 2, np.ones(GRID.size - 1))
