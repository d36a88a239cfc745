# ============================================================================
# lockpoint.py  --  lock point of the detector driving the pump
# ============================================================================
import math

import numpy as np

from . import band, figures, offset, prbs, spice, stimulus, tester, waves

UI = stimulus.UI
PUMP_CURRENT = stimulus.PUMP_CURRENT
SLIP = tester.SLIP
LEAD_IN = 3e-9
FIRST_EDGE = 4e-9
FREQUENCY_TOLERANCE = 0.5e6
MAX_RUNS = 6
SECANT_STEP = 0.02
VCTRL_LIMITS = (0.3, 0.8)

# Runs at exactly one UI: a lead-in for the pump's reservoir, a window of
# PRBS7 with quiet ends, and a tail for the drive's delay. Delays of data
# and clock to the latch at tt place the first run.
LOCKED_LEAD = 16
LOCKED_WINDOW = 40
LOCKED_TAIL = 3
QUIET_BITS = 4
LOCKED_STEP = 10e-12
LOCKED_RUNS = 4
LOCKED_TOLERANCE = 0.003
LOCKED_MAX_STEP = 0.06
LOCKED_MIN_STEP = 0.005

# Near its lock point the drawn pump gives about half the nominal slope
FIRST_SLOPE = 0.6
NOMINAL_DELAYS = (33e-12, 151e-12)

# Clock source replaying the ring's own output pair at the corner, as a
# Fourier series of its mean period from sources in series, which set no
# breakpoints. The series is driven through a low resistance, because the
# measured pair already carries the clock buffer's load.
RING_HARMONICS = 5
RING_GRID = 64
RING_SOURCE = 10

# CML clock source at the ring's nominal levels, where no ring run is at hand
CLOCK_DROP = 0.2
CLOCK_SWING = 0.3
CLOCK_EDGE = 80e-12
CLOCK_SOURCE = 400
CLOCK_DELAY = 0.1e-9

# run length given to the first transition of a run, after the lead-in
LONG_RUN = 99

# Decision runs: edges two UI apart, so that FF1 has settled before the next
DECISION_SPACING = 2
DECISION_LEAD_IN = 2e-9

# Waves read back from a slip run. The forcing source's current is positive
# while the pump drives charge into VCTRL.
CLOCK = ("v(xfront.xpd.ckl_p)", "v(xfront.xpd.ckl_n)")
DATA = ("v(xfront.xpd.dbuf_p)", "v(xfront.xpd.dbuf_n)")
FORCE = "i(vforce)"
RETIMED = ("v(xfront.q1_p)", "v(xfront.q1_n)")
RING_PAIR = ("v(vck_p)", "v(vck_n)")


class LockPointError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Testbench decks
# ----------------------------------------------------------------------------

def pump_deck(header, netlist, includes, vdd, bal_code, vctrl, bits, data_start, period, stop,
              max_step=5e-12, output="slip.txt", title="ilot-clock detector driving the pump",
              data=None, saves=CLOCK + DATA + (FORCE,), clock=None, clock_zero=None):
    """Deck of the core's detector driving its pump, VCTRL forced through 20 Ohm.

    ilot_front is the core without its filter and ring. The clock comes
    from the ring's own output pair (clock, see ring_shape) or else from a
    CML source, and the data is PRBS from 50 Ohm, or the PWL pair data.
    The bias's ring output is loaded by the ring's input diode.
    """
    din_p, din_n = data if data is not None else stimulus.data_pwl(vdd, data_start, bits)
    pins = stimulus.static_pins(("bal4", "bal3", "bal2", "bal1", "bal0"), bal_code)
    return stimulus.preamble(title, header, netlist, includes, vdd) + f"""vdrv  vdrive 0 {vdd}

* core without its filter and ring
iref   vdrive iref dc 20u
xfront vdd 0 din_p din_n vck_p vck_n rdata_p rdata_n rclk_p rclk_n iref vctrl ib_vco
+      bal4 bal3 bal2 bal1 bal0 ilot_front
xlvco  ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
{stimulus.OUTPUT_LOADS}
* static pins
{pins}

{stimulus.data_source(din_p, din_n)}
{clock_source(clock, period, vdd, clock_zero)}

* VCTRL forced by the tester line
vforce force 0 {vctrl:.6f}
rforce force vctrl 20

""" + stimulus.transient(stop, max_step, saves, output)


