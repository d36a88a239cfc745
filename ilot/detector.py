# ============================================================================
# detector.py  --  Hogge detector pulse widths, delays and lock point
# ============================================================================
import re

import numpy as np

from ilot import waves

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DetectorError(ValueError):
    pass


def read_columns(path, vectors):
    """Time and the named columns of a wrdata file.

    vectors maps each short name to the vector name in the file's header.
    """
    data = waves.read_wrdata(path)
    missing = [vector for vector in vectors.values() if vector not in data]
    if missing:
        raise waves.WaveError(f"{path}: no column {', '.join(missing)}")
    return data["time"], {name: data[vector] for name, vector in vectors.items()}


def sweep_values(deck_text, variable):
    """Values of the one foreach loop over variable in an ngspice deck, in order."""
    loops = re.findall(rf"^\s*foreach\s+{variable}\s+(.+)$", deck_text, re.IGNORECASE | re.MULTILINE)
    if len(loops) != 1:
        raise DetectorError(f"{len(loops)} foreach loops over {variable} in the deck")
    values = []
    for token in loops[0].split():
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpf]?)", token, re.IGNORECASE)
        if not match:
            raise DetectorError(f"foreach {variable}: {token!r} is not a number")
        values.append(float(match.group(1)) * SCALE[match.group(2).lower()])
    return np.array(values)


def edges(time, wave, start, direction="both", hysteresis=0.0):
    """Zero crossings of a differential wave after start."""
    found = waves.crossings(time, wave, 0.0, direction, hysteresis)
    return found[found > start]


def pulse_widths(time, wave, start, hysteresis=0.0):
    """Widths of the positive pulses that both rise and fall after start."""
    rises = edges(time, wave, start, "rise", hysteresis)
    falls = edges(time, wave, start, "fall", hysteresis)
    times = np.concatenate((rises, falls))
    senses = np.concatenate((np.ones(rises.size), -np.ones(falls.size)))
    order = np.argsort(times, kind="stable")
    times, senses = times[order], senses[order]
    pulse = (senses[:-1] > 0) & (senses[1:] < 0)
    widths = times[1:][pulse] - times[:-1][pulse]
    if widths.size == 0:
        raise DetectorError(f"no complete pulse after {start * 1e9:g} ns")
    return widths


def data_to_clock(data_edges, sampling_edges):
    """Delay from each data edge to the next sampling edge."""
    data_edges = np.asarray(data_edges, dtype=float)
    sampling_edges = np.sort(np.asarray(sampling_edges, dtype=float))
    after = np.searchsorted(sampling_edges, data_edges, side="right")
    kept = after < sampling_edges.size
    if not np.any(kept):
        raise DetectorError("no data edge is followed by a sampling edge")
    return sampling_edges[after[kept]] - data_edges[kept]


def retime_errors(time, data, output, sampling_edges, delay, dead_band, margin=50e-12):
    """Sampling edges checked and the output bits that differ from the data sampled.

    The data is read at each sampling edge and the output a delay later. An edge
    is skipped where the data is still inside the dead band (in transition) or
    where the output read falls within margin of the end of the record.
    """
    sampling_edges = np.asarray(sampling_edges, dtype=float)
    sampling_edges = sampling_edges[sampling_edges + delay <= time[-1] - margin]
    sampled = waves.sample(time, data, sampling_edges)
    settled = np.abs(sampled) >= dead_band
    if not np.any(settled):
        raise DetectorError("no sampling edge meets settled data")
    read = waves.sample(time, output, sampling_edges[settled] + delay)
    errors = np.count_nonzero((sampled[settled] > 0) != (read > 0))
    return int(np.count_nonzero(settled)), int(errors)


def response_delays(causes, responses, window, lead=0.0):
    """Delay from each cause edge to the pulse edge that it makes.

    The response is the earliest edge from lead before the cause to window after
    it. Causes without one are left out.
    """
    causes = np.asarray(causes, dtype=float)
    responses = np.sort(np.asarray(responses, dtype=float))
    first = np.searchsorted(responses, causes - lead, side="left")
    found = first < responses.size
    found[found] = responses[first[found]] <= causes[found] + window
    if not np.any(found):
        raise DetectorError("no cause edge has a response inside its window")
    return responses[first[found]] - causes[found]


def latch_delays(clock_edges, output_edges):
    """Delay of each output edge from the last clock edge before it."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    output_edges = np.asarray(output_edges, dtype=float)
    before = np.searchsorted(clock_edges, output_edges, side="left") - 1
    kept = before >= 0
    if not np.any(kept):
        raise DetectorError("no output edge follows a clock edge")
    return output_edges[kept] - clock_edges[before[kept]]


def high_time(time, wave, start, stop, hysteresis=0.0):
    """Time that a differential wave spends above zero between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise waves.WaveError(f"window {start:g} to {stop:g} s outside the waveform")
    rises = waves.crossings(time, wave, 0.0, "rise", hysteresis)
    falls = waves.crossings(time, wave, 0.0, "fall", hysteresis)
    events = sorted([(t, 1) for t in rises if start < t < stop] + [(t, -1) for t in falls if start < t < stop])
    high = waves.sample(time, wave, [start])[0] > 0
    since = start
    total = 0.0
    for moment, sense in events:
        if sense > 0 and not high:
            high, since = True, moment
        elif sense < 0 and high:
            high, total = False, total + moment - since
    if high:
        total += stop - since
    return total


def whole_periods(start, end, period):
    """End of the last whole period after start that fits before end."""
    count = int((end - start) / period)
    if count < 1:
        raise waves.WaveError(f"no whole period of {period:g} s between {start:g} and {end:g} s")

    # rounding can put the end of the last period just past the record
    return min(start + count * period, end)


def supply_current(time, current, start, stop):
    """Mean current drawn from a voltage source between start and stop.

    ngspice gives the current into the source's positive terminal, so the
    current drawn is its negative.
    """
    return -waves.window_mean(time, current, start, stop)


def lock_point(phases, up_widths, dn_widths, max_jump):
    """Data phase where the mean UP width falls through the DN width.

    The difference is interpolated linearly between the first pair of
    neighbouring phases where UP is wider at the first and no wider at the
    second. A step in UP width of max_jump or more is the detector slipping a
    bit, not a crossing, and is passed over.
    """
    phases, up, dn = (np.asarray(x, dtype=float) for x in (phases, up_widths, dn_widths))
    if not phases.size == up.size == dn.size or phases.size < 2:
        raise DetectorError("phases, UP and DN widths must be equal lists of two or more")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)):
        raise DetectorError("non-finite pulse width")
    if np.any(np.diff(phases) <= 0):
        raise DetectorError("phases must increase")
    excess = up - dn
    for index in range(phases.size - 1):
        before, after = excess[index], excess[index + 1]
        if before > 0 >= after and abs(up[index + 1] - up[index]) < max_jump:
            return phases[index] + (phases[index + 1] - phases[index]) * before / (before - after)
    raise DetectorError("the mean UP width never falls through the DN width")


def at_phase(phases, values, phase):
    """A swept figure at a phase between the swept ones, linearly interpolated."""
    phases = np.asarray(phases, dtype=float)
    if np.any(np.diff(phases) <= 0):
        raise DetectorError("phases must increase")
    if not phases[0] <= phase <= phases[-1]:
        raise DetectorError(f"phase {phase:g} outside the sweep")
    return float(np.interp(phase, phases, values))
