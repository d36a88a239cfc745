# ============================================================================
# test_wrap_replay.py  --  wrap search on decisions recorded by the trim bench
# ============================================================================
import csv
from pathlib import Path

import numpy as np
import pytest

from model import slip

CASES = Path(__file__).resolve().parent / "cases"
KINDS = ("rise", "fall")


def read_edges():
    edges = {}
    with open(CASES / "wrap_decisions.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            edges.setdefault(row["case"], []).append((int(row["run"]), row["kind"], float(row["asked_ui"]),
                                                      float(row["measured_ui"]), row["top"] == "1"))
    return edges


def read_brackets():
    with open(CASES / "wrap_brackets.csv", newline="") as handle:
        return {row["case"]: (float(row["low"]), float(row["high"])) for row in csv.DictReader(handle)}


EDGES = read_edges()
BRACKETS = read_brackets()


def sides(case, kind):
    """Asked phases of the recorded edges of one kind captured on the top of the ramp, and after the wrap."""
    tops = [a for _, k, a, _, top in EDGES[case] if k == kind and top]
    bottoms = [a for _, k, a, _, top in EDGES[case] if k == kind and not top]
    return tops, bottoms


class RecordedLatch:
    """FF1 of a recorded trim run, with one decision point of each kind in asked phase.

    An edge asked for below its kind's point is captured on the top of the
    ramp. Its measured phase is moved from the asked one as that of the
    nearest recorded edge of the same kind and decision was, which keeps
    the steps that the latch puts into the measured phase near the clock.
    """

    def __init__(self, case, points):
        for kind, point in points.items():
            tops, bottoms = sides(case, kind)
            if (tops and point <= max(tops)) or (bottoms and point > min(bottoms)):
                raise ValueError(f"{case}: {kind} point {point} disagrees with the recorded decisions")
        self.edges = EDGES[case]
        self.points = points
        self.runs = 0
        self.placed = 0

    def measured(self, kind, asked, top):
        same = [(a, m) for _, k, a, m, t in self.edges if k == kind and t == top]
        if not same:
            same = [(a, m) for _, k, a, m, _ in self.edges if k == kind]
        nearest, phase = min(same, key=lambda pair: abs(pair[0] - asked))
        return asked + phase - nearest

    def decision_point(self, kind):
        """Measured phase midway across the kind's decision point."""
        point = self.points[kind]
        return (self.measured(kind, point - 1e-7, True) + self.measured(kind, point + 1e-7, False)) / 2

    def __call__(self, phases):
        self.runs += 1
        self.placed += len(phases)
        seen = []
        for index, asked in enumerate(phases):
            kind = KINDS[index % 2]
            top = bool(asked < self.points[kind])
            seen.append((float(self.measured(kind, asked, top)), kind, top))
        return seen


def check_located(latch, case, max_runs):
    wrap, runs, brackets = slip.locate_wrap(latch, *BRACKETS[case])
    assert runs == latch.runs <= max_runs
    for kind in KINDS:
        low, high = brackets[kind]
        assert 0 <= high - low <= 2 * slip.RESOLUTION
        assert abs(slip.centred((low + high) / 2 - latch.decision_point(kind))) <= slip.RESOLUTION
    expected = np.mean([latch.decision_point(kind) for kind in KINDS])
    assert abs(slip.centred(wrap - expected)) <= slip.RESOLUTION
    return runs, latch.placed


# ----------------------------------------------------------------------------
# Recorded runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(EDGES))
def test_recorded_decisions_follow_the_asked_phase(case):
    # every recorded edge asked for later than a bottom one was a bottom one too
    for kind in KINDS:
        tops, bottoms = sides(case, kind)
        if tops and bottoms:
            assert max(tops) < min(bottoms)


@pytest.mark.parametrize("case, one_sided", [
    ("ss_sample_4", {"fall": False}),
    ("ss_sample_8", {"rise": False, "fall": False}),
    ("ff_cold_sample_9", {"rise": True, "fall": True}),
])
def test_recorded_failures_saw_one_side(case, one_sided):
    # the sweep's stops: five runs that never reached the decision point
    assert max(run for run, *_ in EDGES[case]) == 4
    for kind, top in one_sided.items():
        assert {t for _, k, _, _, t in EDGES[case] if k == kind} == {top}