def clock_source(shape, period, vdd, zero=None):
    """Clock pair into vck_p and vck_n, rising through zero at CLOCK_DELAY + CLOCK_EDGE / 2 + k period.

    A replayed ring may be given its own first rising crossing, zero.
    """
    if shape is None:
        high = vdd - CLOCK_DROP + CLOCK_SWING / 2
        low = vdd - CLOCK_DROP - CLOCK_SWING / 2
        width = period / 2 - CLOCK_EDGE
        return f"""* clock source at the ring's nominal levels, {CLOCK_SOURCE} Ohm per side
vckp  sckp 0 pulse({low:.4f} {high:.4f} {CLOCK_DELAY:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {period:.6e})
vckn  sckn 0 pulse({high:.4f} {low:.4f} {CLOCK_DELAY:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {period:.6e})
rckp  sckp vck_p {CLOCK_SOURCE}
rckn  sckn vck_n {CLOCK_SOURCE}
"""
    if zero is None:
        zero = CLOCK_DELAY + CLOCK_EDGE / 2
    lines = [f"* clock pair replaying the ring's output, {RING_SOURCE} Ohm per side"]
    for side in ("p", "n"):
        mean, terms = shape[side]
        lines.append(f"vck{side}0 sck{side}0 0 dc {mean:.6f}")
        for order, (amplitude, phase) in enumerate(terms, start=1):
            degrees = math.degrees(phase - 2 * math.pi * order * zero / period + math.pi / 2) % 360
            lines.append(f"vck{side}{order} sck{side}{order} sck{side}{order - 1} "
                         f"sin(0 {amplitude:.6f} {order / period:.6e} 0 0 {degrees:.4f})")
        lines.append(f"rck{side}  sck{side}{len(terms)} vck_{side} {RING_SOURCE}")
    return "\n".join(lines) + "\n"


