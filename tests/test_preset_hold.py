# ============================================================================
# test_preset_hold.py  --  settling times of the power-up lines
# ============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ilot import waves

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("preset_hold", ROOT / "benches" / "preset_hold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


preset_hold = load_bench()
TAU = 300e-9


def exponential(start=-0.5, stop=5e-6, step=1e-9):
    t = np.arange(0.0, stop, step)
    return t, start * np.exp(-t / TAU)


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

def test_exponential_known_answer():
    t, v = exponential()
    # 0.5 V down to 1 mV takes tau ln(500)
    assert waves.settle_time(t, v, 1e-3) == pytest.approx(TAU * np.log(500), rel=1e-3)


def test_tolerance_and_final_are_honoured():
    t, v = exponential()
    assert waves.settle_time(t, v, 2e-3) == pytest.approx(TAU * np.log(250), rel=1e-3)
    assert waves.settle_time(t, v + 0.6, 1e-3, final=0.6) == pytest.approx(TAU * np.log(500), rel=1e-3)


def test_last_exit_counts_after_an_overshoot():
    t = np.linspace(0.0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, -0.1, 0.0)
    v[(t > 0.6e-6) & (t < 0.7e-6)] = 0.01
    settled = waves.settle_time(t, v, 1e-3)
    assert 0.7e-6 <= settled <= 0.701e-6


def test_a_line_inside_the_band_settles_at_once():
    t = np.linspace(0.0, 1e-6, 11)
    assert waves.settle_time(t, np.full_like(t, 1e-4), 1e-3) == 0.0


@pytest.mark.parametrize("time, value, tolerance", [
    ([0.0, 1.0, 2.0], [0.5, 0.1, 0.01], 1e-3),             # ends outside the band
    ([0.0, 1.0, 2.0], [0.5, np.nan, 0.0], 1e-3),           # garbled sample
    ([0.0, 2.0, 1.0], [0.5, 0.1, 0.0], 1e-3),              # time does not rise
    ([0.0, 1.0], [0.5, 0.1, 0.0], 1e-3),                   # unequal lengths
    ([0.0, 1.0, 2.0], [0.5, 0.1, 0.0], 0.0),               # no band
])
def test_bad_input_fails(time, value, tolerance):
    with pytest.raises(waves.WaveError):
        waves.settle_time(time, value, tolerance)


# ----------------------------------------------------------------------------
# Lines of the bench
# ----------------------------------------------------------------------------

def wave_of(taus, stop=5e-6):
    t = np.arange(0.0, stop, 1e-9)
    wave = {"time": t}
    for name, tau in taus.items():
        wave[name] = -0.5 * np.exp(-t / tau)
    return wave


def test_settle_times_start_at_the_ramp_end():
    wave = wave_of({"vcn": TAU, "nz": 2 * TAU})
    times = preset_hold.settle_times(wave, 1e-3, start=100e-9, lines=("vcn", "nz"))
    assert times["vcn"] == pytest.approx(TAU * np.log(500) - 100e-9, rel=1e-3)
    assert times["nz"] == pytest.approx(2 * TAU * np.log(500) - 100e-9, rel=1e-3)


@pytest.mark.parametrize("order", [("vcn", "nz"), ("nz", "vcn")])
def test_slowest_line_in_either_order(order):
    times = {"vcn": 1.7e-6, "nz": 2.1e-6}
    times = {name: times[name] for name in order}
    assert preset_hold.slowest(times) == 2.1e-6


def test_missing_line_fails():
    wave = wave_of({"vcn": TAU})
    with pytest.raises(waves.WaveError):
        preset_hold.settle_times(wave, lines=("vcn", "nz"))


def test_empty_record_fails():
    with pytest.raises(waves.WaveError):
        preset_hold.slowest({})


def test_bench_reads_its_record(tmp_path, monkeypatch, capsys):
    wave = wave_of({name: TAU for name in preset_hold.LINES})
    wave["vcn"] = -0.5 * np.exp(-wave["time"] / (2 * TAU))
    columns = ("time",) + preset_hold.LINES
    rows = np.column_stack([wave[name] for name in columns])
    path = tmp_path / "preset_hold.txt"
    np.savetxt(path, rows, header=" ".join(columns), comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    preset_hold.main()
    out = capsys.readouterr().out
    expected = (2 * TAU * np.log(500) - preset_hold.RAMP_END) * 1e9
    assert f"preset_hold_ns = {expected:.1f}" in out
