#!/usr/bin/env python3
# ============================================================================
# loop.py  --  whole-core lock, bit errors, offset and power
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import band, lockpoint, offset, prbs, spice, stimulus, tester, waves  # noqa: E402

TARGET = band.TARGET_HZ
# LOOP_BAL_CODE runs the loop at another balance code, such as the one the
# trim keeps, for the design record
BAL_CODE = int(os.environ.get("LOOP_BAL_CODE", "16"))
FREQUENCY_TOLERANCE = 0.25e6
MAX_PRESETS = 6
STARTUP = 4e-9
IDLE_STOP = 20e-9
DATA_TIME = 600e-9
WINDOWS = 8

# The ring runs about 0.2% slow at 10 ps against 5 ps, the same in the idle
# and locked runs, so the preset still holds.
MAX_STEP = 10e-12
ABOVE = ("ilot_pd", "ilot_vco", "ilot_front", "ilot_core")

CLOCK = ("v(xcore.xfront.xpd.ckl_p)", "v(xcore.xfront.xpd.ckl_n)")
DATA = ("v(xcore.xfront.xpd.dbuf_p)", "v(xcore.xfront.xpd.dbuf_n)")
OUTPUTS = ("v(rdata_p)", "v(rdata_n)", "v(rclk_p)", "v(rclk_n)")
FILTER = ("v(vctrl)", "v(xcore.xlf.nz)")
RING = ("v(xcore.vck_p)", "v(xcore.vck_n)")


def differential(wave, pair):
    return wave[pair[0]] - wave[pair[1]]


def idle_run(header, netlist, includes, folder, vdd, code, preset, index, max_step):
    """Core with idle data from a preset, one data edge at the end for the input delay.

    Returns RCLK's frequency, the sampling edges, the input delay and the
    shape of the ring's output pair for the model's clock source.
    """
    edge_time = IDLE_STOP - 2e-9
    data = stimulus.data_pwl(vdd, edge_time, [1])
    name = f"idle{index}"
    deck = stimulus.core_deck(header, netlist, includes, vdd, code, BAL_CODE, stop=IDLE_STOP, preset=preset,
                              data=data, max_step=max_step,
                              saves=CLOCK + DATA + OUTPUTS + FILTER + RING + ("v(din_p)", "v(din_n)"),
                              output=f"{name}.txt")
    spice.run(deck, folder, name)
    wave = waves.read_wrdata(folder / f"{name}.txt")
    time = wave["time"]
    freq = waves.frequency(time, differential(wave, OUTPUTS[2:]), STARTUP + 4e-9, edge_time - 1e-9,
                            hysteresis=stimulus.HYSTERESIS)
    clock_edges = waves.crossings(time, differential(wave, CLOCK), 0.0, "rise", stimulus.HYSTERESIS)
    pin = waves.crossings(time, wave["v(din_p)"] - wave["v(din_n)"], 0.0, "rise", stimulus.HYSTERESIS)
    latch = waves.crossings(time, differential(wave, DATA), 0.0, "rise", stimulus.HYSTERESIS)
    pin = pin[pin > edge_time - 0.5e-9]
    latch = latch[latch > edge_time - 0.5e-9]
    if pin.size != 1 or latch.size != 1:
        raise spice.SpiceError(f"{name}: the single data edge was not seen once at the pin and the latch")
    delay = latch[0] - pin[0]
    drift = waves.sample(time, wave["v(vctrl)"], [edge_time - 1e-9])[0] - waves.sample(time, wave["v(vctrl)"], [STARTUP + 4e-9])[0]
    spice.note(f"preset {preset:.6f} V: RCLK {freq / 1e9:.6f} GHz, input delay {delay * 1e12:.1f} ps, "
               f"VCTRL drift {drift * 1e3:.3f} mV")
    shape = lockpoint.ring_shape(time, wave[RING[0]], wave[RING[1]], STARTUP + 4e-9)
    return freq, clock_edges[clock_edges < edge_time - 1e-9], delay, shape


def bracket_preset(header, netlist, includes, folder, vdd, code, guess, max_step):
    def measure(preset, index):
        freq, clock_edges, delay, shape = idle_run(header, netlist, includes, folder, vdd, code, preset, index,
                                                   max_step)
        return freq, (clock_edges, delay, shape)

    try:
        preset, (clock_edges, delay, shape), presets = band.secant_search(measure, guess, FREQUENCY_TOLERANCE,
                                                                          MAX_PRESETS)
    except ValueError as error:
        raise spice.SpiceError(f"RCLK {error}") from None
    return preset, clock_edges, delay, shape, presets


