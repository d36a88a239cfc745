#!/usr/bin/env python3
# ============================================================================
# pd_phase.py  --  pulse widths and retiming checks from pd_phase runs
# ============================================================================
import glob
import os
import re
import sys

UI = 800e-12
START = 4e-9
PHASES = [0, 50, 100, 150, 200, 250, 300, 350, 400, 450, 500, 550, 600, 650,
          700, 750]
COLUMNS = ["dbuf", "ckl", "q1", "q2", "dd", "up", "dn", "q1l", "q2l", "isup"]


def read(path):
    rows = []
    with open(path) as handle:
        next(handle)
        for line in handle:
            values = [float(x) for x in line.split()]
            if values:
                rows.append(values)
    time = [r[0] for r in rows]
    return time, {name: [r[i + 1] for r in rows] for i, name in enumerate(COLUMNS)}


def read_levels(path):
    names = ["dbuf_p", "ckl_p", "q1_p", "ck_p", "up_p", "dn_p", "q1l_p", "nbias"]
    time, columns = [], {name: [] for name in names}
    with open(path) as handle:
        next(handle)
        for line in handle:
            values = [float(x) for x in line.split()]
            if values:
                time.append(values[0])
                for i, name in enumerate(names):
                    columns[name].append(values[i + 1])
    return time, columns


def crossings(time, wave, direction=0):
    found = []
    for i in range(1, len(time)):
        a, b = wave[i - 1], wave[i]
        if (a < 0 <= b and direction >= 0) or (a >= 0 > b and direction <= 0):
            t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
            if t > START:
                found.append((t, 1 if b > a else -1))
    return found


def value_at(time, wave, t):
    for i in range(1, len(time)):
        if time[i] >= t:
            f = (t - time[i - 1]) / (time[i] - time[i - 1])
            return wave[i - 1] + f * (wave[i] - wave[i - 1])
    return wave[-1]


def widths(edges):
    result = []
    for i in range(len(edges) - 1):
        if edges[i][1] > 0 and edges[i + 1][1] < 0:
            result.append(edges[i + 1][0] - edges[i][0])
    return result


def nearest_after(edges, t, window):
    for e in edges:
        if t - 20e-12 <= e[0] <= t + window:
            return e[0]
    return None


def high_time(time, wave, stop):
    total = 0.0
    for i in range(1, len(time)):
        if START <= time[i - 1] and time[i] <= stop and wave[i - 1] + wave[i] > 0:
            total += time[i] - time[i - 1]
    return total


