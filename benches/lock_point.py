#!/usr/bin/env python3
# ============================================================================
# lock_point.py  --  lock point of the detector driving the pump
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ilot import band, lockpoint, spice, tester, waves  # noqa: E402
from model import slip  # noqa: E402

BAL_CODE = 16
ABOVE = ("ilot_pd", "ilot_vco", "ilot_front")
SLOPE_WIDTHS = (0.01, 0.05)
SLIP_BITS = 100


def main():
    header, netlist, folder = spice.environment()
    includes = spice.levels_above(*ABOVE)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    cpu_start = spice.cpu_seconds()

    # band, lock voltage and runs at exactly one UI at the trim condition
    code, frequencies = tester.band_search(header, netlist, includes, folder)
    guess = tester.SEARCH_VCTRL + (band.TARGET_HZ - frequencies[code]) / 1.6e9
    trim_header = tester.at_trim_condition(header)
    vctrl_trim, _, runs = lockpoint.ring_vctrl(trim_header, netlist, includes, folder, 1.2, code, guess, "ring_trim")
    shape = lockpoint.ring_run_shape(folder, f"ring_trim{runs - 1}")
    vctrl_slip, _, runs = lockpoint.ring_vctrl(trim_header, netlist, includes, folder, 1.2, code, vctrl_trim,
                                               "ring_slip", target=(1 + lockpoint.SLIP) * band.TARGET_HZ)
    shape_slip = lockpoint.ring_run_shape(folder, f"ring_slip{runs - 1}")
    trim = lockpoint.locked_point(trim_header, netlist, includes, folder, 1.2, BAL_CODE, vctrl_trim, "locked_trim",
                                  clock=shape)

    # A corner at 27 C and 1.2 V is the trim condition itself, so its runs are not repeated.
    if temp == 27 and vdd == 1.2:
        vctrl, corner = vctrl_trim, trim
    else:
        vctrl, _, runs = lockpoint.ring_vctrl(header, netlist, includes, folder, vdd, code, vctrl_trim, "ring_corner")
        shape = lockpoint.ring_run_shape(folder, f"ring_corner{runs - 1}")
        corner = lockpoint.locked_point(header, netlist, includes, folder, vdd, BAL_CODE, vctrl, "locked_corner",
                                        guess=trim["lock_ui"], delays=trim["delays"], clock=shape)
    # slope of the mean charge over +-0.01 and +-0.05 UI round the lock point
    slopes = {}
    for width in SLOPE_WIDTHS:
        ends = [lockpoint.locked_run(header, netlist, includes, folder, vdd, BAL_CODE, vctrl,
                                     corner["lock_ui"] + side * width, corner["delays"],
                                     f"slope{width:g}_{index}", clock=shape)
                for index, side in enumerate((-1, 1))]
        (x0, q0), (x1, q1) = ((run["offset_ui"], run["charge"]) for run in ends)
        slopes[width] = (q1 - q0) / (x1 - x0) / (lockpoint.PUMP_CURRENT * lockpoint.UI)

    # one slip at the trim condition against a straight sawtooth
    full = lockpoint.slip_samples(trim_header, netlist, includes, folder, 1.2, BAL_CODE, vctrl_slip, "slip_trim",
                                  slips=SLIP_BITS * lockpoint.SLIP, max_step=lockpoint.LOCKED_STEP, tail=4,
                                  clock=shape_slip)
    low, high = slip.wrap_bracket(full["theta"], full["charge"])
    rms = slip.sawtooth_rms(full["theta"], full["charge"], np.mod((low + high) / 2, 1.0))
    cpu = spice.cpu_seconds() - cpu_start

    print(f"band_code = {code}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"vctrl_trim_v = {vctrl_trim:.5f}")
    print(f"lock_ui = {corner['lock_ui']:.5f}")
    print(f"gain_ratio = {corner['gain_ratio']:.4f}")
    print(f"lock_trim_ui = {trim['lock_ui']:.5f}")
    print(f"gain_ratio_trim = {trim['gain_ratio']:.4f}")
    print(f"drift_ui = {corner['lock_ui'] - trim['lock_ui']:.5f}")
    for width, ratio in slopes.items():
        print(f"gain_ratio_{round(width * 100):02d} = {ratio:.4f}")
    print(f"slope_spread_pct = {100 * (slopes[0.05] / slopes[0.01] - 1):.2f}")
    print(f"sawtooth_rms_fc = {rms * 1e15:.3f}")
    print(f"runs = {corner['runs']}")
    print(f"runs_trim = {trim['runs']}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, lockpoint.LockPointError, ValueError, KeyError) as error:
        print(f"lock_point bench failed: {error}", file=sys.stderr)
        sys.exit(1)
