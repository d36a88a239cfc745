#!/usr/bin/env python3
# ============================================================================
# cfg_flow.py  --  stock-flow run and routed timing of ilot_cfg
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ilot import spice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "ilot_cfg"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 1800
TIMING_TIMEOUT_S = 300

# OpenSTA reports a path-less endpoint with a slack of about 1e30
NO_PATH = 1e29

TIMING_LINE = re.compile(r"^cfg_timing (\w+)(?: (\w+))? (\S+)$")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------
def parse_timing(text):
    """Slacks, DRC markers and constraint warnings printed by flow/timing.tcl."""
    slack = {"setup": {}, "hold": {}}
    counts = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("cfg_timing"):
            continue
        if line == "cfg_timing done":
            if done:
                raise ValueError("timing script ended twice")
            done = True
            continue
        match = TIMING_LINE.match(line)
        if not match:
            raise ValueError(f"unread timing line: {line!r}")
        kind, corner, value = match.groups()

        if kind in slack:
            if corner not in CORNERS:
                raise ValueError(f"unknown corner in {line!r}")
            if corner in slack[kind]:
                raise ValueError(f"{kind} slack at {corner} printed twice")
            number = float(value)
            if not math.isfinite(number) or abs(number) >= NO_PATH:
                raise ValueError(f"{kind} slack at {corner} has no timed path: {value}")
            slack[kind][corner] = number
        elif kind in ("drc_markers", "constraint_warnings") and corner is None:
            if kind in counts:
                raise ValueError(f"{kind} printed twice")
            if not value.isdigit():
                raise ValueError(f"{kind} is not a count: {value}")
            counts[kind] = int(value)
        else:
            raise ValueError(f"unread timing line: {line!r}")

    if not done:
        raise ValueError("timing script did not finish")
    for kind in slack:
        missing = [corner for corner in CORNERS if corner not in slack[kind]]
        if missing:
            raise ValueError(f"no {kind} slack at " + ", ".join(missing))
    for kind in ("drc_markers", "constraint_warnings"):
        if kind not in counts:
            raise ValueError(f"timing script printed no {kind}")
    return slack, counts


def worst_slack(by_corner):
    """Worst slack over the corners, with the corner that sets it."""
    if not by_corner:
        raise ValueError("no slack to judge")
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


def count_violations(report_text):
    """Violations listed in a detailed-router DRC report."""
    return sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))


def printed_variable(text, name):
    """Value of NAME from the stock flow's print-NAME target."""
    values = [line[len(name) + 1:].strip() for line in text.splitlines()
              if line.startswith(f"{name}:")]
    if len(values) != 1 or not values[0]:
        raise ValueError(f"the flow does not print one value of {name}")
    return values[0]


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run(command, folder, log, environment, timeout):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]}: no end after {timeout} s, see {log}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exit {result.returncode}, see {log}\n{spice.tail(text)}")
    return text


def flow_variable(make, name, folder, environment):
    """A variable as the stock flow sets it for this design."""
    text = run([*make, f"print-{name}"], folder, folder / f"print-{name}.log", environment, 120)
    return printed_variable(text, name)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("not run by signoff: SIGNOFF_DIR unset")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for path in (CONFIG, TIMING, SDC):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()

    # Yosys's abc hangs under a long TMPDIR, and OpenMP threads that spin
    # while idle triple the placer's CPU time on a block this small.
    environment = dict(os.environ, TMPDIR="/tmp", OMP_WAIT_POLICY="PASSIVE")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={cores}"]
    cpu_start = spice.cpu_seconds()

    # RTL to routed and extracted design
    report_log = Path("logs", PLATFORM, DESIGN, "base", "6_report.log")
    run([*make, str(report_log)], folder, folder / "flow.log", environment, FLOW_TIMEOUT_S)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # slack at both corners and DRC of the routed design
    reports = folder / "signoff"
    reports.mkdir()
    drc_report = reports / "drc.rpt"
    timing_environment = dict(
        environment,
        CFG_ODB=str(results / "6_final.odb"),
        CFG_SPEF=str(results / "6_final.spef"),
        CFG_SDC=str(SDC),
        CFG_REPORTS=str(reports),
        SLOW_LIB_FILES=flow_variable(make, "SLOW_LIB_FILES", folder, environment),
        FAST_LIB_FILES=flow_variable(make, "FAST_LIB_FILES", folder, environment),
    )
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], folder,
               folder / "timing.log", timing_environment, TIMING_TIMEOUT_S)
    slack, counts = parse_timing(text)
    if not drc_report.is_file():
        raise FlowError("the DRC check wrote no report")
    listed = count_violations(drc_report.read_text(errors="replace"))
    if listed != counts["drc_markers"]:
        raise FlowError(f"DRC report lists {listed} violations, the design holds "
                        f"{counts['drc_markers']} markers")
    if counts["constraint_warnings"]:
        raise FlowError(f"{counts['constraint_warnings']} constraint warnings, see {folder}/timing.log")

    setup, setup_corner = worst_slack(slack["setup"])
    hold, hold_corner = worst_slack(slack["hold"])
    print(f"route_violations = {counts['drc_markers']}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack['setup'][corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold'][corner]:.4f}")
    print(f"cpu_s = {spice.cpu_seconds() - cpu_start:.1f}")
    spice.note(f"worst setup at {setup_corner}, worst hold at {hold_corner}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"cfg_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
