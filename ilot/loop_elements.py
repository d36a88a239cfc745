# ============================================================================
# loop_elements.py  --  Kpd, Kvco and filter of the loop model
# ============================================================================
import numpy as np

from model import transfer

from . import band, lockpoint, spice, stimulus, tester, waves

UI = stimulus.UI

# Kpd follows the UP current, which the balance code moves by -8% to +7.5%
# at the ends of its range. The loop is characterised at the middle code,
# and at tt the ends move the bandwidth by about 8% and the peaking by
# under 0.05 dB.
BAL_CODE = 16

# VCTRL pin load: pad with its ESD diodes alone at the minimum, and pad,
# package lead and a short board trace to a test point at the maximum
PIN_LOADS = {"min": 0.5e-12, "max": 4e-12}

# Ring lock voltage and Kvco. A few MHz off 1.25 GHz moves VCTRL by about
# 2 mV, which changes neither Kvco nor the detector's slope measurably.
FREQUENCY_TOLERANCE = 3e6
MAX_RUNS = 6
KVCO_STEP = 0.02
KVCO_SPAN = 0.005

# Kpd is the slope of the mean charge per transition at the lock point, from
# runs at exactly one UI. It needs the lock point only roughly, but the two
# runs of the slope must be close, because the charge bends near the lock
# point.
LOCK_TOLERANCE = 0.01
SLOPE_SPAN = 0.02

# Largest worst-case error of the fitted filter impedance
FILTER_FIT = 0.05


class ElementError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Ring lock voltage and Kvco at the corner
# ----------------------------------------------------------------------------

def ring_lock(header, netlist, includes, folder, vdd, code, guess, known=()):
    """VCTRL for 1.25 GHz, Kvco there, and the wave of the run nearest it.

    known holds (vctrl, frequency) points already measured at this
    condition, which may serve as the second point of Kvco.
    """
    points = []

    def measure(vctrl, index):
        name = f"ring{index}"
        frequency = tester.ring_frequency(header, netlist, includes, folder, vdd, code, vctrl, name)
        spice.note(f"ring: VCTRL {vctrl:.5f} V gives {frequency / 1e9:.6f} GHz")
        points.append((vctrl, frequency))
        return frequency, name

    try:
        vctrl, name, runs = band.secant_search(measure, guess, FREQUENCY_TOLERANCE, MAX_RUNS)
    except ValueError as error:
        raise ElementError(f"ring: {error}") from None
    lock_frequency = points[runs - 1][1]

    # second point for Kvco, measured again only when none lies far enough away
    others = [point for point in points[:runs - 1] + list(known) if abs(point[0] - vctrl) >= KVCO_SPAN]
    if not others:
        measure(vctrl + KVCO_STEP, runs)
        others = points[-1:]
    near = min(others, key=lambda point: abs(point[0] - vctrl))
    kvco = (near[1] - lock_frequency) / (near[0] - vctrl)
    if kvco <= 0:
        raise ElementError(f"ring frequency does not rise with VCTRL near {vctrl:.4f} V")
    return vctrl, lock_frequency, kvco, waves.read_wrdata(folder / f"{name}.txt")


def ring_edges(wave, start=tester.SETTLE):
    """Differential slew and common mode of the ring output at its crossings."""
    time = wave["time"]
    plus, minus = wave["v(vck_p)"], wave["v(vck_n)"]
    difference = plus - minus
    slews, levels = [], []
    for sense in ("rise", "fall"):
        for edge in waves.crossings(time, difference, 0.0, sense, stimulus.HYSTERESIS):
            if edge < start:
                continue
            index = int(np.searchsorted(time, edge))
            if not 0 < index < time.size:
                continue
            left, right = index - 1, index
            slews.append(abs(difference[right] - difference[left]) / (time[right] - time[left]))
            levels.append(float(np.interp(edge, time, (plus + minus) / 2)))
    if len(slews) < 8:
        raise ElementError(f"ring output crossed {len(slews)} times after {start * 1e9:g} ns")
    return float(np.median(slews)), float(np.median(levels))


# ----------------------------------------------------------------------------
# Filter values as simulated
# ----------------------------------------------------------------------------

def filter_values(header, netlist, folder, vctrl):
    # The sweep ends at 100 MHz because above it the plate resistance of a
    # large C2, which the fit leaves out, takes over the impedance.
    deck = f"""ilot-clock loop filter impedance
{header}
.include {netlist}

xlf   vctrl 0 ilot_lf
vbias bias  0 {vctrl:.6f}
rbias bias  vctrl 1e12
iac   0 vctrl dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 20 10k 100meg
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
wrdata filter_ac.txt z_real z_imag
.endc
.end
"""
    spice.run(deck, folder, "filter_ac")
    wave = waves.read_wrdata(folder / "filter_ac.txt")
    for column in ("frequency", "z_real", "z_imag"):
        if column not in wave:
            raise ElementError(f"filter_ac: no column {column}")
    r, c1, c2, error = transfer.fit_filter(wave["frequency"], wave["z_real"] + 1j * wave["z_imag"])
    if error > FILTER_FIT:
        raise ElementError(f"filter_ac: R, C1 and C2 fit the impedance only within {100 * error:.1f}%")
    return r, c1, c2, error


# ----------------------------------------------------------------------------
# Loop at the corner
# ----------------------------------------------------------------------------

def measure(header, netlist, includes, folder, vdd, temp):
    """Band code, lock voltage, Kvco, filter and Kpd of the loop at the corner.

    The band is searched at the trim condition, the ring's lock voltage and
    Kvco are taken at the corner, and Kpd is the slope of the detector
    driving the pump at code 16 in runs at exactly one UI, clocked by a
    replay of the ring's own output.
    """
    code, frequencies = tester.band_search(header, netlist, includes, folder)
    guess = tester.SEARCH_VCTRL + (band.TARGET_HZ - frequencies[code]) / 1.6e9
    known = [(tester.SEARCH_VCTRL, frequencies[code])] if (temp, vdd) == (27, 1.2) else []
    vctrl, f0, kvco, ring_wave = ring_lock(header, netlist, includes, folder, vdd, code, guess, known)

    r, c1, c2, fit_error = filter_values(header, netlist, folder, vctrl)

    shape = lockpoint.ring_shape(ring_wave["time"], ring_wave["v(vck_p)"], ring_wave["v(vck_n)"], tester.SETTLE)
    locked = lockpoint.locked_point(header, netlist, includes, folder, vdd, BAL_CODE, vctrl, "locked",
                                    tolerance=LOCK_TOLERANCE, span=SLOPE_SPAN, clock=shape)
    slope = locked["gain_ratio"] * stimulus.PUMP_CURRENT * UI
    return {
        "band_code": code,
        "band_frequencies": frequencies,
        "vctrl": vctrl,
        "f0": f0,
        "kvco": kvco,
        "ring_wave": ring_wave,
        "r": r,
        "c1": c1,
        "c2": c2,
        "filter_fit": fit_error,
        "locked": locked,
        "kpd": transfer.detector_gain(slope, UI),
    }


def loops(elements, pin_loads=PIN_LOADS):
    """Linear loop at each VCTRL pin load."""
    return {name: transfer.Loop(elements["kpd"], elements["kvco"], elements["r"], elements["c1"], elements["c2"],
                                c_pin)
            for name, c_pin in pin_loads.items()}
