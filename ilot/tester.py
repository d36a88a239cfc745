# ============================================================================
# tester.py  --  production tester steps on transistors
# ============================================================================
from . import band, spice, stimulus, waves

SEARCH_VCTRL = 0.55
SEARCH_STOP = 20e-9
SETTLE = 5e-9


def at_trim_condition(header):
    # The tester works at 27 C and 1.2 V on the corner's own process
    return header + "\n.temp 27\n.param vdd=1.2\n"


def ring_frequency(header, netlist, includes, folder, vdd, code, vctrl, name):
    """RCLK frequency of the ring with VCTRL forced, from a supply ramp."""
    deck = stimulus.vco_deck(header, netlist, includes, vdd, code, vctrl, SEARCH_STOP, output=f"{name}.txt")
    spice.run(deck, folder, name)
    return stimulus.vco_frequency(waves.read_wrdata(folder / f"{name}.txt"), SETTLE)


def band_search(header, netlist, includes, folder):
    """Code nearest 1.25 GHz with VCTRL forced to 0.55 V, at 27 C and 1.2 V."""
    def measure(code):
        frequency = ring_frequency(at_trim_condition(header), netlist, includes, folder, 1.2, code,
                                   SEARCH_VCTRL, f"search{code}")
        spice.note(f"band {code}: {frequency / 1e9:.4f} GHz")
        return frequency

    return band.search_band(measure)
