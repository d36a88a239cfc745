# ============================================================================
# test_cfg_sim.py  --  reading the ilot_cfg testbench log
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("cfg_sim", ROOT / "benches" / "cfg_sim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cfg_sim = load_bench()
PASS = (CASES / "cfg_tb_pass.log").read_text()


def test_clean_run():
    figures = cfg_sim.parse_log(PASS)
    assert figures == {"loads": 3363, "checks": 422085, "failures": 0, "unknown_outputs": 0}


def test_wrong_reset_value_counts_its_mismatches():
    figures = cfg_sim.parse_log((CASES / "cfg_tb_bal_reset.log").read_text())
    assert figures["failures"] == 26806
    assert figures["unknown_outputs"] == 0


def test_unknown_outputs_are_kept_apart_from_failures():
    text = PASS.replace("cfg_tb unknown_outputs 0", "cfg_tb unknown_outputs 3")
    text = text.replace("cfg_tb failures 0", "cfg_tb failures 12")
    figures = cfg_sim.parse_log(text)
    assert (figures["failures"], figures["unknown_outputs"]) == (12, 3)


@pytest.mark.parametrize("broken", [
    "",
    PASS.replace("cfg_tb done\n", ""),
    PASS.replace("cfg_tb failures 0\n", ""),
    PASS.replace("cfg_tb unknown_outputs 0\n", ""),
    PASS.replace("cfg_tb failures 0", "cfg_tb failures x"),
    PASS.replace("cfg_tb failures 0", "cfg_tb failures -1"),
    PASS.replace("cfg_tb checks 422085", "cfg_tb checks 0"),
    PASS.replace("cfg_tb done", "cfg_tb timeout"),
    PASS + "cfg_tb failures 0\n",
    PASS + "cfg_tb done\n",
    PASS[:len(PASS) // 2],
])
def test_incomplete_or_garbled_log_fails(broken):
    with pytest.raises(ValueError):
        cfg_sim.parse_log(broken)


CELLS = "/pdk/verilog/sg13g2_stdcell.v"
SORRY = f"{CELLS}:1706: sorry: ifnone with an edge-sensitive path is not supported."


def test_cell_model_sorry_is_let_through():
    assert cfg_sim.compile_problems(f"{SORRY}\n{SORRY}\n", CELLS) == []


@pytest.mark.parametrize("line", [
    SORRY.replace(CELLS, "rtl/ilot_cfg.sv"),
    f"{CELLS}:12: sorry: constant selects in always_* processes are not supported",
    "benches/cfg_tb.sv:40: error: Unknown module type: ilot_cfg",
    "rtl/ilot_cfg.sv:20: warning: implicit definition of wire 'run'.",
])
def test_other_compile_messages_void_the_run(line):
    assert cfg_sim.compile_problems(f"{SORRY}\n{line}\n", CELLS) == [line]
    assert cfg_sim.compile_problems(f"{line}\n{SORRY}\n", CELLS) == [line]
