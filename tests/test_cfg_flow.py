# ============================================================================
# test_cfg_flow.py  --  reading the routed timing and DRC of ilot_cfg
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("cfg_flow", ROOT / "benches" / "cfg_flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cfg_flow = load_bench()

TIMING = """[INFO ORD-0030] Using 8 thread(s).
cfg_timing setup slow 6.8383
cfg_timing hold slow 0.2923
cfg_timing setup fast 7.5491
cfg_timing hold fast -0.0230
cfg_timing constraint_warnings 0
[INFO DRT-0149] Reading tech and libs.
cfg_timing drc_markers 2
cfg_timing done
"""


def test_timing_lines():
    slack, counts = cfg_flow.parse_timing(TIMING)
    assert slack["setup"] == {"slow": 6.8383, "fast": 7.5491}
    assert slack["hold"] == {"slow": 0.2923, "fast": -0.0230}
    assert counts == {"constraint_warnings": 0, "drc_markers": 2}


def test_worst_slack_in_both_orders():
    assert cfg_flow.worst_slack({"slow": 6.8, "fast": 7.5}) == (6.8, "slow")
    assert cfg_flow.worst_slack({"fast": 7.5, "slow": 6.8}) == (6.8, "slow")
    assert cfg_flow.worst_slack({"slow": 0.29, "fast": -0.02}) == (-0.02, "fast")
    assert cfg_flow.worst_slack({"fast": -0.02, "slow": 0.29}) == (-0.02, "fast")


def test_no_slack_fails():
    with pytest.raises(ValueError):
        cfg_flow.worst_slack({})


@pytest.mark.parametrize("broken", [
    "",
    TIMING.replace("cfg_timing done\n", ""),
    TIMING.replace("cfg_timing hold fast -0.0230\n", ""),
    TIMING.replace("cfg_timing setup slow 6.8383\n", ""),
    TIMING.replace("cfg_timing drc_markers 2\n", ""),
    TIMING.replace("cfg_timing constraint_warnings 0\n", ""),
    TIMING.replace("6.8383", "1.0e+30"),
    TIMING.replace("6.8383", "-1e30"),
    TIMING.replace("6.8383", "nan"),
    TIMING.replace("6.8383", "INF"),
    TIMING.replace("6.8383", "6.8 ns"),
    TIMING.replace("setup slow", "setup typical"),
    TIMING.replace("drc_markers 2", "drc_markers two"),
    TIMING + "cfg_timing setup slow 1.0\n",
    TIMING.replace("cfg_timing done", "cfg_timing finished"),
])
def test_incomplete_or_garbled_timing_fails(broken):
    with pytest.raises(ValueError):
        cfg_flow.parse_timing(broken)


def test_violations_of_overlapping_cells():
    # two flip-flops placed on one site after routing
    text = (CASES / "cfg_drc_overlap.rpt").read_text()
    assert cfg_flow.count_violations(text) == 7


def test_clean_report_has_no_violations():
    assert cfg_flow.count_violations("") == 0


def test_printed_flow_variable():
    text = ("make: Entering directory\n"
            "SLOW_LIB_FILES: /pdk/lib/slow.lib /pdk/lib/io_slow.lib \n")
    assert cfg_flow.printed_variable(text, "SLOW_LIB_FILES") == "/pdk/lib/slow.lib /pdk/lib/io_slow.lib"


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES: \n", "FAST_LIB_FILES: /pdk/fast.lib\n",
                                  "SLOW_LIB_FILES: a.lib\nSLOW_LIB_FILES: b.lib\n"])
def test_missing_flow_variable_fails(text):
    with pytest.raises(ValueError):
        cfg_flow.printed_variable(text, "SLOW_LIB_FILES")
