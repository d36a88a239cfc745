# ============================================================================
# test_detector.py  --  detector measurements and the pd_phase script
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ilot import detector, prbs, waves

UI = 800e-12
START = 4e-9
SWING = 0.3
TIME = np.arange(0.0, 12e-9 + 1e-15, 2e-12)
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "pd_phase.py"


def toggled(toggles, first=-SWING, ramp=20e-12, time=TIME):
    """Differential wave that starts at first and changes sign at each toggle."""
    points, values, level = [time[0]], [first], first
    for moment in sorted(toggles):
        points += [moment - ramp / 2, moment + ramp / 2]
        values += [level, -level]
        level = -level
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def pulses(starts, width):
    return toggled([t for start in starts for t in (start, start + width)])


# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------
def test_up_and_dn_widths_known_answer():
    data_edges = 4.5e-9 + np.arange(8) * UI
    up = detector.pulse_widths(TIME, pulses(data_edges, 300e-12), START)
    dn = detector.pulse_widths(TIME, pulses(data_edges + 350e-12, 400e-12), START)
    assert up.size == dn.size == 8
    assert np.allclose(up, 300e-12, atol=0.01e-12)
    assert np.allclose(dn, 400e-12, atol=0.01e-12)


def test_inverted_wave_gives_the_gaps():
    wave = pulses(4.5e-9 + np.arange(8) * UI, 300e-12)
    gaps = detector.pulse_widths(TIME, -wave, START)
    assert np.allclose(gaps, 500e-12, atol=0.01e-12)


def test_pulses_cut_by_start_or_end_are_left_out():
    wave = pulses([3.9e-9, 5e-9, 11.9e-9], 300e-12)
    widths = detector.pulse_widths(TIME, wave, START)
    assert widths == pytest.approx([300e-12], abs=0.01e-12)


def test_no_pulse_fails():
    with pytest.raises(detector.DetectorError):
        detector.pulse_widths(TIME, np.full_like(TIME, -SWING), START)
    with pytest.raises(detector.DetectorError):
        detector.pulse_widths(TIME, toggled([6e-9]), START)


# ----------------------------------------------------------------------------
# Data to clock and retiming
# ----------------------------------------------------------------------------
def test_data_to_clock_takes_the_next_sampling_edge():
    sampling = np.arange(1, 10) * UI
    data = np.array([2 * UI - 250e-12, 5 * UI - 600e-12, 8 * UI])
    delays = detector.data_to_clock(data, sampling)
    assert delays == pytest.approx([250e-12, 600e-12, UI])
    assert detector.data_to_clock(data, sampling[::-1]) == pytest.approx(delays)


def test_data_after_the_last_sampling_edge_fails():
    with pytest.raises(detector.DetectorError):
        detector.data_to_clock([5e-9], [1e-9, 2e-9])


def bit_wave(bits, offset):
    change = np.nonzero(np.diff(bits))[0] + 1
    first = SWING if bits[0] else -SWING
    return toggled(offset + change * UI, first)


def test_retiming_known_errors():
    bits = prbs.prbs7(14)
    data = bit_wave(bits, 0.0)
    sampling = (np.arange(14) + 0.5) * UI
    good = bit_wave(bits, 0.5 * UI + 130e-12)
    checks, errors = detector.retime_errors(TIME, data, good, sampling, UI / 2, 0.05)
    assert (checks, errors) == (14, 0)
    assert detector.retime_errors(TIME, data, -good, sampling, UI / 2, 0.05) == (14, 14)
    flipped = bits.copy()
    flipped[6] ^= 1
    bad = bit_wave(flipped, 0.5 * UI + 130e-12)
    assert detector.retime_errors(TIME, data, bad, sampling, UI / 2, 0.05) == (14, 1)


def test_retiming_skips_data_in_transition():
    bits = np.array([0, 1] * 7)
    data = bit_wave(bits, 0.0)
    sampling = np.array([0.5, 1.0, 2.5, 3.0]) * UI
    output = bit_wave(bits, 0.5 * UI + 130e-12)
    assert detector.retime_errors(TIME, data, output, sampling, UI / 2, 0.05) == (2, 0)
    with pytest.raises(detector.DetectorError):
        detector.retime_errors(TIME, data, output, [UI, 2 * UI], UI / 2, 0.05)


# ----------------------------------------------------------------------------
# Cause to response and latch delays
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("responses", [[1.1e-9, 1.15e-9, 2.04e-9], [2.04e-9, 1.15e-9, 1.1e-9]])
def test_response_is_the_first_in_the_window(responses):
    delays = detector.response_delays([1e-9, 2e-9], responses, 200e-12)
    assert delays == pytest.approx([100e-12, 40e-12])


def test_response_lead_and_window():
    causes = [1e-9, 2e-9, 3e-9]
    responses = [0.99e-9, 1.97e-9, 3.25e-9]
    assert detector.response_delays(causes, responses, 200e-12, 20e-12) == pytest.approx([-10e-12])
    assert detector.response_delays(causes, responses, 300e-12, 20e-12) == pytest.approx([-10e-12, 250e-12])
    with pytest.raises(detector.DetectorError):
        detector.response_delays(causes, responses, 200e-12)


