#!/usr/bin/env python3
# ============================================================================
# cfg_sim.py  --  Icarus runs of the ilot_cfg testbench
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilot import spice  # noqa: E402

RTL = ROOT / "rtl" / "ilot_cfg.sv"
TESTBENCH = ROOT / "benches" / "cfg_tb.sv"
TOP = "cfg_tb"
FIGURES = ("loads", "checks", "failures", "unknown_outputs")
TIMEOUT_S = 600

PLATFORM = Path("platforms") / "ihp-sg13g2"
LIBERTY = PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = PLATFORM / "verilog" / "sg13g2_stdcell.v"

# Icarus declines some specify paths of the kit's cell models. It drops the
# whole specify block and keeps the function, which is all a zero-delay run
# uses, so only this message is let through, and only from that file.
CELL_MODEL_SORRY = "sorry: ifnone with an edge-sensitive path is not supported."

SYNTHESIS = """read_liberty -lib {liberty}
read_slang {rtl} --top ilot_cfg
synth -top ilot_cfg -flatten
dfflibmap -liberty {liberty} -dont_use sg13g2_dfrbp_2
abc -liberty {liberty} -dont_use sg13g2_dfrbp_2
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
write_verilog -noattr {netlist}
"""

FIGURE_LINE = re.compile(r"^cfg_tb (\w+) (\d+)$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
def parse_log(text):
    """Figures of the testbench's closing lines; anything short of a clean end raises."""
    figures = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("cfg_tb"):
            continue
        if line == "cfg_tb done":
            if done:
                raise ValueError("testbench ended twice")
            done = True
            continue
        if line.startswith("cfg_tb mismatch "):
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise ValueError(f"unread testbench line: {line!r}")
        name = match.group(1)
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = int(match.group(2))

    if not done:
        raise ValueError("testbench did not finish")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("testbench printed no " + ", ".join(missing))
    if figures["checks"] == 0 or figures["loads"] == 0:
        raise ValueError("testbench checked nothing")
    return figures


def compile_problems(text, cell_models):
    """Lines of an iverilog log that void the run."""
    problems = []
    for line in text.splitlines():
        if not re.search(r"\b(sorry|error|warning)\b", line, re.IGNORECASE):
            continue
        if line.startswith(f"{cell_models}:") and line.endswith(CELL_MODEL_SORRY):
            continue
        problems.append(line)
    return problems


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, folder, log_name):
    """Run one tool, keep its output as a log, and raise on any failure."""
    # Yosys's abc hangs under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]}: no end after {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exit {result.returncode}\n{spice.tail(text)}")
    return text


def simulate(name, sources, folder, cell_models=""):
    image = folder / f"{name}.vvp"
    text = run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources)],
               folder, f"{name}_iverilog.log")
    problems = compile_problems(text, cell_models)
    if problems:
        raise BenchError(f"iverilog, {name}:\n" + "\n".join(problems[:20]))
    return parse_log(run(["vvp", "-n", str(image)], folder, f"{name}.log"))


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for path in (RTL, TESTBENCH, flow_home / LIBERTY, flow_home / CELLS):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    cpu_start = spice.cpu_seconds()

    # RTL
    rtl = simulate("rtl", (RTL, TESTBENCH), folder)

    # gates from the kit's typical cells
    netlist = folder / "ilot_cfg_gates.v"
    script = folder / "synthesis.ys"
    script.write_text(SYNTHESIS.format(rtl=RTL, liberty=flow_home / LIBERTY, netlist=netlist))
    run(["yosys", "-q", "-l", str(folder / "synthesis.log"), str(script)], folder,
        "yosys.log")
    if not netlist.is_file():
        raise BenchError("synthesis wrote no netlist")
    gates = simulate("gates", (flow_home / CELLS, netlist, TESTBENCH), folder,
                     str(flow_home / CELLS))

    print(f"failures = {rtl['failures'] + gates['failures']}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    for view, figures in (("rtl", rtl), ("gate", gates)):
        for name in FIGURES:
            print(f"{view}_{name} = {figures[name]}")
    print(f"cpu_s = {spice.cpu_seconds() - cpu_start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"cfg_sim failed: {error}", file=sys.stderr)
        sys.exit(1)
