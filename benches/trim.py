#!/usr/bin/env python3
# ============================================================================
# trim.py  --  tester's balance trim and the static phase offset
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import band, lockpoint, prbs, spice, tester, waves  # noqa: E402
from model import slip, trim  # noqa: E402

ABOVE = ("ilot_pd", "ilot_vco")
UI = lockpoint.UI
SLIP_HZ = (1 + lockpoint.SLIP) * band.TARGET_HZ
KVCO_GUESS = 1.6e9

# VCTRL only sets the pump's output voltage here, since the slip runs take
# their clock from a source, so 5 MHz (about 3 mV) is close enough.
RING_TOLERANCE = 5e6

# Against 5 ps, a 10 ps step moved no charge per transition by more than
# 16 aC and no phase by more than 0.0005 UI in a tt slip of the extracted
# pump, and takes a third less CPU time. 20 ps moved charges by 150 aC.
MAX_STEP = 10e-12

FULL_BITS = 100

# The lock point at the corner only needs q near its zero crossing. The
# pattern's first transition comes at its seventh bit, so 0.4 UI of slip
# covers 0.32 UI of phase. The pump's drive delay is about 0.75 ns, so each
# run goes on 4 UI after its last bit to keep the last transitions.
PARTIAL_SLIPS = 0.4
PARTIAL_ABOVE = 0.14
PARTIAL_RUNS = 2
TAIL = 4

# second code for the DAC's gain, at least this far from the middle
PROBE_CODES = 4
PROBE_SLIPS = 0.3
PROBE_HISTORY = 4


def write_charges(path, samples):
    order = np.argsort(samples["edges"])
    with open(path, "w") as handle:
        handle.write("theta_ui,charge_fc\n")
        for theta, charge in zip(samples["theta"][order], samples["charge"][order]):
            handle.write(f"{theta:.5f},{charge * 1e15:.5f}\n")