@pytest.mark.parametrize("clock", [[1.0e-9, 1.8e-9, 2.6e-9], [2.6e-9, 1.8e-9, 1.0e-9]])
def test_latch_delay_from_the_last_clock_edge_before(clock):
    delays = detector.latch_delays(clock, [1.93e-9, 2.75e-9, 0.5e-9])
    assert delays == pytest.approx([130e-12, 150e-12])


def test_latch_without_clock_before_fails():
    with pytest.raises(detector.DetectorError):
        detector.latch_delays([2e-9], [1e-9, 1.5e-9])


# ----------------------------------------------------------------------------
# High time and supply current
# ----------------------------------------------------------------------------
def test_high_time_known_answer():
    wave = pulses(4.5e-9 + np.arange(8) * UI, 300e-12)
    assert detector.high_time(TIME, wave, START, 10.8e-9) == pytest.approx(8 * 300e-12, abs=0.01e-12)
    assert detector.high_time(TIME, -wave, START, 10.8e-9) == pytest.approx(6.8e-9 - 8 * 300e-12, abs=0.01e-12)


def test_high_time_inside_a_pulse():
    wave = pulses([5e-9], 1e-9)
    assert detector.high_time(TIME, wave, 5.2e-9, 5.6e-9) == pytest.approx(400e-12)
    with pytest.raises(waves.WaveError):
        detector.high_time(TIME, wave, START, 13e-9)


def test_supply_current_over_whole_periods():
    current = np.where(TIME < START, -5e-3, -2.9e-3)
    stop = detector.whole_periods(START, 11.9e-9, UI)
    assert stop == pytest.approx(START + 9 * UI)
    assert detector.whole_periods(START, 24.8e-9, UI) == pytest.approx(24.8e-9)
    assert detector.supply_current(TIME, current, START, stop) == pytest.approx(2.9e-3)
    with pytest.raises(waves.WaveError):
        detector.whole_periods(START, START + 0.5 * UI, UI)


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------
PHASES = np.arange(0.0, 800.0, 50.0)


def test_lock_point_known_crossing():
    up = 745.0 - PHASES
    dn = np.full_like(PHASES, 420.0)
    assert detector.lock_point(PHASES, up, dn, 200.0) == pytest.approx(325.0)
    assert detector.at_phase(PHASES, up, 325.0) == pytest.approx(420.0)


def test_lock_point_needs_up_falling_through_dn():
    up = 745.0 - PHASES
    dn = np.full_like(PHASES, 420.0)
    with pytest.raises(detector.DetectorError):
        detector.lock_point(PHASES, dn, up, 200.0)


def test_lock_point_takes_the_first_crossing_and_skips_a_slip():
    dn = np.full_like(PHASES, 400.0)
    up = np.array([450, 350, 500, 300, 450, 420, 380, 360, 340, 320, 300, 280, 260, 240, 220, 900.0])
    assert detector.lock_point(PHASES, up, dn, 200.0) == pytest.approx(25.0)
    up[1] = 150.0
    assert detector.lock_point(PHASES, up, dn, 200.0) == pytest.approx(275.0)


def test_lock_point_bad_tables_fail():
    with pytest.raises(detector.DetectorError):
        detector.lock_point(PHASES[::-1], 745.0 - PHASES, np.full(16, 420.0), 200.0)
    with pytest.raises(detector.DetectorError):
        detector.lock_point(PHASES, np.full(16, np.nan), np.full(16, 420.0), 200.0)
    with pytest.raises(detector.DetectorError):
        detector.at_phase(PHASES, PHASES, 900.0)


# ----------------------------------------------------------------------------
# Deck and file reading
# ----------------------------------------------------------------------------
def test_sweep_values_from_the_deck():
    deck = "title\n.control\nforeach dp 0 50p 1.5n 2e-12\n  tran 2p 1n\nend\n.endc\n"
    assert detector.sweep_values(deck, "dp") == pytest.approx([0.0, 50e-12, 1.5e-9, 2e-12])


@pytest.mark.parametrize("deck", ["title\n.end\n", "foreach dp 0 50p\nforeach dp 0\n", "foreach dp 0 50q\n"])
def test_sweep_values_garbled(deck):
    with pytest.raises(detector.DetectorError):
        detector.sweep_values(deck, "dp")


def test_read_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a)-v(b) i(vsup)\n 0 1 2\n 1e-9 3 4\n")
    time, wave = detector.read_columns(path, {"ab": "v(a)-v(b)"})
    assert list(wave) == ["ab"]
    assert time[1] == 1e-9 and wave["ab"][1] == 3
    with pytest.raises(waves.WaveError):
        detector.read_columns(path, {"up": "v(up_p)-v(up_n)"})
    with pytest.raises(OSError):
        detector.read_columns(tmp_path / "none.txt", {"ab": "v(a)-v(b)"})


