#!/usr/bin/env python3
# ============================================================================
# pd_phase.py  --  pulse widths and retiming checks from pd_phase runs
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import detector, waves  # noqa: E402
from ilot.stimulus import UI  # noqa: E402

START = 4e-9

# Waves are read at bare zero crossings, as the XOR gates see them. Far from
# lock Q1 makes runts of about 45 mV, and UP and DN dip only some 20 mV below
# zero between neighbouring pulses. Hysteresis would drop both.
HYSTERESIS = 0.0
DEAD_BAND = 0.05
CAUSE_LEAD = 20e-12
PULSE_WINDOW = 200e-12
LATCH_WINDOW = 300e-12
MAX_JUMP_PS = 200.0
PS = 1e12

PHASE_COLUMNS = {
    "dbuf": "v(xdut.dbuf_p)-v(xdut.dbuf_n)",
    "ckl":  "v(xdut.ckl_p)-v(xdut.ckl_n)",
    "q1":   "v(q1_p)-v(q1_n)",
    "q2":   "v(xdut.q2_p)-v(xdut.q2_n)",
    "dd":   "v(xdut.dd_p)-v(xdut.dd_n)",
    "up":   "v(up_p)-v(up_n)",
    "dn":   "v(dn_p)-v(dn_n)",
    "isup": "i(vsup)",
}
LEVEL_COLUMNS = {
    "dbuf_p": "v(xdut.dbuf_p)",
    "ckl_p":  "v(xdut.ckl_p)",
    "q1_p":   "v(q1_p)",
    "ck_p":   "v(ck_p)",
    "up_p":   "v(up_p)",
    "dn_p":   "v(dn_p)",
    "q1l_p":  "v(xdut.q1l_p)",
    "nbias":  "v(nbias)",
}


def phase_figures(time, wave):
    """Figures of one data phase, in print order, times in ps."""
    def edges(name, direction="both"):
        return detector.edges(time, wave[name], START, direction, HYSTERESIS)

    data = edges("dbuf")
    sampling = edges("ckl", "rise")
    q1, q2, dd = edges("q1"), edges("q2"), edges("dd")
    up = detector.pulse_widths(time, wave["up"], START, HYSTERESIS)
    dn = detector.pulse_widths(time, wave["dn"], START, HYSTERESIS)

    # data edge at FF1 D to the next sampling edge, and Q1 half a UI later
    delay = detector.data_to_clock(data, sampling)
    checks, errors = detector.retime_errors(time, wave["dbuf"], wave["q1"], sampling, UI / 2, DEAD_BAND)

    # pulse edges against the flip-flop outputs that make them
    up_start = detector.response_delays(dd, edges("up", "rise"), PULSE_WINDOW, CAUSE_LEAD)
    dn_start = detector.response_delays(q1, edges("dn", "rise"), PULSE_WINDOW, CAUSE_LEAD)
    up_end = detector.response_delays(q1, edges("up", "fall"), PULSE_WINDOW, CAUSE_LEAD)
    dn_end = detector.response_delays(q2, edges("dn", "fall"), PULSE_WINDOW, CAUSE_LEAD)

    # latch delays
    replica = detector.response_delays(data, dd, LATCH_WINDOW, CAUSE_LEAD)
    ff1 = detector.latch_delays(sampling, q1)
    ff2 = detector.latch_delays(edges("ckl", "fall"), q2)

    # high time and supply current over whole clock periods
    stop = detector.whole_periods(START, time[-1], UI)
    up_high = detector.high_time(time, wave["up"], START, stop, HYSTERESIS)
    dn_high = detector.high_time(time, wave["dn"], START, stop, HYSTERESIS)
    current = detector.supply_current(time, wave["isup"], START, stop)

    return {
        "data_to_clock_ps":    delay.mean() * PS,
        "up_width_ps":         up.mean() * PS,
        "up_width_min_ps":     up.min() * PS,
        "up_width_max_ps":     up.max() * PS,
        "dn_width_ps":         dn.mean() * PS,
        "dn_width_min_ps":     dn.min() * PS,
        "dn_width_max_ps":     dn.max() * PS,
        "up_pulses":           up.size,
        "dn_pulses":           dn.size,
        "retime_checks":       checks,
        "retime_errors":       errors,
        "dd_to_up_start_ps":   up_start.mean() * PS,
        "q1_to_dn_start_ps":   dn_start.mean() * PS,
        "q1_to_up_end_ps":     up_end.mean() * PS,
        "q2_to_dn_end_ps":     dn_end.mean() * PS,
        "replica_d_to_q_ps":   replica.mean() * PS,
        "ff1_ck_to_q_ps":      ff1.mean() * PS,
        "ff2_ck_to_q_ps":      ff2.mean() * PS,
        "up_high_per_edge_ps": up_high / data.size * PS,
        "dn_high_per_edge_ps": dn_high / data.size * PS,
        "supply_ma":           current * 1e3,
    }


def level_figures(time, wave):
    """Single-ended high and low levels after the start-up."""
    kept = time > START
    if not kept.any():
        raise detector.DetectorError(f"no level sample after {START * 1e9:g} ns")
    figures = {}
    for name, values in wave.items():
        figures[f"{name}_high"] = values[kept].max()
        figures[f"{name}_low"] = values[kept].min()
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # the deck's foreach line holds the phase list, and its files go by index
    phases = detector.sweep_values((folder / "run.sp").read_text(), "dp")

    figures = {}
    table = []
    for index, phase in enumerate(phases):
        path = folder / f"pd_phase_{index}.txt"
        time, wave = detector.read_columns(path, PHASE_COLUMNS)
        try:
            measured = phase_figures(time, wave)
        except (detector.DetectorError, waves.WaveError) as error:
            raise detector.DetectorError(f"{path.name}: {error}") from None
        tag = f"p{round(phase * PS):03d}"
        figures.update((f"{name}_{tag}", value) for name, value in measured.items())
        table.append((phase * PS, measured["data_to_clock_ps"], measured["up_width_ps"], measured["dn_width_ps"]))

    # levels from the first phase
    time, wave = detector.read_columns(folder / "pd_levels_0.txt", LEVEL_COLUMNS)
    figures.update(level_figures(time, wave))

    # lock point, where the mean UP width equals the DN width
    phase, delay, up, dn = (list(column) for column in zip(*table))
    lock = detector.lock_point(phase, up, dn, MAX_JUMP_PS)
    lock_delay = detector.at_phase(phase, delay, lock)
    figures["lock_dphase_ps"] = lock
    figures["lock_data_to_clock_ps"] = lock_delay
    figures["lock_up_width_ps"] = detector.at_phase(phase, up, lock)
    figures["lock_offset_ui"] = lock_delay / (UI * PS) - 0.5

    for name, value in figures.items():
        print(f"{name} = {waves.finite(value, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (detector.DetectorError, waves.WaveError, OSError) as error:
        print(f"pd_phase failed: {error}", file=sys.stderr)
        sys.exit(1)
