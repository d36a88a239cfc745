# ============================================================================
# tester.py  --  production tester steps on transistors
# ============================================================================
import math

import numpy as np

from . import band, prbs, spice, stimulus, waves

SEARCH_VCTRL = 0.55
SEARCH_STOP = 20e-9
SETTLE = 5e-9

# clock 1% fast for the balance trim, in every slip of the project
SLIP = 0.01


def at_condition(header, temp, vdd):
    """Corner header moved to another temperature and supply, on the same process."""
    return header + f"\n.temp {temp:g}\n.param vdd={vdd:g}\n"


def at_trim_condition(header):
    # The tester works at 27 C and 1.2 V on the corner's own process
    return at_condition(header, 27, 1.2)


def ring_run(header, netlist, includes, folder, vdd, code, vctrl, name):
    """Wave of the ring's output pair with VCTRL forced."""
    deck = stimulus.vco_deck(header, netlist, includes, vdd, code, vctrl, SEARCH_STOP, output=f"{name}.txt")
    spice.run(deck, folder, name)
    return waves.read_wrdata(folder / f"{name}.txt")


def ring_frequency(header, netlist, includes, folder, vdd, code, vctrl, name):
    """RCLK frequency of the ring with VCTRL forced, from a supply ramp."""
    return stimulus.vco_frequency(ring_run(header, netlist, includes, folder, vdd, code, vctrl, name), SETTLE)


def frequency_or_rest(time, difference, start=SETTLE, hysteresis=stimulus.HYSTERESIS):
    """Frequency of a ring that runs to the end of the wave, or 0 Hz for one at rest.

    A ring at rest swings by less than the hysteresis over the last quarter
    of the wave after start, however it moved before. A wave that shows
    neither fails.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.shape != difference.shape or time.size < 2 or not time[0] <= start < time[-1]:
        raise waves.WaveError(f"no wave after {start:g} s")
    rises = waves.crossings(time, difference, 0.0, "rise", hysteresis)
    rises = rises[rises >= start]
    if rises.size >= 3:
        period = (rises[-1] - rises[0]) / (rises.size - 1)
        if time[-1] - rises[-1] < 2 * period:
            return (rises.size - 1) / (rises[-1] - rises[0])
    last = difference[time >= time[-1] - (time[-1] - start) / 4]
    if last.max() - last.min() < hysteresis:
        return 0.0
    raise waves.WaveError(f"ring neither runs nor rests after {start:g} s ({rises.size} rising crossings)")


def band_search(header, netlist, includes, folder):
    """Code nearest 1.25 GHz with VCTRL forced to 0.55 V, at 27 C and 1.2 V."""
    def measure(code):
        frequency = ring_frequency(at_trim_condition(header), netlist, includes, folder, 1.2, code,
                                   SEARCH_VCTRL, f"search{code}")
        spice.note(f"band {code}: {frequency / 1e9:.4f} GHz")
        return frequency

    return band.search_band(measure)


# ----------------------------------------------------------------------------
# Slip current of the whole core
# ----------------------------------------------------------------------------
# The pattern starts after the lead-in, and the mean is taken from a settled
# start over as many whole slips as the run holds.
SLIP_LEAD_IN = 6e-9
SLIP_SETTLE = 10e-9
FORCE_CURRENT = "i(vforce)"
RCLK = ("v(rclk_p)", "v(rclk_n)")
RING = ("v(xcore.vck_p)", "v(xcore.vck_n)")


def slip_pattern(vdd, slips):
    """PRBS7 data for the given number of slips after the lead-in, and the run's end."""
    bits = prbs.prbs7(int(math.ceil(slips / SLIP)) + 1)
    stop = SLIP_LEAD_IN + bits.size * stimulus.UI
    return stimulus.data_pwl(vdd, SLIP_LEAD_IN, bits), stop


def slip_deck(header, netlist, includes, vdd, band_code, bal_code, vctrl, slips, max_step, output,
              saves=(FORCE_CURRENT,) + RCLK):
    """Whole core with VCTRL forced through the tester line and PRBS7 for the given number of slips."""
    data, stop = slip_pattern(vdd, slips)
    return stimulus.core_deck(header, netlist, includes, vdd, band_code, bal_code, stop, force_vctrl=vctrl,
                              data=data, max_step=max_step, saves=saves, output=output,
                              title="ilot-clock core slipping against PRBS7")


def whole_slips(time, clock, start, ui=stimulus.UI):
    """Window of whole slips after start: (stop, slips, clock frequency).

    The slip lasts 1 / (f - 1 / ui) for a clock of frequency f, found from
    the rising crossings of clock after start.
    """
    rises = waves.crossings(time, clock, 0.0, "rise", stimulus.HYSTERESIS)
    rises = rises[rises > start]
    if rises.size < 20:
        raise waves.WaveError(f"{rises.size} clock edges after {start:g} s")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    beat = 1 / period - 1 / ui
    if beat <= 0:
        raise waves.WaveError(f"clock of {1e-9 / period:.4f} GHz does not slip ahead of the data")
    count = int((time[-1] - start) * beat)
    if count < 1:
        raise waves.WaveError("the run holds no whole slip")
    return start + count / beat, count, 1 / period


def core_slip_current(header, netlist, includes, folder, band_code, bal_code, vctrl, slips, name,
                      max_step=10e-12):
    """Tester's reading on the whole core at the trim condition: mean current into VCTRL.

    Returns a dict of the current, the whole slips averaged and their
    window, RCLK's frequency, and the ring's output pair (time, p, n) for
    a deck that replays it.
    """
    deck = slip_deck(at_trim_condition(header), netlist, includes, 1.2, band_code, bal_code, vctrl, slips,
                     max_step, f"{name}.txt", saves=(FORCE_CURRENT,) + RCLK + RING)
    spice.run(deck, folder, name, timeout=4 * 3600)
    wave = waves.read_wrdata(folder / f"{name}.txt")
    for column in (FORCE_CURRENT,) + RCLK + RING:
        if column not in wave:
            raise waves.WaveError(f"{name}: no column {column}")
    time = wave["time"]
    start = SLIP_LEAD_IN + SLIP_SETTLE
    stop, count, frequency = whole_slips(time, wave[RCLK[0]] - wave[RCLK[1]], start)
    return {
        "current": waves.window_mean(time, wave[FORCE_CURRENT], start, stop),
        "slips": count,
        "window": (start, stop),
        "frequency": frequency,
        "ring": (time, wave[RING[0]], wave[RING[1]]),
    }