def ring_shape(time, positive, negative, start, harmonics=RING_HARMONICS, grid=RING_GRID,
               hysteresis=stimulus.HYSTERESIS):
    """Fourier series of the ring's output pair over its mean period after start.

    Phase 0 is a rising crossing of the difference. Returns, for "p" and
    "n", the mean and a list of (amplitude, phase in radians) of the
    cosine terms from the first harmonic up.
    """
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if not (positive.shape == negative.shape == time.shape) or not (
            np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise LockPointError("the ring's pair must be finite waves on the same time points")
    rises = waves.crossings(time, positive - negative, 0.0, "rise", hysteresis)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise LockPointError(f"{rises.size} rising clock crossings after {start:g} s, too few for the ring's shape")
    phases = np.arange(grid) / grid
    shape = {}
    for side, wave in (("p", positive), ("n", negative)):
        mean_period = np.zeros(grid)
        for first, second in zip(rises[:-1], rises[1:]):
            mean_period += np.interp(first + phases * (second - first), time, wave)
        mean_period /= rises.size - 1
        spectrum = np.fft.rfft(mean_period) / grid
        shape[side] = (float(spectrum[0].real),
                       [(float(2 * abs(spectrum[k])), float(np.angle(spectrum[k]))) for k in range(1, harmonics + 1)])
    return shape


def ring_run_shape(folder, name, start=tester.SETTLE):
    """Shape of the ring's output in a ring run written by tester.ring_frequency."""
    wave = waves.read_wrdata(folder / f"{name}.txt")
    for column in RING_PAIR:
        if column not in wave:
            raise waves.WaveError(f"{name}: no column {column}")
    return ring_shape(wave["time"], wave[RING_PAIR[0]], wave[RING_PAIR[1]], start)


def dac_deck(header, netlist, vdd, vctrl, codes, title="ilot-clock pump DAC currents"):
    """Deck of ilot_cp alone with UP held on, one operating point for each code.

    UP and DN sit at static upper-CML levels through 2 kOhm, the XOR's load
    resistor. The bias is ilot_bias fed with 20 uA, as in pump_deck, and
    VCTRL is forced through the same 20 Ohm.
    """
    names = ("vbal4", "vbal3", "vbal2", "vbal1", "vbal0")
    steps = []
    for code in codes:
        for name, bit in zip(names, stimulus.bits_of(code, len(names))):
            steps.append(f"alter {name} dc = {vdd if bit else 0}")
        steps += ["op", "let iup = i(vforce)", f'echo "iup_{code} = $&iup"']
    control = "\n".join(steps)
    return stimulus.preamble(title, header, netlist, "", vdd) + f"""vdrv  vdrive 0 {vdd}

* bias, its ring and detector copies into diodes like their own
iref  vdrive iref dc 20u
xbias vdd 0 iref ib_pd ib_cp ib_vco ilot_bias
xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xlpd  ib_pd ib_pd 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

xcp   vdd 0 up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ib_cp ilot_cp

* UP on and DN off, each side 0 V (high) or 0.3 V (low) below VDD
vupp  vdd upps dc 0
vupn  vdd upns dc 0.3
vdnp  vdd dnps dc 0.3
vdnn  vdd dnns dc 0
rupp  upps up_p 2k
rupn  upns up_n 2k
rdnp  dnps dn_p 2k
rdnn  dnns dn_n 2k

* balance pins through 1 kOhm
vbal4 b4s 0 dc 0
vbal3 b3s 0 dc 0
vbal2 b2s 0 dc 0
vbal1 b1s 0 dc 0
vbal0 b0s 0 dc 0
rbal4 b4s bal4 1k
rbal3 b3s bal3 1k
rbal2 b2s bal2 1k
rbal1 b1s bal1 1k
rbal0 b0s bal0 1k

* VCTRL forced by the tester line
vforce force 0 {vctrl:.6f}
rforce force vctrl 20

.control
set num_threads=1
{control}
.endc
.end
"""


def dac_currents(header, netlist, folder, vdd, vctrl, name, codes=range(32)):
    """UP current into VCTRL of each code, {code: amperes}, from operating points."""
    codes = list(codes)
    log = spice.run(dac_deck(header, netlist, vdd, vctrl, codes), folder, name)
    return parse_dac_log(log, codes)


def parse_dac_log(log, codes):
    names = [f"iup_{code}" for code in codes]
    try:
        currents = figures.need(figures.parse(log, "DAC log"), names, "DAC log")
    except figures.FigureError as error:
        raise LockPointError(str(error)) from None
    for code, current in zip(codes, currents):
        if current <= 0:
            raise LockPointError(f"code {code}: UP current {current!r}")
    return dict(zip(codes, currents))


# ----------------------------------------------------------------------------
# Lock voltage of the ring
# ----------------------------------------------------------------------------

def ring_vctrl(header, netlist, includes, folder, vdd, code, guess, name, target=band.TARGET_HZ,
               tolerance=FREQUENCY_TOLERANCE, known=(), gain=None):
    """VCTRL at which the ring alone runs at the target, by a secant search.

    known holds (vctrl, frequency) pairs already measured at the same
    condition, which the secant uses from its first step. Without them the
    first step follows gain (Hz/V) where given, or else is SECANT_STEP.
    Returns (vctrl, frequency, runs).
    """
    points = list(known)
    vctrl = guess
    for index in range(MAX_RUNS):
        frequency = tester.ring_frequency(header, netlist, includes, folder, vdd, code, vctrl, f"{name}{index}")
        spice.note(f"{name}: VCTRL {vctrl:.5f} V gives {frequency / 1e9:.6f} GHz")
        points.append((vctrl, frequency))
        if abs(frequency - target) < tolerance:
            return vctrl, frequency, index + 1
        if len(points) == 1 and gain is not None and gain > 0:
            vctrl += (target - frequency) / gain
        elif len(points) == 1:
            vctrl += SECANT_STEP if frequency < target else -SECANT_STEP
        else:
            try:
                vctrl = band.secant_preset(points, target)
            except ValueError as error:
                raise spice.SpiceError(f"{name}: ring {error}") from None
        vctrl = float(np.clip(vctrl, *VCTRL_LIMITS))
    raise spice.SpiceError(f"{name}: ring not within {tolerance / 1e6:g} MHz of "
                           f"{target / 1e9:g} GHz after {MAX_RUNS} tries")


# ----------------------------------------------------------------------------
# Slip run
# ----------------------------------------------------------------------------

def latch_waves(wave, name):
    """Time, data and clock at the retiming latch (differential) and the current into VCTRL of a pump deck's run."""
    for column in CLOCK + DATA + (FORCE,):
        if column not in wave:
            raise waves.WaveError(f"{name}: no column {column}")
    return (wave["time"], wave[DATA[0]] - wave[DATA[1]], wave[CLOCK[0]] - wave[CLOCK[1]], wave[FORCE])


def slip_run(header, netlist, includes, folder, vdd, bal_code, vctrl, name, slips, slip=SLIP,
             data_start=LEAD_IN, max_step=5e-12, tail=2, first_bit=0, clock=None):
    """Detector and pump with the clock fast by slip; returns the waves and the clock period.

    The pattern is PRBS7 from its first_bit, and the run goes on for tail
    UI after the last bit.
    """
    period = UI / (1 + slip)
    count = int(math.ceil(slips / slip))
    bits = prbs.prbs7(first_bit + count)[first_bit:]
    stop = data_start + (count + tail) * UI
    deck = pump_deck(header, netlist, includes, vdd, bal_code, vctrl, bits, data_start, period, stop,
                     max_step=max_step, output=f"{name}.txt",
                     title=f"ilot-clock detector driving the pump, {name}", clock=clock)
    spice.run(deck, folder, name, timeout=3 * 3600)
    return waves.read_wrdata(folder / f"{name}.txt"), period


def slip_samples(header, netlist, includes, folder, vdd, bal_code, vctrl, name, slips, slip=SLIP,
                 start_phase=None, delays=None, max_step=5e-12, tail=2, data_start=LEAD_IN, timing=None,
                 first_bit=0, clock=None):
    """q(theta) of one slip run as the slip gives it, DN not corrected.

    The data starts at data_start, or, with start_phase and the path delays
    of an earlier run, where its first transition reaches the latch
    start_phase UI before a rising clock edge; theta falls from there by
    the slip per bit. Returns the samples of transition_charges with the
    clock period and this run's own path delays (see path_delays). timing
    is passed to transition_charges, and the pattern starts at first_bit.
    """
    period = UI / (1 + slip)
    bits = prbs.prbs7(first_bit + int(math.ceil(slips / slip)))[first_bit:]
    if start_phase is not None:
        data_start = placed_start(start_phase, bits, period, delays)
    wave, period = slip_run(header, netlist, includes, folder, vdd, bal_code, vctrl, name, slips, slip,
                            data_start=data_start, max_step=max_step, tail=tail, first_bit=first_bit,
                            clock=clock)
    time, data, latch_clock, current = latch_waves(wave, name)
    samples = transition_charges(time, data, latch_clock, current, period, start=LEAD_IN, timing=timing)
    samples["period"] = period
    samples["delays"] = path_delays(time, data, latch_clock, source_edges(bits, data_start), period)
    return samples


def replayed_slip(header, netlist, includes, folder, vdd, bal_code, vctrl, slips, core, name, max_step=10e-12):
    """The whole core's tester run replayed on the detector driving the pump.

    The ring's pair from the core run (see tester.core_slip_current)
    becomes the clock source, and the data, VCTRL and the window are the
    core run's. The period and the crossing are fitted to all of the
    ring's rising crossings in the window. Returns the mean current over
    the window, the samples of transition_charges and the clock period.
    """
    time, positive, negative = core["ring"]
    start, stop = core["window"]
    shape = ring_shape(time, positive, negative, start)
    rises = waves.crossings(time, positive - negative, 0.0, "rise", stimulus.HYSTERESIS)
    rises = rises[rises >= start]

    # the ring jitters by about a ps, so its first crossing alone is no anchor
    period, zero = np.polyfit(np.arange(rises.size), rises, 1)
    data, end = tester.slip_pattern(vdd, slips)
    deck = pump_deck(header, netlist, includes, vdd, bal_code, vctrl, None, None, period, end, max_step=max_step,
                     output=f"{name}.txt", title=f"ilot-clock detector driving the pump, {name}", data=data,
                     clock=shape, clock_zero=float(zero))
    spice.run(deck, folder, name, timeout=3 * 3600)
    time, data_wave, latch_clock, current = latch_waves(waves.read_wrdata(folder / f"{name}.txt"), name)
    samples = transition_charges(time, data_wave, latch_clock, current, period, start=tester.SLIP_LEAD_IN)
    return {"current": waves.window_mean(time, current, start, stop), "samples": samples, "period": period}


# ----------------------------------------------------------------------------
# Lock point at exactly one UI
# ----------------------------------------------------------------------------

def quiet_window(length, period=prbs.PERIOD, quiet=QUIET_BITS):
    """First PRBS7 position whose stretch of length bits starts and ends inside long runs.

    Both ends lie at a bit boundary with quiet equal bits round it (two
    before, two after for four), where no pump current flows, so the window
    cuts no transition's charge in two.
    """
    if not 0 < length < period:
        raise LockPointError(f"window of {length} bits is not shorter than one PRBS7 period")
    bits = prbs.prbs7(3 * period)
    before = quiet // 2

    def calm(index):
        return len(set(bits[index - before:index - before + quiet])) == 1

    for position in range(period):
        if calm(period + position) and calm(period + position + length):
            return position
    raise LockPointError(f"no {length}-bit stretch of PRBS7 has quiet ends")


def locked_run(header, netlist, includes, folder, vdd, bal_code, vctrl, offset_ui, delays, name,
               max_step=LOCKED_STEP, window=LOCKED_WINDOW, clock=None):
    """Mean charge per transition over window bits with the clock at exactly one UI.

    The data is placed offset_ui late of the eye centre with the path delays
    of an earlier run, and the offset that the run itself gives is returned,
    taken over the window's sampling edges as the loop bench takes it. Every
    transition sits at the same phase, so the pattern dependence of the pump
    averages as it does in the locked loop: exactly over a whole PRBS7
    period, and within about 0.02 fC per transition over a shorter stretch
    with quiet ends (quiet_window), because what a whole period adds is
    mostly the charge that a cut through a pulse would misplace.
    """
    position = 0 if window >= prbs.PERIOD else quiet_window(window)
    first = (position - LOCKED_LEAD) % prbs.PERIOD
    bits = prbs.prbs7(first + LOCKED_LEAD + window + LOCKED_TAIL)[first:]
    data_start = placed_start(0.5 + offset_ui, bits, UI, delays)
    stop = data_start + bits.size * UI + UI
    deck = pump_deck(header, netlist, includes, vdd, bal_code, vctrl, bits, data_start, UI, stop,
                     max_step=max_step, output=f"{name}.txt",
                     title=f"ilot-clock detector driving the pump at one UI, {name}", clock=clock)
    spice.run(deck, folder, name, timeout=3 * 3600)
    time, data, latch_clock, current = latch_waves(waves.read_wrdata(folder / f"{name}.txt"), name)
    measured = path_delays(time, data, latch_clock, source_edges(bits, data_start), UI)
    start = data_start + (LOCKED_LEAD + 0.5) * UI + measured[0]
    result = period_charge(time, data, latch_clock, current, start, start + window * UI)
    result["delays"] = measured
    return result


def period_charge(time, data, clock, current, start, stop, ui=UI, hysteresis=stimulus.HYSTERESIS):
    """Offset and mean net charge per data transition in the window [start, stop).

    The charge is the mean current into VCTRL over the window times its
    length, idle current included, shared over the data crossings in it.
    """
    data_edges = waves.crossings(time, data, 0.0, "both", hysteresis)
    clock_edges = waves.crossings(time, clock, 0.0, "rise", hysteresis)
    transitions = int(np.count_nonzero((data_edges >= start) & (data_edges < stop)))
    if transitions == 0:
        raise LockPointError("no data transition in the window")
    try:
        centre = offset.window_offset(clock_edges, data_edges, ui, start, stop)
    except offset.OffsetError as error:
        raise LockPointError(str(error)) from None
    charge = waves.window_mean(time, np.asarray(current, dtype=float), start, stop) * (stop - start)
    return {"offset_ui": centre, "charge": charge / transitions, "transitions": transitions}


def secant_pair(points):
    """The two (offset, charge) points that secant_lock interpolates between."""
    if len(points) < 2:
        raise LockPointError("two runs are needed for a lock point")
    if not all(math.isfinite(v) for point in points for v in point):
        raise LockPointError("a run's offset or charge is not finite")
    below = [point for point in points if point[1] < 0]
    above = [point for point in points if point[1] >= 0]
    if below and above:
        return max(below), min(above)
    return tuple(sorted(points, key=lambda point: abs(point[1]))[:2])


def secant_lock(points):
    """Zero of the mean charge by linear interpolation between two of the (offset, charge) points.

    Where points lie on both sides of zero, the pair is the nearest on each
    side, so a kink in the charge between them cannot throw the estimate
    outside; otherwise it is the two with the smallest charge. Returns
    (lock, slope) with the slope in coulombs per UI.
    """
    (x0, q0), (x1, q1) = secant_pair(points)
    if abs(x1 - x0) < 1e-4:
        raise LockPointError(f"two runs at the same offset ({x0:.5f} and {x1:.5f} UI)")
    slope = (q1 - q0) / (x1 - x0)
    if slope <= 0:
        raise LockPointError(f"mean charge does not rise with the offset ({slope:g} C/UI)")
    return x1 - q1 / slope, slope


def next_offset(points, estimate, max_step=LOCKED_MAX_STEP):
    """Offset of the next run: the estimate, kept inside the middle half of a bracket.

    A charge with a kink between the runs either side of zero would let a
    plain secant creep up on the lock point from one side, so once the
    points bracket zero each run shrinks the bracket by a quarter at least.
    Without a bracket the step from the nearest run is held to max_step.
    """
    if not points or not math.isfinite(estimate):
        raise LockPointError("the next run needs earlier runs and a finite estimate")
    below = [x for x, q in points if q < 0]
    above = [x for x, q in points if q >= 0]
    if below and above:
        low, high = max(below), min(above)
        if low > high:
            raise LockPointError(f"mean charge falls between {high:.4f} and {low:.4f} UI")
        quarter = (high - low) / 4
        return float(np.clip(estimate, low + quarter, high - quarter))
    nearest = min((x for x, _ in points), key=lambda x: abs(x - estimate))
    return float(nearest + np.clip(estimate - nearest, -max_step, max_step))


def past_a_bump(points, max_step=LOCKED_MAX_STEP):
    """Offset of the next run where the charge fell as the offset rose, with no zero between.

    The zero lies beyond the runs: max_step below the lowest offset while
    the charge is positive, and above the highest while it is negative.
    """
    if not points or not all(math.isfinite(v) for point in points for v in point):
        raise LockPointError("the next run needs earlier runs with finite offsets and charges")
    if any(q < 0 for _, q in points) and any(q >= 0 for _, q in points):
        raise LockPointError("the charge changes sign between the runs but falls with the offset")
    if points[0][1] >= 0:
        return min(x for x, _ in points) - max_step
    return max(x for x, _ in points) + max_step


def first_step(charge, max_step=LOCKED_MAX_STEP, min_step=LOCKED_MIN_STEP):
    """Offset step from the first run at one UI to the second, from its charge per transition.

    The step assumes FIRST_SLOPE times the nominal slope, within max_step,
    and is at least min_step, so that a first run that happens to sit on
    the lock point still leaves the secant two runs apart.
    """
    if not math.isfinite(charge):
        raise LockPointError(f"charge per transition {charge!r}")
    step = float(np.clip(-charge / (FIRST_SLOPE * PUMP_CURRENT * UI), -max_step, max_step))
    if abs(step) < min_step:
        step = min_step if step > 0 else -min_step
    return step


def locked_point(header, netlist, includes, folder, vdd, bal_code, vctrl, name, guess=0.0,
                 delays=NOMINAL_DELAYS, max_step=LOCKED_STEP, runs=LOCKED_RUNS, tolerance=LOCKED_TOLERANCE,
                 window=LOCKED_WINDOW, clock=None, span=None):
    """Lock point and slope of the mean charge per transition, by a secant on offset.

    The first step assumes FIRST_SLOPE times the nominal slope. The search
    stops once the estimate lies within tolerance UI of a run and, where
    span is given, the two runs of the secant lie within span UI of each
    other, so that the slope is the one at the lock point; or after runs
    runs. A pair too far apart gets a run span / 2 beyond the estimate, on
    the other side from the nearest run.
    """
    if runs < 2:
        raise LockPointError("a secant needs two runs or more")
    points = []
    target = guess
    for index in range(runs):
        run = locked_run(header, netlist, includes, folder, vdd, bal_code, vctrl, target, delays,
                         f"{name}{index}", max_step=max_step, window=window, clock=clock)
        delays = run["delays"]
        points.append((run["offset_ui"], run["charge"]))
        spice.note(f"{name}{index}: offset {run['offset_ui']:+.4f} UI, "
                   f"{run['charge'] * 1e15:+.3f} fC per transition")
        if len(points) == 1:
            target = run["offset_ui"] + first_step(run["charge"])
            continue
        try:
            lock, slope = secant_lock(points)
        except LockPointError:
            target = past_a_bump(points)
            continue
        nearest = min((x for x, _ in points), key=lambda x: abs(x - lock))
        (first, _), (second, _) = secant_pair(points)
        if abs(lock - nearest) >= tolerance:
            target = next_offset(points, lock)
        elif span is not None and abs(second - first) > span:
            target = lock - span / 2 if nearest >= lock else lock + span / 2
        else:
            break
    try:
        lock, slope = secant_lock(points)
    except LockPointError as error:
        raise LockPointError(f"{name}: no lock point after {len(points)} runs: {error}") from None
    return {
        "lock_ui": lock,
        "gain_ratio": slope / (PUMP_CURRENT * UI),
        "runs": len(points),
        "points": points,
        "delays": delays,
    }


# ----------------------------------------------------------------------------
# Placing data edges against the clock
# ----------------------------------------------------------------------------

def source_edges(bits, data_start, ui=UI):
    """Times of the data source's crossings for bits that start from a low line."""
    bits = np.asarray(bits)
    changes = np.nonzero(bits != np.concatenate(([0], bits[:-1])))[0]
    return data_start + changes * ui


def clock_sources(period, stop):
    """Rising crossings of the clock source up to stop."""
    first = CLOCK_DELAY + CLOCK_EDGE / 2
    return first + np.arange(int((stop - first) / period) + 1) * period


def path_delays(time, data, clock, sources, period, hysteresis=stimulus.HYSTERESIS):
    """Delays from the sources to the latch, for placing edges in later runs.

    Returns (data delay, clock delay): the median delay from each source
    crossing of the data to the next crossing at the latch, and the phase
    of the latch's rising clock crossings after the source's, within one
    clock period.
    """
    sources = np.asarray(sources, dtype=float)
    arrivals = waves.crossings(time, data, 0.0, "both", hysteresis)
    rises = waves.crossings(time, clock, 0.0, "rise", hysteresis)
    if sources.size == 0 or arrivals.size == 0 or rises.size < 2:
        raise LockPointError("no data or clock crossings to take the path delays from")
    index = np.searchsorted(arrivals, sources)
    seen = index < arrivals.size
    if np.count_nonzero(seen) == 0:
        raise LockPointError("no data crossing after its source")
    data_delay = float(np.median(arrivals[index[seen]] - sources[seen]))
    if not 0 < data_delay < UI:
        raise LockPointError(f"data path delay {data_delay:g} s is not within one UI")
    phases = np.mod(rises - CLOCK_DELAY - CLOCK_EDGE / 2, period)
    phases = phases[0] + np.mod(phases - phases[0] + period / 2, period) - period / 2
    return data_delay, float(np.mod(np.median(phases), period))


def latch_rises(period, delays, stop):
    """Rising clock crossings at the latch up to stop, from the path delays."""
    return clock_sources(period, stop) + delays[1]


def first_transition(bits, ui=UI):
    """Time from the start of bits to their first transition."""
    first = source_edges(bits, 0.0, ui)
    if first.size == 0:
        raise LockPointError("the pattern has no transition")
    return float(first[0])


def placed_start(phase, bits, period, delays, earliest=FIRST_EDGE, ui=UI):
    """Data start that puts the first transition of bits phase UI before a rising clock edge.

    The first transition comes no earlier than earliest.
    """
    if delays is None:
        raise LockPointError("placing data needs the path delays of an earlier run")
    first = first_transition(bits, ui)
    lead = np.mod(phase, 1.0) * ui + delays[0] + first
    rises = latch_rises(period, delays, earliest + lead + 2 * period)
    return float(rises[rises - lead + first >= earliest][0] - lead)


def edge_pwl(vdd, edges):
    """Differential PWL pairs for DIN, low at first and toggling at each of edges."""
    high, low = vdd, vdd - stimulus.DATA_SWING
    points_p = [(0.0, low)]
    level = 0
    for edge in edges:
        points_p.append((edge - stimulus.DATA_EDGE / 2, high if level else low))
        level ^= 1
        points_p.append((edge + stimulus.DATA_EDGE / 2, high if level else low))
    points_n = [(t, high + low - v) for t, v in points_p]
    return points_p, points_n


# ----------------------------------------------------------------------------
# Decision point of the retiming latch
# ----------------------------------------------------------------------------

def decision_run(header, netlist, includes, folder, vdd, bal_code, vctrl, phases, delays, name,
                 max_step=5e-12, ui=UI, lead_in=DECISION_LEAD_IN, clock=None):
    """Which side of FF1's decision point data edges at given phases fall on.

    The clock runs at exactly one UI, and one data edge, rising and falling
    in turn, is placed at each of phases (in UI, unwrapped), DECISION_SPACING
    UI apart. Returns a list of (phase, kind, top) as
    model.slip.locate_wrap takes it, with each edge's measured phase moved
    by whole UIs next to the one asked for.
    """
    asked = np.asarray(phases, dtype=float)
    if asked.ndim != 1 or asked.size == 0 or not np.all(np.isfinite(asked)):
        raise LockPointError("decision phases must be finite numbers")
    spacing = DECISION_SPACING * ui
    lead = asked.max() * ui + delays[0]
    rises = latch_rises(ui, delays, lead_in + lead + (asked.size + 2) * spacing)
    first = int(np.nonzero(rises - lead >= lead_in)[0][0])
    targets = rises[first + DECISION_SPACING * np.arange(asked.size)] - asked * ui
    din_p, din_n = edge_pwl(vdd, targets - delays[0])
    stop = targets[-1] + 3 * ui
    deck = pump_deck(header, netlist, includes, vdd, bal_code, vctrl, None, None, ui, stop,
                     max_step=max_step, output=f"{name}.txt", data=(din_p, din_n),
                     saves=CLOCK + DATA + RETIMED, title=f"ilot-clock decision point, {name}", clock=clock)
    spice.run(deck, folder, name)
    wave = waves.read_wrdata(folder / f"{name}.txt")
    for column in CLOCK + DATA + RETIMED:
        if column not in wave:
            raise waves.WaveError(f"{name}: no column {column}")
    time = wave["time"]
    found = capture_phases(time, wave[DATA[0]] - wave[DATA[1]], wave[CLOCK[0]] - wave[CLOCK[1]],
                           wave[RETIMED[0]] - wave[RETIMED[1]], start=targets[0] - ui / 2, ui=ui)
    if found["edges"].size != asked.size:
        raise LockPointError(f"{name}: {found['edges'].size} data edges at the latch, {asked.size} placed")
    measured = found["theta"] + np.round(asked - found["theta"])
    return [(float(phase), str(kind), bool(captured > 0.5))
            for phase, kind, captured in zip(measured, found["kinds"], found["captured"])]


def capture_phases(time, data, clock, retimed, start=0.0, ui=UI, hysteresis=stimulus.HYSTERESIS):
    """Phase of each data edge to the next rising clock edge and to the one that captured it.

    time, data, clock and retimed (FF1's output) are waves at the latch,
    differential. The capturing edge is the last rising clock crossing
    before FF1's output toggles, which must happen before the next data
    edge. Returns edges, kinds ("rise" or "fall"), theta and captured, in UI.
    """
    time = np.asarray(time, dtype=float)
    rising = waves.crossings(time, data, 0.0, "rise", hysteresis)
    falling = waves.crossings(time, data, 0.0, "fall", hysteresis)
    edges = np.concatenate((rising, falling))
    kinds = np.array(["rise"] * rising.size + ["fall"] * falling.size)
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    keep = edges > start
    edges, kinds = edges[keep], kinds[keep]
    if edges.size == 0:
        raise LockPointError("no data edge to place against the clock")
    rises = waves.crossings(time, clock, 0.0, "rise", hysteresis)
    toggles = waves.crossings(time, retimed, 0.0, "both", hysteresis)

    theta = np.empty(edges.size)
    captured = np.empty(edges.size)
    for index, edge in enumerate(edges):
        following = rises[rises > edge]
        if following.size == 0:
            raise LockPointError(f"no rising clock edge after the data edge at {edge:g} s")
        theta[index] = (following[0] - edge) / ui
        limit = edges[index + 1] if index + 1 < edges.size else time[-1]
        toggle = toggles[(toggles > edge) & (toggles < limit)]
        if toggle.size != 1:
            raise LockPointError(f"FF1 toggles {toggle.size} times after the data edge at {edge:g} s")
        before = rises[rises < toggle[0]]
        if before.size == 0:
            raise LockPointError(f"FF1 toggles at {toggle[0]:g} s before any clock edge")
        captured[index] = (before[-1] - edge) / ui
    return {"edges": edges, "kinds": kinds, "theta": theta, "captured": captured}


# ----------------------------------------------------------------------------
# Charge per transition
# ----------------------------------------------------------------------------

def dn_correction(period, ui=UI, current=PUMP_CURRENT):
    """Charge to add to every sample so that q is as at exactly one UI.

    DN lasts half a clock period, so a clock faster than the data shortens
    it and leaves each sample too high by the DN charge it lacks.
    """
    if not 0 < period <= ui:
        raise LockPointError(f"clock period {period:g} s is not within one UI")
    return -current * (ui - period) / 2


def transition_charges(time, data, clock, current, period, start=0.0, ui=UI, pump=PUMP_CURRENT,
                       hysteresis=stimulus.HYSTERESIS, guard=0.25, timing=None):
    """Net charge into VCTRL and clock phase of every data transition.

    time, data and clock are the waves at the retiming latch (differential),
    current the current into VCTRL. theta is the delay from the data crossing
    to the next rising clock crossing, in UI. A transition's window opens
    guard UI before its UP current starts and closes guard UI after the DN
    current after it ends, so it holds the switching glitches of both.

    Windows that would overlap (a transition one UI after another, with the
    DN of the first still on when the UP of the second starts) are merged
    into one window for the run of transitions. Its charge is shared out
    equally, less the nominal slope times each transition's phase from the
    run's mean, since theta moves by only the slip per UI inside a run. The
    idle current, taken where no window is open, is subtracted.

    timing, a (lead, lag) pair from another run at the same condition,
    places the windows of a run too short to measure them in.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise LockPointError("the current must be a finite wave on the same time points")
    if not 0 < period <= ui:
        raise LockPointError(f"clock period {period:g} s is not within one UI")
    data_edges = waves.crossings(time, data, 0.0, "both", hysteresis)
    rises = waves.crossings(time, clock, 0.0, "rise", hysteresis)
    falls = waves.crossings(time, clock, 0.0, "fall", hysteresis)
    data_edges = data_edges[data_edges > start]
    if data_edges.size < 8:
        raise LockPointError(f"{data_edges.size} data transitions, too few for q(theta)")

    # sampling edge and the falling edge that ends DN, for each transition
    after = np.searchsorted(rises, data_edges, side="right")
    whole = after < rises.size
    sample = rises[np.minimum(after, rises.size - 1)]
    after_fall = np.searchsorted(falls, sample, side="right")
    whole &= after_fall < falls.size
    fall = falls[np.minimum(after_fall, falls.size - 1)]
    theta = (sample - data_edges) / ui

    # UP onset after isolated data edges, DN end after the falling clock edge
    if timing is not None:
        lead, lag = timing
        return _charges(time, current, data_edges, theta, fall, whole, lead, lag, start, ui, pump, guard)
    gaps_before = np.diff(data_edges, prepend=-np.inf)
    gaps_after = np.diff(data_edges, append=np.inf)
    leads, lags = [], []
    for edge, before, behind, falling, phase, ok in zip(data_edges, gaps_before, gaps_after, fall, theta, whole):
        if ok and before > 1.9 * ui and 0.3 < phase < 0.9:
            onset = _first_crossing(time, current, edge, edge + 1.5 * ui, pump / 2)
            if onset is not None:
                leads.append(onset - edge)
        if ok and behind > 1.9 * ui and 0.1 < phase < 0.7:
            end = _last_crossing(time, current, falling, edge + behind, -pump / 2)
            if end is not None:
                lags.append(end - falling)
    if len(leads) < 3 or len(lags) < 3:
        raise LockPointError(f"UP onset seen {len(leads)} times and DN end {len(lags)} times, "
                             "too few to place the windows")
    lead = float(np.median(leads))
    lag = float(np.median(lags))
    return _charges(time, current, data_edges, theta, fall, whole, lead, lag, start, ui, pump, guard)


def _charges(time, current, data_edges, theta, fall, whole, lead, lag, start, ui, pump, guard):
    if not (math.isfinite(lead) and math.isfinite(lag)):
        raise LockPointError(f"UP lead {lead!r} and DN lag {lag!r}")

    # windows, merged where they would overlap
    keep = whole & (fall + lag + guard * ui < time[-1])
    opens = data_edges + lead - guard * ui
    closes = fall + lag + guard * ui
    runs = [[0]]
    for index in range(1, data_edges.size):
        if closes[runs[-1][-1]] > opens[index]:
            runs[-1].append(index)
        else:
            runs.append([index])

    # idle current between the windows
    spans = [(start, opens[0])] + [(closes[run[-1]], opens[following[0]])
                                   for run, following in zip(runs[:-1], runs[1:])]
    spans = [(a, b) for a, b in spans if b > a]
    idle_time = sum(b - a for a, b in spans)
    if idle_time < 2 * ui:
        raise LockPointError("too little idle time to take the idle current from")
    idle = sum(waves.window_mean(time, current, a, b) * (b - a) for a, b in spans) / idle_time
    net = current - idle

    charges = np.full(data_edges.size, np.nan)
    for run in runs:
        if not keep[run].all():
            continue
        a, b = opens[run[0]], closes[run[-1]]
        total = waves.window_mean(time, net, a, b) * (b - a)
        charges[run] = total / len(run) + pump * ui * (theta[run] - theta[run].mean())
    keep &= np.isfinite(charges)

    # length in bits of the run that each transition ends; the first one
    # follows the quiet lead-in
    before = np.rint(np.diff(data_edges, prepend=-np.inf) / ui)
    before[0] = LONG_RUN
    return {
        "theta": theta[keep],
        "charge": charges[keep],
        "edges": data_edges[keep],
        "before": before[keep].astype(int),
        "runs": np.array([len(run) for run in runs if keep[run].all()]),
        "idle": idle,
        "lead": lead,
        "lag": lag,
    }


def _first_crossing(time, value, start, stop, level):
    inside = (time >= start) & (time <= min(stop, time[-1]))
    if np.count_nonzero(inside) < 2:
        return None
    found = waves.crossings(time[inside], value[inside], level, "rise")
    return found[0] if found.size else None


def _last_crossing(time, value, start, stop, level):
    inside = (time >= start) & (time <= min(stop, time[-1]))
    if np.count_nonzero(inside) < 2:
        return None

    # DN ends where the current rises back through level, half the DN current
    found = waves.crossings(time[inside], value[inside], level, "rise")
    return found[-1] if found.size else None
