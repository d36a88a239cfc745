#!/usr/bin/env python3
# ============================================================================
# band.py  --  band search at 27 C, tuning margin at the row's condition
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import band, spice, tester, waves  # noqa: E402

RANGE = (0.35, 0.75)
ABOVE = ("ilot_vco",)


def main():
    header, netlist, folder = spice.environment()
    includes = spice.levels_above(*ABOVE)
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu_start = spice.cpu_seconds()

    code, frequencies = tester.band_search(header, netlist, includes, folder)

    # held code at the row's supply and temperature
    low = tester.ring_frequency(header, netlist, includes, folder, vdd, code, RANGE[0], "low")
    high = tester.ring_frequency(header, netlist, includes, folder, vdd, code, RANGE[1], "high")
    print(f"band_code = {code}")
    print(f"f_low_ghz = {low / 1e9:.5f}")
    print(f"f_high_ghz = {high / 1e9:.5f}")
    print(f"margin_pct = {band.margin_pct(low, high):.3f}")
    print(f"cpu_s = {spice.cpu_seconds() - cpu_start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, ValueError, KeyError) as error:
        print(f"band bench failed: {error}", file=sys.stderr)
        sys.exit(1)
