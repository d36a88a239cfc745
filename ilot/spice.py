# ============================================================================
# spice.py  --  ngspice batch runs for the command benches
# ============================================================================
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that void a run. A failed operating point that
# ngspice turns into a transient start is also fatal, because it leaves the
# latches metastable. A singular matrix that gmin stepping then resolves is
# only a warning.
FATAL = re.compile(
    r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small"
    r"|could not find|unknown subckt|unable to find definition|no such vector"
    r"|measure .* failed|transient op failed|source stepping failed|iteration limit reached",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


def environment():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
    return header.read_text(), netlist, folder


def levels_above(*names):
    """Include lines for the cells above the leaf level, which decks load themselves."""
    lines = []
    for name in names:
        path = ROOT / "cells" / f"{name}.spice"
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def run(deck_text, folder, name, timeout=3600):
    """Write and run one deck in batch mode; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", str(log), str(deck)],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: no end after {timeout} s") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}\n{tail(text)}")
    bad = FATAL.search(text)
    if bad:
        raise SpiceError(f"{deck}: {bad.group(0).strip()}\n{tail(text)}")
    return text


def cpu_seconds():
    """CPU time of every child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def note(message):
    print(message, file=sys.stderr, flush=True)
