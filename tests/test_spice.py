# ============================================================================
# test_spice.py  --  batch runs and log screening
# ============================================================================
import pytest

from ilot import spice

GOOD = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_good_deck_runs(tmp_path):
    log = spice.run(GOOD, tmp_path, "good")
    assert "v(b) = 7.500000e-01" in log


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(GOOD.replace("r2 b 0 3k", "x2 b 0 nosuchcell"), tmp_path, "bad")


def test_fatal_lines_are_recognised():
    assert spice.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert spice.FATAL.search("Warning: source stepping failed")
    assert spice.FATAL.search("Error: no such vector v(x)")


def test_recovered_operating_point_is_not_fatal():
    log = ("Warning: singular matrix:  check node xcore.xpd.top\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert not spice.FATAL.search(log)


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.environment()


def test_environment_reads_files(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.environment()
    (tmp_path / "missing.spice").write_text("* cells\n")
    text, netlist, folder = spice.environment()
    assert text == ".temp 27\n" and folder == tmp_path