def analyse(wave, vdd):
    """Bit errors, power and phase offset of a locked run."""
    time = wave["time"]

    # sampling edges and eye crossings at the retiming latch
    clock_edges = waves.crossings(time, differential(wave, CLOCK), 0.0, "rise", stimulus.HYSTERESIS)
    data_edges = waves.crossings(time, differential(wave, DATA), 0.0, "both", stimulus.HYSTERESIS)
    clock_edges = clock_edges[(clock_edges > data_edges[0]) & (clock_edges < data_edges[-1])]

    # retimed bits, sampled mid-way between sampling edges
    rdata = wave["v(rdata_p)"] - wave["v(rdata_n)"]
    middles = 0.5 * (clock_edges[1:] + clock_edges[:-1])
    received = (waves.sample(time, rdata, middles) > 0).astype(np.int8)
    errors = prbs.bit_errors(received[:-2])

    # PRBS7 periods along the end of the run, a quarter period apart
    period = prbs.PERIOD * stimulus.UI
    stops = clock_edges[-3] - np.arange(WINDOWS) * period / 4
    raw, nominal = [], []
    for window_stop in stops:
        window_start = window_stop - period
        v1 = waves.sample(time, wave["v(xcore.xlf.nz)"], [window_start, window_stop])
        v2 = waves.sample(time, wave["v(vctrl)"], [window_start, window_stop])
        charge = stimulus.C1 * (v1[1] - v1[0]) + (stimulus.C2 + stimulus.PIN_LOAD) * (v2[1] - v2[0])
        transitions = int(np.count_nonzero((data_edges >= window_start) & (data_edges < window_stop)))
        raw.append(offset.window_offset(clock_edges, data_edges, stimulus.UI, window_start, window_stop))
        nominal.append(offset.pump_correction(charge, transitions, stimulus.PUMP_CURRENT, stimulus.UI))
    lock, gain = offset.settled_offset(raw, nominal)
    last, previous = (raw[index] - gain * nominal[index] for index in (0, 4))
    supply = waves.window_mean(time, -wave["i(vsup)"], stops[0] - period, stops[0])
    control = waves.window_mean(time, wave["v(vctrl)"], stops[0] - period, stops[0])

    return {
        "prbs_errors": errors,
        "power_mw": vdd * supply * 1e3,
        "spo_raw_ui": raw[0],
        "spo_last_ui": last,
        "spo_previous_ui": previous,
        "spo_window_gap_ui": abs(last - previous),
        "spo_ui": lock,
        "pd_gain_ratio": gain,
        "vctrl_lock_v": control,
    }


def main():
    header, netlist, folder = spice.environment()
    includes = spice.levels_above(*ABOVE)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    max_step = float(os.environ.get("LOOP_MAX_STEP", MAX_STEP))
    preset_shift = float(os.environ.get("LOOP_PRESET_SHIFT", "0"))
    cpu_start = spice.cpu_seconds()

    code, frequencies = tester.band_search(header, netlist, includes, folder)
    guess = tester.SEARCH_VCTRL + (TARGET - frequencies[code]) / 1.6e9
    preset, clock_edges, delay, shape, presets = bracket_preset(header, netlist, includes, folder, vdd, code,
                                                                guess, max_step)
    preset += preset_shift

    # model's lock point at the same corner, code and VCTRL, clocked like the ring
    model = lockpoint.locked_point(header, netlist, includes, folder, vdd, BAL_CODE, preset, "locked",
                                   clock=shape)

    start = stimulus.data_start(clock_edges, delay, STARTUP + 8e-9, lock_phase=model["lock_ui"])
    count = int(DATA_TIME / stimulus.UI)
    bits = prbs.prbs7(count)
    stop = start + DATA_TIME
    data = stimulus.data_pwl(vdd, start, bits)
    deck = stimulus.core_deck(header, netlist, includes, vdd, code, BAL_CODE, stop=stop, preset=preset, data=data,
                              max_step=max_step, saves=CLOCK + DATA + OUTPUTS + FILTER + ("i(vsup)",),
                              output="lock.txt", title="ilot-clock lock to PRBS7")
    spice.run(deck, folder, "lock", timeout=3 * 3600)
    figures = analyse(waves.read_wrdata(folder / "lock.txt"), vdd)
    cpu = spice.cpu_seconds() - cpu_start

    print(f"band_code = {code}")
    print(f"preset_v = {preset:.6f}")
    print(f"presets_run = {presets}")
    print(f"input_delay_ps = {delay * 1e12:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_lock_ui = {model['lock_ui']:.6g}")
    print(f"model_gain_ratio = {model['gain_ratio']:.4f}")
    print(f"model_runs = {model['runs']}")
    print(f"spo_gap_ui = {abs(figures['spo_ui'] - model['lock_ui']):.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, offset.OffsetError, lockpoint.LockPointError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