def test_recorded_runs_replay():
    latch = RecordedLatch("tt_sample_1", {"rise": 0.9927, "fall": 1.0090})
    for run in range(5):
        edges = [edge for edge in EDGES["tt_sample_1"] if edge[0] == run]
        seen = latch(np.array([asked for _, _, asked, _, _ in edges]))
        assert [(kind, top) for _, kind, top in seen] == [(kind, top) for _, kind, _, _, top in edges]
        assert np.allclose([phase for phase, _, _ in seen], [measured for *_, measured, _ in edges], atol=1e-9)


def test_a_point_against_the_record_fails():
    with pytest.raises(ValueError):
        RecordedLatch("tt_sample_1", {"rise": 1.0090, "fall": 0.9927})


# ----------------------------------------------------------------------------
# Search on the recorded latches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise", [0.019, 0.022, 0.0255])
@pytest.mark.parametrize("fall", [0.008, 0.005, -0.004, -0.016])
def test_sweep_stop_ss_sample_4(rise, fall):
    # rising edges bracketed by the record, falling ones after the wrap only
    check_located(RecordedLatch("ss_sample_4", {"rise": rise, "fall": fall}), "ss_sample_4", 4)


@pytest.mark.parametrize("rise, fall", [(0.017, 0.027), (0.0, 0.01), (-0.02, 0.0), (0.01, -0.02)])
def test_sweep_stop_ss_sample_8(rise, fall):
    check_located(RecordedLatch("ss_sample_8", {"rise": rise, "fall": fall}), "ss_sample_8", 4)


@pytest.mark.parametrize("rise, fall", [(0.92, 0.927), (0.95, 0.96), (0.98, 0.99), (1.0, 0.97), (0.9895, 0.9635)])
def test_sweep_stop_ff_cold_sample_9(rise, fall):
    check_located(RecordedLatch("ff_cold_sample_9", {"rise": rise, "fall": fall}), "ff_cold_sample_9", 4)


@pytest.mark.parametrize("case, rise, fall, wrap", [
    # the reruns bracketed the asked phases at 0.0185 to 0.0195 UI (rising)
    # and 0.0045 to 0.0055 UI (falling) at ss_cold, and at 0.9889 to 0.9899
    # and 0.9629 to 0.9639 UI at ff_cold, and printed these wraps
    ("ss_sample_4", 0.019, 0.005, 0.0101),
    ("ff_cold_sample_9", 0.9895, 0.9635, 0.9773),
])
def test_sweep_stops_as_rerun(case, rise, fall, wrap):
    latch = RecordedLatch(case, {"rise": rise, "fall": fall})
    found, runs, _ = slip.locate_wrap(latch, *BRACKETS[case])
    assert found == pytest.approx(wrap, abs=slip.RESOLUTION)
    assert runs == 4


@pytest.mark.parametrize("case", ["ss_sample_10", "tt_sample_1", "tt_sample_6", "tt_shifted"])
@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9])
def test_recorded_brackets_closed(case, fraction):
    # runs that ended with a bracket wider than 0.002 UI (ss_sample_10,
    # tt_sample_6) or took five runs; points anywhere inside the record
    points = {}
    for kind in KINDS:
        tops, bottoms = sides(case, kind)
        points[kind] = max(tops) + fraction * (min(bottoms) - max(tops))
    check_located(RecordedLatch(case, points), case, 4)


def test_recorded_search_cost():
    # the recorded search spent 32 to 42 edges in five runs on these cases
    # and stopped in three of them
    placed = []
    for case, points in [("ss_sample_4", {"rise": 0.022, "fall": -0.004}),
                         ("ss_sample_8", {"rise": 0.0, "fall": 0.01}),
                         ("ff_cold_sample_9", {"rise": 0.98, "fall": 0.99}),
                         ("tt_sample_1", {"rise": 0.9927, "fall": 1.0090})]:
        runs, edges = check_located(RecordedLatch(case, points), case, 4)
        placed.append(edges)
    assert max(placed) <= 40
