#!/usr/bin/env python3
# ============================================================================
# lock_in.py  --  cycle slipping from power-up on the loop model
# ============================================================================
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import band, lockpoint, loop_elements, spice, tester, waves  # noqa: E402
from model import lockin, transfer  # noqa: E402

ABOVE = ("ilot_pd", "ilot_vco", "ilot_front")

# Nothing in the macro presets VCTRL, so the loop starts from a discharged
# filter at 0 V, where only the band current feeds the ring.
START_VCTRL = 0.0

# supply and temperature ends of the band row
SUPPLY_ENDS = (1.08, 1.32)
TEMPERATURE_ENDS = (-40, 85)

# model run from power-up, about 3000 times the zero's time constant
RUN = 1e-3


def start_conditions(vdd, temp):
    """The corner's own supply and temperature, then every end not already among them."""
    conditions = {"corner": (vdd, temp)}
    for supply in SUPPLY_ENDS:
        for temperature in TEMPERATURE_ENDS:
            if (supply, temperature) != (vdd, temp):
                name = (f"{'low' if supply == SUPPLY_ENDS[0] else 'high'}_"
                        f"{'cold' if temperature == TEMPERATURE_ENDS[0] else 'hot'}")
                conditions[name] = (supply, temperature)
    return conditions


def start_frequency(header, netlist, includes, folder, code, supply, temperature, name):
    wave = tester.ring_run(tester.at_condition(header, temperature, supply), netlist, includes, folder, supply,
                           code, START_VCTRL, name)
    frequency = tester.frequency_or_rest(wave["time"], wave["v(vck_p)"] - wave["v(vck_n)"])
    spice.note(f"{name}: {supply:g} V, {temperature:g} C, VCTRL {START_VCTRL:g} V gives "
               f"{frequency / 1e9:.4f} GHz")
    return frequency


def cpu_seconds():
    return spice.cpu_seconds() + time.process_time()


def main():
    header, netlist, folder = spice.environment()
    includes = spice.levels_above(*ABOVE)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    cpu_start = cpu_seconds()

    # loop at the corner, as the jitter bench builds it
    elements = loop_elements.measure(header, netlist, includes, folder, vdd, temp)
    code = elements["band_code"]

    # ring at the starting VCTRL over the band row's drift
    starts = {name: start_frequency(header, netlist, includes, folder, code, supply, temperature, f"start_{name}")
              for name, (supply, temperature) in start_conditions(vdd, temp).items()}
    running = {name: frequency for name, frequency in starts.items() if frequency > 0}
    if not running:
        raise lockin.LockInError(f"the ring rests at VCTRL {START_VCTRL:g} V in every condition")
    worst = max(running, key=lambda name: abs(running[name] - band.TARGET_HZ))
    error = running[worst] - band.TARGET_HZ
    worst_vdd, worst_temp = start_conditions(vdd, temp)[worst]

    # model from that start at each pin load
    results = {}
    for name, loop in loop_elements.loops(elements).items():
        record = lockin.power_up(loop, -error, RUN)
        results[name] = {
            "slips": record["slips"],
            "last_slip_us": 1e6 * (record["last_slip_s"] or 0.0),
            "locks": int(record["locked"]),
            "lock_in_mhz": lockin.lock_in_range_hz(loop) / 1e6,
            "lock_in_sim_mhz": lockin.simulated_lock_in_hz(loop) / 1e6,
        }
    loaded = list(results.values())
    lock_in = min(x["lock_in_sim_mhz"] for x in loaded)
    cpu = cpu_seconds() - cpu_start

    print(f"start_vctrl_v = {START_VCTRL:.3f}")
    print(f"band_code = {code}")
    for name, frequency in starts.items():
        print(f"start_{name}_ghz = {frequency / 1e9:.5f}")
    print(f"rest_conditions = {len(starts) - len(running)}")
    print(f"worst_vdd_v = {worst_vdd:.2f}")
    print(f"worst_temp_c = {worst_temp:g}")
    print(f"error_mhz = {error / 1e6:.2f}")
    print(f"error_pct = {100 * error / band.TARGET_HZ:.3f}")
    print(f"run_us = {RUN * 1e6:g}")
    print(f"settled_us = {RUN * lockin.SETTLED_SHARE * 1e6:g}")
    print(f"slips = {max(x['slips'] for x in loaded)}")
    print(f"locks = {min(x['locks'] for x in loaded)}")
    print(f"lock_in_mhz = {min(x['lock_in_mhz'] for x in loaded):.4f}")
    print(f"lock_in_sim_mhz = {lock_in:.4f}")
    print(f"lock_in_sim_pct = {100 * lock_in * 1e6 / band.TARGET_HZ:.4f}")
    print(f"error_over_lock_in = {abs(error) / 1e6 / lock_in:.2f}")
    for name, figures_at in results.items():
        print(f"pin_{name}_pf = {loop_elements.PIN_LOADS[name] * 1e12:.2f}")
        for key, value in figures_at.items():
            print(f"{key}_{name} = {value:.4f}" if isinstance(value, float) else f"{key}_{name} = {value}")
    print(f"vctrl_v = {elements['vctrl']:.5f}")
    print(f"kpd_ua_per_rad = {elements['kpd'] * 1e6:.4f}")
    print(f"kvco_ghz_per_v = {elements['kvco'] / 1e9:.4f}")
    print(f"r_kohm = {elements['r'] / 1e3:.4f}")
    print(f"c1_pf = {elements['c1'] * 1e12:.3f}")
    print(f"c2_pf = {elements['c2'] * 1e12:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, lockpoint.LockPointError, transfer.TransferError,
            lockin.LockInError, loop_elements.ElementError, ValueError, KeyError) as error:
        print(f"lock_in bench failed: {error}", file=sys.stderr)
        sys.exit(1)
