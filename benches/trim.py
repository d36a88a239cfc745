#!/usr/bin/env python3
# ============================================================================
# trim.py  --  tester's balance trim and the static phase offset
# ============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import band, lockpoint, prbs, spice, tester, waves  # noqa: E402
from model import slip, trim  # noqa: E402

ABOVE = ("ilot_pd", "ilot_vco", "ilot_front")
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

# The lock point at the corner comes from runs at exactly one UI at the kept
# code, which the trim aims to centre. The pump's drive delay is about
# 0.75 ns, so each slip goes on 4 UI after its last bit to keep the last
# transitions.
TAIL = 4
LOCK_RUNS = 4
LOCK_TOLERANCE = 0.005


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
    vctrl_trim, f_trim, runs = lockpoint.ring_vctrl(trim_header, netlist, includes, folder, 1.2, band_code, guess,
                                                    "ring_trim", target=SLIP_HZ, tolerance=RING_TOLERANCE,
                                                    known=[searched])
    shape_trim = lockpoint.ring_run_shape(folder, f"ring_trim{runs - 1}")
    spent("band and slip voltage")

    # UP current of every code, then one slip at the middle code
    up_trim = lockpoint.dac_currents(trim_header, netlist, folder, 1.2, vctrl_trim, "dac_trim")
    full = lockpoint.slip_samples(trim_header, netlist, includes, folder, 1.2, trim.MIDDLE_CODE, vctrl_trim,
                                  "slip_trim", slips=FULL_BITS * lockpoint.SLIP, max_step=MAX_STEP, tail=TAIL,
                                  data_start=slip_start, clock=shape_trim)
    write_charges(folder / "slip_trim.csv", full)
    theta, charge, idle = full["theta"], full["charge"], full["idle"]
    spent("slip at the middle code")

    # wrap, bisected on short runs at exactly one UI around the slip's largest fall
    low, high = slip.wrap_bracket(theta, charge)

    def decide(phases):
        seen = lockpoint.decision_run(trim_header, netlist, includes, folder, 1.2, trim.MIDDLE_CODE, vctrl_trim,
                                      phases, full["delays"], f"wrap{decide.runs}", max_step=MAX_STEP,
                                      clock=shape_trim)
        decide.runs += 1
        decide.edges += len(phases)
        return seen

    decide.runs = 0
    decide.edges = 0
    wrap, _, brackets = slip.locate_wrap(decide, low, high)
    spent("wrap")

    # The DAC's current per code comes from operating points of the pump
    # alone, moved by the UP width of each transition. A short slip at a
    # second code, which was meant to scale that by the charge the drive
    # really moves, gave scales from 0.5 to 3.2 on one part, so none is taken.
    before = full["before"]
    currents = trim.code_currents(theta, charge, wrap, idle, up_trim, before=before)
    phase_weighed = slip.slip_current(theta, charge, wrap, idle)
    bal_code = trim.choose_code(currents, trim.TARGET_NA * 1e-9)

    # TRIM_TESTER_SLIPS runs the whole core as the tester sees it, for that
    # many slips at the middle and the kept code, then replays each run's
    # ring on the model's deck over the same window, so that the two see the
    # same transitions at the same phases
    tester_slips = int(os.environ.get("TRIM_TESTER_SLIPS", "0"))
    if tester_slips:
        core_includes = spice.levels_above(*ABOVE, "ilot_core")
        codes = (trim.MIDDLE_CODE, bal_code)

        def core_reading(code):
            return tester.core_slip_current(header, netlist, core_includes, folder, band_code, code, vctrl_trim,
                                            tester_slips, f"core_slip{code}", max_step=MAX_STEP)

        def replay(code):
            return lockpoint.replayed_slip(trim_header, netlist, includes, folder, 1.2, code, vctrl_trim,
                                           tester_slips, readings[code], f"replay{code}", max_step=MAX_STEP)

        with ThreadPoolExecutor(max_workers=2) as pool:
            readings = dict(zip(codes, pool.map(core_reading, codes)))
            replays = dict(zip(codes, pool.map(replay, codes)))
        spent("whole-core slips and their replays")

    # lock points that the slip's own samples give at the trim condition
    at_one_ui = charge + lockpoint.dn_correction(full["period"]) + slip.idle_charge(idle)
    crossing_trim, slope_trim = slip.zero_crossing(theta, at_one_ui, wrap)
    step = up_trim[bal_code] - up_trim[trim.MIDDLE_CODE]
    expected, _ = slip.zero_crossing(theta, trim.code_charge(theta, at_one_ui, wrap, step), wrap)

    # ------------------------------------------------------------------------
    # Corner: lock voltage at 1.25 GHz, then runs at exactly one UI at the kept code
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
    vctrl, _, runs = lockpoint.ring_vctrl(header, netlist, includes, folder, vdd, band_code, guess, "ring_corner",
                                          tolerance=RING_TOLERANCE, known=known, gain=kvco)
    shape = lockpoint.ring_run_shape(folder, f"ring_corner{runs - 1}")
    up_corner = lockpoint.dac_currents(header, netlist, folder, vdd, vctrl, "dac_corner",
                                       codes=sorted({trim.MIDDLE_CODE, bal_code}))
    spent("lock voltage at the corner")

    locked = lockpoint.locked_point(header, netlist, includes, folder, vdd, bal_code, vctrl, "locked",
                                    delays=full["delays"], runs=LOCK_RUNS, tolerance=LOCK_TOLERANCE, clock=shape)
    lock = locked["lock_ui"]
    slope = locked["gain_ratio"] * lockpoint.PUMP_CURRENT * UI

    # code 16 at the corner, from the same runs with the DAC step undone,
    # and the slip current that would have centred this part
    back = up_corner[trim.MIDDLE_CODE] - up_corner[bal_code]
    lock_middle, _ = lockpoint.secant_lock([(x, trim.locked_code_charge(x, q, back))
                                            for x, q in locked["points"]])
    centred_current = trim.centred_current(theta, charge, wrap, idle, 0.5 + lock, slope, step, before=before)
    cpu = spice.cpu_seconds() - cpu_start

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    neighbour = bal_code + 1 if bal_code + 1 < trim.CODES else bal_code - 1
    per_code = (currents[neighbour] - currents[bal_code]) / (neighbour - bal_code)
    split = brackets.get("rise", (np.nan, np.nan)), brackets.get("fall", (np.nan, np.nan))
    print(f"spo_untrimmed_ui = {lock_middle:.5f}")
    print(f"spo_trimmed_ui = {lock:.5f}")
    print(f"spo_trimmed_step_ui = {abs(lock - locked['points'][-1][0]):.5f}")
    print(f"bal_code = {bal_code}")
    print(f"band_code = {band_code}")
    print(f"wrap_ui = {wrap:.4f}")
    print(f"wrap_split_ui = {np.mean(split[0]) - np.mean(split[1]):.4f}")
    print(f"wrap_gap_ui = {high - low:.4f}")
    print(f"wrap_runs = {decide.runs}")
    print(f"wrap_edges = {decide.edges}")
    print(f"wrap_band_ui = {max(b - a for a, b in brackets.values()):.4f}")
    print(f"slip_middle_na = {currents[trim.MIDDLE_CODE] * 1e9:.2f}")
    print(f"slip_kept_na = {currents[bal_code] * 1e9:.2f}")
    print(f"slip_middle_phase_weighed_na = {phase_weighed * 1e9:.2f}")
    print(f"slip_per_code_na = {per_code * 1e9:.3f}")
    print(f"target_na = {trim.TARGET_NA:.2f}")
    print(f"centred_na = {centred_current * 1e9:.2f}")
    print(f"dac_lsb_na = {(up_trim[31] - up_trim[0]) / 31 * 1e9:.2f}")
    print(f"lock_trim_ui = {slip.static_offset(crossing_trim):.5f}")
    print(f"lock_trim_kept_ui = {slip.static_offset(expected):.5f}")
    print(f"gain_ratio = {locked['gain_ratio']:.4f}")
    print(f"gain_ratio_trim = {slope_trim / (lockpoint.PUMP_CURRENT * UI):.4f}")
    print(f"vctrl_trim_v = {vctrl_trim:.5f}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"idle_trim_na = {idle * 1e9:.3f}")
    print(f"transitions_trim = {theta.size}")
    print(f"locked_runs = {locked['runs']}")
    if tester_slips:
        for code, reading in readings.items():
            label = "middle" if code == trim.MIDDLE_CODE else "kept"
            deck = replays[code]
            samples = deck["samples"]
            by_slip = trim.slip_by_slip(samples["theta"], samples["charge"], samples["before"], samples["edges"],
                                        wrap, samples["idle"], *reading["window"], reading["slips"])
            print(f"tester_{label}_na = {reading['current'] * 1e9:.2f}")
            print(f"tester_{label}_codes = {(reading['current'] - currents[code]) / per_code:.2f}")
            print(f"tester_{label}_slips = {reading['slips']}")
            print(f"tester_{label}_rclk_ghz = {reading['frequency'] / 1e9:.5f}")
            print(f"replay_{label}_na = {deck['current'] * 1e9:.2f}")
            print(f"replay_{label}_gap_na = {(reading['current'] - deck['current']) * 1e9:.2f}")
            print(f"replay_{label}_idle_na = {samples['idle'] * 1e9:.2f}")
            covered = by_slip[np.isfinite(by_slip)]
            if covered.size < 3:
                raise ValueError(f"code {code}: the model gives a figure for {covered.size} of "
                                 f"{by_slip.size} slips of the replay")
            print(f"replay_{label}_model_na = {np.mean(covered) * 1e9:.2f}")
            print(f"replay_{label}_model_sd_na = {np.std(covered, ddof=1) * 1e9:.2f}")
            print(f"replay_{label}_model_slips = {covered.size}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, lockpoint.LockPointError, ValueError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
