#!/usr/bin/env python3
# ============================================================================
# preset_hold.py  --  settling of the slow lines after power-up
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import waves  # noqa: E402

# pump bias lines, drive bias, dummy reservoir and the filter's C1 node
LINES = ("ibias", "pbias", "vcp", "vcn", "nbdrv", "vdum", "nz")

# VDD and IREF are valid at the end of the deck's ramp
RAMP_END = 1.1e-9

# 1 mV on C1 moves the ring by 1.55 MHz at tt, a fifth of the lock-in
# range there
TOLERANCE = 1e-3
NS = 1e9


def settle_times(wave, tolerance=TOLERANCE, start=RAMP_END, lines=LINES):
    """Time from start until each line stays within tolerance of its operating point.

    The deck writes every line as its distance from the operating point.
    """
    missing = [name for name in ("time",) + tuple(lines) if name not in wave]
    if missing:
        raise waves.WaveError("missing columns: " + ", ".join(missing))
    time = wave["time"]
    return {name: max(waves.settle_time(time, wave[name], tolerance) - start, 0.0) for name in lines}


def slowest(times):
    """Settling time of the line that settles last."""
    if not times:
        raise waves.WaveError("no settling time")
    return max(times.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = waves.read_wrdata(folder / "preset_hold.txt")
    times = settle_times(wave)
    for name, value in times.items():
        print(f"settle_{name}_ns = {value * NS:.1f}")
    print(f"preset_hold_ns = {slowest(times) * NS:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveError, OSError) as error:
        print(f"preset_hold failed: {error}", file=sys.stderr)
        sys.exit(1)