# ----------------------------------------------------------------------------
# pd_phase script on an ideal detector
# ----------------------------------------------------------------------------
VECTORS = ["v(xdut.dbuf_p)-v(xdut.dbuf_n)", "v(xdut.ckl_p)-v(xdut.ckl_n)", "v(q1_p)-v(q1_n)",
           "v(xdut.q2_p)-v(xdut.q2_n)", "v(xdut.dd_p)-v(xdut.dd_n)", "v(up_p)-v(up_n)", "v(dn_p)-v(dn_n)",
           "v(xdut.q1l_p)-v(xdut.q1l_n)", "v(xdut.q2l_p)-v(xdut.q2l_n)", "i(vsup)"]
LEVELS = ["v(xdut.dbuf_p)", "v(xdut.ckl_p)", "v(q1_p)", "v(ck_p)", "v(up_p)", "v(dn_p)", "v(xdut.q1l_p)", "v(nbias)"]


def ideal_detector(phase):
    """Waves of a Hogge detector with fixed latch delays, data moved by phase.

    FF1 and the replica latch take 130 and 140 ps, FF2 140 ps, so UP is 10 ps
    narrower than the data to clock delay and DN is 410 ps wide.
    """
    bits = prbs.prbs7(15)
    change = np.nonzero(np.diff(bits))[0] + 1
    data_edges = phase + change * UI
    rises = np.arange(1, 15) * UI
    sampled = bits[np.floor((rises - phase) / UI).astype(int)]
    q1_edges = rises[1:][np.diff(sampled) != 0] + 130e-12
    q1_first = SWING if sampled[0] else -SWING
    dbuf = toggled(data_edges, SWING if bits[0] else -SWING)
    dd = toggled(data_edges + 140e-12, SWING if bits[0] else -SWING)
    q1 = toggled(q1_edges, q1_first)
    q2 = toggled(q1_edges + 410e-12, q1_first)
    ckl = toggled(np.sort(np.concatenate((rises, rises + UI / 2))), -SWING)
    up = -dd * q1 / SWING
    dn = -q1 * q2 / SWING
    current = np.full_like(TIME, -2.9e-3)
    return np.column_stack((TIME, dbuf, ckl, q1, q2, dd, up, dn, q1, q2, current))


def write_run(folder, phases, broken=None):
    tokens = " ".join(f"{round(phase * 1e12)}p" for phase in phases)
    (folder / "run.sp").write_text(f"pd_phase\n.control\nforeach dp {tokens}\nend\n.endc\n.end\n")
    for index, phase in enumerate(phases):
        columns = ideal_detector(phase)
        if broken:
            broken(index, columns)
        np.savetxt(folder / f"pd_phase_{index}.txt", columns, header=" ".join(["time"] + VECTORS), comments=" ")
    levels = np.column_stack([TIME] + [np.full_like(TIME, 1.05 + 0.01 * k) for k in range(len(LEVELS))])
    np.savetxt(folder / "pd_levels_0.txt", levels, header=" ".join(["time"] + LEVELS), comments=" ")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {name: float(value) for name, value in figures.items()}


def test_script_known_lock(tmp_path):
    write_run(tmp_path, [300e-12, 450e-12])
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["up_width_ps_p300"] == pytest.approx(490.0, abs=0.1)
    assert figures["up_width_ps_p450"] == pytest.approx(340.0, abs=0.1)
    assert figures["dn_width_ps_p450"] == pytest.approx(410.0, abs=0.1)
    assert figures["retime_errors_p300"] == 0 and figures["retime_checks_p300"] > 5
    assert figures["ff1_ck_to_q_ps_p300"] == pytest.approx(130.0, abs=0.1)
    assert figures["replica_d_to_q_ps_p300"] == pytest.approx(140.0, abs=0.1)
    assert figures["supply_ma_p300"] == pytest.approx(2.9)
    assert figures["nbias_high"] == pytest.approx(1.12)
    assert figures["lock_dphase_ps"] == pytest.approx(380.0, abs=0.1)
    assert figures["lock_up_width_ps"] == pytest.approx(410.0, abs=0.1)
    assert figures["lock_offset_ui"] == pytest.approx(0.025, abs=1e-4)


def no_up_pulse(index, columns):
    if index == 1:
        columns[:, 6] = -SWING


def garbled(index, columns):
    columns[100, 3] = np.nan


@pytest.mark.parametrize("phases, broken, message", [
    ([300e-12, 450e-12], no_up_pulse, "no complete pulse"),
    ([300e-12, 450e-12], garbled, "non-finite"),
    ([100e-12, 200e-12], None, "never falls through"),
])
def test_script_fails_loudly(tmp_path, phases, broken, message):
    write_run(tmp_path, phases, broken)
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


@pytest.mark.parametrize("name", ["pd_phase_1.txt", "pd_levels_0.txt", "run.sp"])
def test_script_fails_on_a_missing_file(tmp_path, name):
    write_run(tmp_path, [300e-12, 450e-12])
    (tmp_path / name).unlink()
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert not figures


def test_script_fails_on_an_empty_file(tmp_path):
    write_run(tmp_path, [300e-12, 450e-12])
    (tmp_path / "pd_phase_0.txt").write_text("")
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr
    assert not figures