def main():
    header, netlist, folder = spice.environment()
    includes = spice.levels_above(*ABOVE)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # The slips at the trim condition start their pattern early, so that its
    # first transition, at the seventh bit, comes 1 ns after the lead-in.
    # TRIM_START_SHIFT (UI) delays them, to show that the kept code does not
    # hang on their phase.
    slip_start = (lockpoint.FIRST_EDGE - lockpoint.first_transition(prbs.prbs7(FULL_BITS))
                  + float(os.environ.get("TRIM_START_SHIFT", "0")) * UI)
    cpu_start = spice.cpu_seconds()

    def spent(step):
        spice.note(f"{step}: {spice.cpu_seconds() - cpu_start:.1f} CPU s so far")

    # ------------------------------------------------------------------------
    # Tester at the trim condition: corner's process, 27 C, 1.2 V
    # ------------------------------------------------------------------------
    trim_header = tester.at_trim_condition(header)
    band_code, frequencies = tester.band_search(header, netlist, includes, folder)
    searched = (tester.SEARCH_VCTRL, frequencies[band_code])
    guess = tester.SEARCH_VCTRL + (SLIP_HZ - frequencies[band_code]) / KVCO_GUESS
    vctrl_trim, f_trim, _ = lockpoint.ring_vctrl(trim_header, netlist, includes, folder, 1.2, band_code, guess,
                                                 "ring_trim", target=SLIP_HZ, tolerance=RING_TOLERANCE,
                                                 known=[searched])
    spent("band and slip voltage")

    # UP current of every code, then one slip at the middle code
    up_trim = lockpoint.dac_currents(trim_header, netlist, folder, 1.2, vctrl_trim, "dac_trim")
    full = lockpoint.slip_samples(trim_header, netlist, includes, folder, 1.2, trim.MIDDLE_CODE, vctrl_trim,
                                  "slip_trim", slips=FULL_BITS * lockpoint.SLIP, max_step=MAX_STEP, tail=TAIL,
                                  data_start=slip_start)
    write_charges(folder / "slip_trim.csv", full)
    theta, charge, idle = full["theta"], full["charge"], full["idle"]
    spent("slip at the middle code")

    # wrap, bisected on short runs at exactly one UI around the slip's largest fall
    low, high = slip.wrap_bracket(theta, charge)

    def decide(phases):
        seen = lockpoint.decision_run(trim_header, netlist, includes, folder, 1.2, trim.MIDDLE_CODE, vctrl_trim,
                                      phases, full["delays"], f"wrap{decide.runs}", max_step=MAX_STEP)
        decide.runs += 1
        return seen

    decide.runs = 0
    wrap, _, brackets = slip.locate_wrap(decide, low, high)
    spent("wrap")

    # The DAC's current per code comes from operating points of the pump
    # alone, and a short slip at a second code scales it by the charge the
    # drive really moves. That slip repeats the bits and phases of the
    # stretch of the first where UP is widest, with a few bits before it,
    # since narrow pulses hardly pass the drive. A second whole slip would
    # cost as much as the rest.
    first = trim.choose_code(trim.code_currents(theta, charge, wrap, idle, up_trim), trim.TARGET_NA * 1e-9)
    probe = int(np.clip(trim.MIDDLE_CODE + max(PROBE_CODES, abs(first - trim.MIDDLE_CODE))
                        * (1 if first >= trim.MIDDLE_CODE else -1), 0, trim.CODES - 1))
    period = full["period"]
    bit = np.round((full["edges"] - full["delays"][0] - slip_start) / UI).astype(int)
    count = int(np.ceil(PROBE_SLIPS / lockpoint.SLIP))
    weight = trim.up_width(theta, wrap) ** 2
    best = max(range(PROBE_HISTORY, FULL_BITS - count + 1),
               key=lambda k: weight[(bit >= k) & (bit < k + count - PROBE_HISTORY)].sum())
    first_bit = best - PROBE_HISTORY
    moved = slip_start + first_bit * UI
    shift = np.floor((moved - lockpoint.LEAD_IN) / period) * period
    short = lockpoint.slip_samples(trim_header, netlist, includes, folder, 1.2, probe, vctrl_trim,
                                   "slip_probe", slips=PROBE_SLIPS, max_step=MAX_STEP, tail=TAIL,
                                   data_start=moved - shift, timing=(full["lead"], full["lag"]),
                                   first_bit=first_bit)
    write_charges(folder / "slip_probe.csv", short)
    settled = short["edges"] + shift >= slip_start + best * UI
    mine, theirs = trim.paired(short["edges"][settled] + shift, full["edges"])
    gain = trim.dac_gain(short["theta"][settled][mine], short["charge"][settled][mine], charge[theirs], wrap,
                         up_trim[probe] - up_trim[trim.MIDDLE_CODE])
    currents = trim.code_currents(theta, charge, wrap, idle, up_trim, gain=gain)
    bal_code = trim.choose_code(currents, trim.TARGET_NA * 1e-9)
    spent("second code")

    # lock points at the trim condition, q at exactly one UI
    at_one_ui = charge + lockpoint.dn_correction(full["period"]) + slip.idle_charge(idle)
    crossing_trim, slope_trim = slip.zero_crossing(theta, at_one_ui, wrap)
    centred_current = trim.centred_current(theta, charge, wrap, idle, crossing_trim, slope_trim)
    step = up_trim[bal_code] - up_trim[trim.MIDDLE_CODE]
    expected, _ = slip.zero_crossing(theta, trim.code_charge(theta, at_one_ui, wrap, step, gain), wrap)

    # ------------------------------------------------------------------------
    # Corner: lock voltage at 1.25 GHz, then a partial slip at the kept code
    # ------------------------------------------------------------------------
    if temp == 27 and vdd == 1.2:
        known = [searched, (vctrl_trim, f_trim)]
        guess = band.secant_preset(known)
    else:
        known = []
        guess = vctrl_trim - lockpoint.SLIP * band.TARGET_HZ / KVCO_GUESS
    kvco = KVCO_GUESS
    if abs(vctrl_trim - searched[0]) > 2e-3:
        kvco = float(np.clip((f_trim - searched[1]) / (vctrl_trim - searched[0]), KVCO_GUESS / 4, 4 * KVCO_GUESS))
    vctrl, _, _ = lockpoint.ring_vctrl(header, netlist, includes, folder, vdd, band_code, guess, "ring_corner",
                                       tolerance=RING_TOLERANCE, known=known, gain=kvco)
    up_corner = lockpoint.dac_currents(header, netlist, folder, vdd, vctrl, "dac_corner",
                                       codes=sorted({trim.MIDDLE_CODE, bal_code}))
    spent("lock voltage at the corner")

    # A partial slip starts above the crossing expected from the trim
    # condition, since theta falls as the clock slips, and reaches further
    # below it, where the corners' drift has taken it. If the crossing lies
    # outside, one more is run round the crossing of a line through it.
    parts = []
    start = expected + PARTIAL_ABOVE
    for index in range(PARTIAL_RUNS):
        part = lockpoint.slip_samples(header, netlist, includes, folder, vdd, bal_code, vctrl,
                                      f"slip_corner{index}", slips=PARTIAL_SLIPS, start_phase=start,
                                      delays=full["delays"], max_step=MAX_STEP, tail=TAIL)
        write_charges(folder / f"slip_corner{index}.csv", part)
        parts.append(part)
        part_theta = np.concatenate([p["theta"] for p in parts])
        part_charge = np.concatenate([p["charge"] + lockpoint.dn_correction(p["period"])
                                      + slip.idle_charge(p["idle"]) for p in parts])
        try:
            crossing, slope = slip.zero_crossing(part_theta, part_charge)
            break
        except slip.SlipError as error:
            if index + 1 == PARTIAL_RUNS:
                raise
            spice.note(f"partial slip {index}: {error}")
            fit = np.polyfit(part_theta, part_charge, 1)
            start = -fit[1] / fit[0] + PARTIAL_ABOVE

    # code 16 at the corner, from the same samples with the DAC step undone
    back = up_corner[trim.MIDDLE_CODE] - up_corner[bal_code]
    crossing_middle, _ = slip.zero_crossing(part_theta, trim.code_charge(part_theta, part_charge, wrap, back, gain))
    cpu = spice.cpu_seconds() - cpu_start

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    neighbour = bal_code + 1 if bal_code + 1 < trim.CODES else bal_code - 1
    per_code = (currents[neighbour] - currents[bal_code]) / (neighbour - bal_code)
    split = brackets.get("rise", (np.nan, np.nan)), brackets.get("fall", (np.nan, np.nan))
    print(f"spo_untrimmed_ui = {slip.static_offset(crossing_middle):.5f}")
    print(f"spo_trimmed_ui = {slip.static_offset(crossing):.5f}")
    print(f"spo_trimmed_error_ui = {slip.crossing_error(part_theta, part_charge, crossing, slope):.5f}")
    print(f"bal_code = {bal_code}")
    print(f"band_code = {band_code}")
    print(f"wrap_ui = {wrap:.4f}")
    print(f"wrap_split_ui = {np.mean(split[0]) - np.mean(split[1]):.4f}")
    print(f"wrap_gap_ui = {high - low:.4f}")
    print(f"wrap_runs = {decide.runs}")
    print(f"wrap_band_ui = {max(b - a for a, b in brackets.values()):.4f}")
    print(f"slip_middle_na = {currents[trim.MIDDLE_CODE] * 1e9:.2f}")
    print(f"slip_kept_na = {currents[bal_code] * 1e9:.2f}")
    print(f"slip_per_code_na = {per_code * 1e9:.3f}")
    print(f"target_na = {trim.TARGET_NA:.2f}")
    print(f"centred_na = {centred_current * 1e9:.2f}")
    print(f"dac_lsb_na = {(up_trim[31] - up_trim[0]) / 31 * 1e9:.2f}")
    print(f"dac_gain = {gain:.3f}")
    print(f"probe_code = {probe}")
    print(f"probe_pairs = {mine.size}")
    print(f"lock_trim_ui = {slip.static_offset(crossing_trim):.5f}")
    print(f"lock_trim_kept_ui = {slip.static_offset(expected):.5f}")
    print(f"gain_ratio = {slope / (lockpoint.PUMP_CURRENT * UI):.4f}")
    print(f"gain_ratio_trim = {slope_trim / (lockpoint.PUMP_CURRENT * UI):.4f}")
    print(f"vctrl_trim_v = {vctrl_trim:.5f}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"idle_trim_na = {idle * 1e9:.3f}")
    print(f"idle_na = {parts[-1]['idle'] * 1e9:.3f}")
    print(f"transitions_trim = {theta.size}")
    print(f"transitions = {part_theta.size}")
    print(f"partial_runs = {len(parts)}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, lockpoint.LockPointError, ValueError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