def mean(values):
    return sum(values) / len(values) if values else float("nan")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = []
    for step, phase in enumerate(PHASES):
        path = os.path.join(folder, "pd_phase_%d.txt" % step)
        if not os.path.exists(path):
            continue
        time, w = read(path)
        end = time[-1]

        # pulse widths at the differential zero crossing
        up = crossings(time, w["up"])
        dn = crossings(time, w["dn"])
        up_w = widths(up)
        dn_w = widths(dn)

        # data edge at FF1 D to the next sampling edge of FF1
        data = crossings(time, w["dbuf"])
        rises = [t for t, d in crossings(time, w["ckl"], 1)]
        delay = []
        for t, d in data:
            later = [r for r in rises if r > t]
            if later:
                delay.append(later[0] - t)

        # retiming: Q1 half a period after each sampling edge
        errors = checks = 0
        for r in rises:
            if r + UI / 2 > end - 50e-12:
                continue
            sample = value_at(time, w["dbuf"], r)
            if abs(sample) < 0.05:
                continue
            checks += 1
            if (sample > 0) != (value_at(time, w["q1"], r + UI / 2) > 0):
                errors += 1

        # pulse ends against the flip-flop outputs that end them
        q1 = crossings(time, w["q1"])
        q2 = crossings(time, w["q2"])
        dd = crossings(time, w["dd"])
        up_end = [nearest_after([e for e in up if e[1] < 0], t, 200e-12) for t, d in q1]
        dn_start = [nearest_after([e for e in dn if e[1] > 0], t, 200e-12) for t, d in q1]
        dn_end = [nearest_after([e for e in dn if e[1] < 0], t, 200e-12) for t, d in q2]
        up_start = [nearest_after([e for e in up if e[1] > 0], t, 200e-12) for t, d in dd]
        d_up_end = [e - t for e, (t, d) in zip(up_end, q1) if e is not None]
        d_dn_start = [e - t for e, (t, d) in zip(dn_start, q1) if e is not None]
        d_dn_end = [e - t for e, (t, d) in zip(dn_end, q2) if e is not None]
        d_up_start = [e - t for e, (t, d) in zip(up_start, dd) if e is not None]

        # latch delays from the input crossing that causes them
        falls = [t for t, d in crossings(time, w["ckl"], -1)]
        replica = [nearest_after(dd, t, 300e-12) for t, d in data]
        t_dq = [e - t for e, (t, d) in zip(replica, data) if e is not None]
        t_cq1 = [t - max(r for r in rises if r < t) for t, d in q1 if any(r < t for r in rises)]
        t_cq2 = [t - max(f for f in falls if f < t) for t, d in q2 if any(f < t for f in falls)]

        # supply current over whole clock periods
        periods = int((end - START) / UI)
        stop = START + periods * UI
        pairs = [(t, -i) for t, i in zip(time, w["isup"]) if START <= t <= stop]
        charge = sum((pairs[k][0] - pairs[k - 1][0]) * (pairs[k][1] + pairs[k - 1][1]) / 2
                     for k in range(1, len(pairs)))
        current = charge / (pairs[-1][0] - pairs[0][0])

        tag = "p%03d" % phase
        ps = 1e12
        figures = [
            ("data_to_clock_ps", mean(delay) * ps),
            ("up_width_ps", mean(up_w) * ps),
            ("up_width_min_ps", min(up_w) * ps if up_w else float("nan")),
            ("up_width_max_ps", max(up_w) * ps if up_w else float("nan")),
            ("dn_width_ps", mean(dn_w) * ps),
            ("dn_width_min_ps", min(dn_w) * ps if dn_w else float("nan")),
            ("dn_width_max_ps", max(dn_w) * ps if dn_w else float("nan")),
            ("up_pulses", len(up_w)),
            ("dn_pulses", len(dn_w)),
            ("retime_checks", checks),
            ("retime_errors", errors),
            ("dd_to_up_start_ps", mean(d_up_start) * ps),
            ("q1_to_dn_start_ps", mean(d_dn_start) * ps),
            ("q1_to_up_end_ps", mean(d_up_end) * ps),
            ("q2_to_dn_end_ps", mean(d_dn_end) * ps),
            ("replica_d_to_q_ps", mean(t_dq) * ps),
            ("ff1_ck_to_q_ps", mean(t_cq1) * ps),
            ("ff2_ck_to_q_ps", mean(t_cq2) * ps),
            ("up_high_per_edge_ps", high_time(time, w["up"], stop) / max(len(data), 1) * ps),
            ("dn_high_per_edge_ps", high_time(time, w["dn"], stop) / max(len(data), 1) * ps),
            ("supply_ma", current * 1e3),
        ]
        for name, value in figures:
            print("%s_%s = %.6g" % (name, tag, value))
        table.append((phase, mean(delay) * ps, mean(up_w) * ps, mean(dn_w) * ps))

    # single-ended levels from the first phase
    path = os.path.join(folder, "pd_levels_0.txt")
    if os.path.exists(path):
        time, w = read_levels(path)
        for name, wave in w.items():
            kept = [v for t, v in zip(time, wave) if t > START]
            print("%s_high = %.6g" % (name, max(kept)))
            print("%s_low = %.6g" % (name, min(kept)))

    # lock point, where the mean UP width equals the DN width
    for (p0, d0, u0, n0), (p1, d1, u1, n1) in zip(table, table[1:]):
        e0, e1 = u0 - n0, u1 - n1
        if e0 > 0 >= e1 and abs(u1 - u0) < 200:
            f = -e0 / (e1 - e0)
            print("lock_dphase_ps = %.6g" % (p0 + f * (p1 - p0)))
            print("lock_data_to_clock_ps = %.6g" % (d0 + f * (d1 - d0)))
            print("lock_up_width_ps = %.6g" % (u0 + f * (u1 - u0)))
            print("lock_offset_ui = %.6g" % ((d0 + f * (d1 - d0)) / (UI * 1e12) - 0.5))
            break
    return 0


if __name__ == "__main__":
    sys.exit(main())
