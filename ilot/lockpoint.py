# ============================================================================
# lockpoint.py  --  lock point of the detector driving the pump
# ============================================================================
import math

import numpy as np

from model import slip

from . import band, figures, prbs, spice, stimulus, tester, waves

UI = stimulus.UI
PUMP_CURRENT = stimulus.PUMP_CURRENT
SLIP = 0.01
SLIPS = 1.25
LEAD_IN = 3e-9
FIRST_EDGE = 4e-9
FREQUENCY_TOLERANCE = 0.5e6
MAX_RUNS = 6
SECANT_STEP = 0.02
VCTRL_LIMITS = (0.3, 0.8)
FIT_HALF_WIDTH = 0.2
DENSITY = 64 / 127

# CML clock source like the ring's output
CLOCK_DROP = 0.2
CLOCK_SWING = 0.3
CLOCK_EDGE = 80e-12
CLOCK_SOURCE = 400
CLOCK_DELAY = 0.1e-9

# Decision runs: edges two UI apart, so that FF1 has settled before the next
DECISION_SPACING = 2
DECISION_LEAD_IN = 2e-9

# Waves read back from a slip run. The forcing source's current is positive
# while the pump drives charge into VCTRL.
CLOCK = ("v(xpd.ckl_p)", "v(xpd.ckl_n)")
DATA = ("v(xpd.dbuf_p)", "v(xpd.dbuf_n)")
FORCE = "i(vforce)"
RETIMED = ("v(q1_p)", "v(q1_n)")


class LockPointError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Testbench decks
# ----------------------------------------------------------------------------

def pump_deck(header, netlist, includes, vdd, bal_code, vctrl, bits, data_start, period, stop,
              max_step=5e-12, output="slip.txt", title="ilot-clock detector driving the pump",
              data=None, saves=CLOCK + DATA + (FORCE,)):
    """Deck of ilot_pd driving ilot_cp with VCTRL forced through 20 Ohm.

    The clock comes from a CML source through the detector's own clock
    buffer, and the data is PRBS from 50 Ohm, or the PWL pair data. The bias
    is ilot_bias fed with 20 uA, its ring output loaded by the ring's input
    diode.
    """
    din_p, din_n = data if data is not None else stimulus.data_pwl(vdd, data_start, bits)
    high = vdd - CLOCK_DROP + CLOCK_SWING / 2
    low = vdd - CLOCK_DROP - CLOCK_SWING / 2
    width = period / 2 - CLOCK_EDGE
    pins = stimulus.static_pins(("bal4", "bal3", "bal2", "bal1", "bal0"), bal_code)
    return stimulus.preamble(title, header, netlist, includes, vdd) + f"""vdrv  vdrive 0 {vdd}

* bias, its ring copy into the ring's input diode
iref  vdrive iref dc 20u
xbias vdd 0 iref ib_pd ib_cp ib_vco ilot_bias
xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* detector and pump
xpd   vdd 0 din_p din_n vck_p vck_n q1_p q1_n ck_p ck_n up_p up_n dn_p dn_n nbias ib_pd ilot_pd
xcp   vdd 0 up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ib_cp ilot_cp

* RDATA and RCLK buffers, each loaded by a CML input and 50 fF
xrdat vdd 0 q1_p q1_n rdata_p rdata_n nbias cml_buf
xrclk vdd 0 ck_p ck_n rclk_p rclk_n nbias cml_buf
{stimulus.OUTPUT_LOADS}
* wire loads of ilot_core
cw_vck_p  vck_p  0 8f
cw_vck_n  vck_n  0 8f
cw_up_p   up_p   0 10f
cw_up_n   up_n   0 10f
cw_dn_p   dn_p   0 10f
cw_dn_n   dn_n   0 10f
cw_q1_p   q1_p   0 6f
cw_q1_n   q1_n   0 6f
cw_ck_p   ck_p   0 6f
cw_ck_n   ck_n   0 6f
cw_vctrl  vctrl  0 15f
cw_nbias  nbias  0 10f

* static pins
{pins}

{stimulus.data_source(din_p, din_n)}
* clock source at the ring's levels, 400 Ohm per side
vckp  sckp 0 pulse({low:.4f} {high:.4f} {CLOCK_DELAY:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {period:.6e})
vckn  sckn 0 pulse({high:.4f} {low:.4f} {CLOCK_DELAY:.3e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.6e} {period:.6e})
rckp  sckp vck_p {CLOCK_SOURCE}
rckn  sckn vck_n {CLOCK_SOURCE}

* VCTRL forced by the tester line
vforce force 0 {vctrl:.6f}
rforce force vctrl 20

""" + stimulus.transient(stop, max_step, saves, output)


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

def slip_run(header, netlist, includes, folder, vdd, bal_code, vctrl, name, slips=SLIPS, slip=SLIP,
             data_start=LEAD_IN, max_step=5e-12, tail=2, first_bit=0):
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
                     title=f"ilot-clock detector driving the pump, {name}")
    spice.run(deck, folder, name, timeout=3 * 3600)
    return waves.read_wrdata(folder / f"{name}.txt"), period


