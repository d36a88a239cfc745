# ============================================================================
# test_waves.py  --  crossings, frequency and wrdata reading
# ============================================================================
import numpy as np
import pytest

from ilot import waves


def sine(freq, phase=0.0, stop=20e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * freq * t + phase)


def test_rising_and_falling_crossings_of_a_sine():
    t, v = sine(1.25e9)
    rise = waves.crossings(t, v, 0.0, "rise")
    fall = waves.crossings(t, v, 0.0, "fall")
    # sin rises through zero at k*T and falls at (k+1/2)*T
    assert rise[0] == pytest.approx(800e-12, abs=0.01e-12)
    assert fall[0] == pytest.approx(400e-12, abs=0.01e-12)


def test_crossing_level_is_honoured():
    t = np.linspace(0, 1e-9, 1001)
    v = t / 1e-9
    assert waves.crossings(t, v, 0.25, "rise")[0] == pytest.approx(0.25e-9, rel=1e-9)
    assert waves.crossings(t, -v, -0.75, "fall")[0] == pytest.approx(0.75e-9, rel=1e-9)


def test_frequency_known_answer():
    t, v = sine(1.2513e9)
    assert waves.frequency(t, v, 2e-9, 19e-9) == pytest.approx(1.2513e9, rel=2e-6)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(waves.WaveError):
        waves.frequency(t, np.zeros_like(t), 0, 1e-9)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10e-9, 101)
    assert waves.window_mean(t, t * 1e9, 2e-9, 4e-9) == pytest.approx(3.0)
    with pytest.raises(waves.WaveError):
        waves.window_mean(t, t, 2e-9, 11e-9)


def test_unsorted_time_fails():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 2, 1], [0, 1, -1])


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = waves.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == 4


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1 2\n", " time v(a)\n 0 nan\n", " time v(a)\n 0 x\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(OSError):
        waves.read_wrdata(tmp_path / "none.txt")


def test_hysteresis_ignores_small_ripple():
    t = np.arange(0.0, 20e-9, 1e-12)
    ripple = 0.01 * np.sin(2 * np.pi * 9e9 * t)
    swing = np.sin(2 * np.pi * 1e9 * t)
    assert waves.crossings(t, ripple, 0.0, "rise", 0.05).size == 0
    noisy = swing + ripple
    edges = waves.crossings(t, noisy, 0.0, "rise", 0.1)
    assert np.allclose(np.diff(edges), 1e-9, atol=5e-12)
    both = waves.crossings(t, noisy, 0.0, "both", 0.1)
    assert both.size == 2 * edges.size or both.size == 2 * edges.size + 1