def slip_samples(header, netlist, includes, folder, vdd, bal_code, vctrl, name, slips=SLIPS, slip=SLIP,
                 start_phase=None, delays=None, max_step=5e-12, tail=2, data_start=LEAD_IN, timing=None,
                 first_bit=0):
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
                            data_start=data_start, max_step=max_step, tail=tail, first_bit=first_bit)
    for column in CLOCK + DATA + (FORCE,):
        if column not in wave:
            raise waves.WaveError(f"{name}: no column {column}")
    time = wave["time"]
    clock = wave[CLOCK[0]] - wave[CLOCK[1]]
    data = wave[DATA[0]] - wave[DATA[1]]
    samples = transition_charges(time, data, clock, wave[FORCE], period, start=LEAD_IN, timing=timing)
    samples["period"] = period
    samples["delays"] = path_delays(time, data, clock, source_edges(bits, data_start), period)
    return samples


def characterise(header, netlist, includes, folder, vdd, bal_code, vctrl, name, slips=SLIPS, max_step=5e-12):
    """Lock point and slope of q(theta) from one slip run.

    The charge is q at exactly one UI, with each transition's share of the
    idle current added, because the loop integrates that current too.
    """
    samples = slip_samples(header, netlist, includes, folder, vdd, bal_code, vctrl, name, slips,
                           max_step=max_step)
    charge = samples["charge"] + dn_correction(samples["period"]) + samples["idle"] * UI / DENSITY
    lock, slope, wrap = lock_point(samples["theta"], charge)
    return {
        "lock_ui": lock,
        "lock_error_ui": lock_error(samples["theta"], charge, lock, slope, wrap),
        "gain_ratio": slope / (PUMP_CURRENT * UI),
        "wrap_ui": wrap,
        "transitions": samples["theta"].size,
        "idle_na": samples["idle"] * 1e9,
        "up_lead_ps": samples["lead"] * 1e12,
        "dn_lag_ps": samples["lag"] * 1e12,
        "theta": samples["theta"],
        "charge": charge,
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
                 max_step=5e-12, ui=UI, lead_in=DECISION_LEAD_IN):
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
                     saves=CLOCK + DATA + RETIMED, title=f"ilot-clock decision point, {name}")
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
    return {
        "theta": theta[keep],
        "charge": charges[keep],
        "edges": data_edges[keep],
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


# ----------------------------------------------------------------------------
# Lock point and slope
# ----------------------------------------------------------------------------

def lock_point(theta, charge, half_width=FIT_HALF_WIDTH, minimum=4):
    """Zero crossing and slope of q(theta), and where q wraps.

    theta is in UI (any real, taken modulo 1) and charge in coulombs. q is a
    sawtooth that rises through zero at the lock point and falls by about
    one UI of pump charge at the wrap, which lies at the retiming latch's
    decision point near 0 or 1 UI. The wrap is the largest fall between
    neighbours in phase, taken round the circle. A line through the middle
    of the ramp (0.2 to 0.8 UI from the wrap) gives a first zero crossing,
    which pattern-dependent scatter could not shift much. A line is then
    fitted to the samples within half_width UI of it, twice, and its slope
    is the slope at the lock point.

    Returns (lock, slope, wrap): lock is the zero crossing less 0.5, the
    offset of the sampling edge from the eye centre in UI (positive late),
    slope is in coulombs per UI and wrap in UI within [0, 1).
    """
    theta = np.asarray(theta, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if theta.ndim != 1 or theta.shape != charge.shape:
        raise LockPointError("theta and charge must be flat lists of equal length")
    if theta.size < 2 * minimum:
        raise LockPointError(f"{theta.size} samples, too few for a lock point")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(charge))):
        raise LockPointError("a sample of q(theta) is not finite")

    # wrap: largest fall between neighbours, round the circle
    phase = np.mod(theta, 1.0)
    order = np.argsort(phase, kind="stable")
    phase, charge = phase[order], charge[order]
    falls = charge - np.roll(charge, -1)
    index = int(np.argmax(falls))
    following = (index + 1) % phase.size
    gap = phase[following] - phase[index]
    if gap < 0:
        gap += 1.0
    wrap = float(np.mod(phase[index] + gap / 2, 1.0))
    if falls[index] <= 0:
        raise LockPointError("q(theta) has no wrap")

    # ramp fitted from the wrap, as the model does
    try:
        crossing, slope = slip.zero_crossing(phase, charge, wrap, half_width, minimum, margin=0.0)
        lock = slip.static_offset(crossing)
    except slip.SlipError as error:
        raise LockPointError(str(error)) from None
    return lock, float(slope), wrap


def lock_error(theta, charge, lock, slope, wrap, half_width=FIT_HALF_WIDTH):
    """Standard error in UI of the zero crossing of the line that lock_point fits.

    The scatter about the line is mostly the pump's pattern dependence, so
    this says how far another PRBS phase could move the lock point.
    """
    theta = np.asarray(theta, dtype=float)
    charge = np.asarray(charge, dtype=float)
    rotated = np.mod(theta - wrap, 1.0)
    zero = np.mod(lock + 0.5 - wrap, 1.0)
    near = np.abs(rotated - zero) <= half_width
    count = np.count_nonzero(near)
    if count < 3 or slope <= 0:
        raise LockPointError("too few samples near the lock point for its error")
    residual = charge[near] - slope * (rotated[near] - zero)
    spread = np.sqrt(np.sum(residual ** 2) / (count - 2))
    centre = rotated[near].mean()
    leverage = 1 / count + (zero - centre) ** 2 / np.sum((rotated[near] - centre) ** 2)
    return float(spread / slope * np.sqrt(leverage))
