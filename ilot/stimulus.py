# ============================================================================
# stimulus.py  --  whole-core testbench decks
# ============================================================================
import numpy as np

from . import prbs, waves

UI = 800e-12
DATA_SWING = 0.3
DATA_EDGE = 40e-12

# Filter values of ilot_lf, for the window charge
C1 = 150e-12
C2 = 1e-12

# The core decks carry the largest VCTRL pin load of the datasheet, the
# worse one for the ripple pole.
PIN_LOAD = 4e-12
PUMP_CURRENT = 20e-6

# Differential swing an edge must cross, well inside the 0.3 V CML swing
HYSTERESIS = 0.05


def bits_of(code, width):
    if not 0 <= code < (1 << width):
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def data_pwl(vdd, start=None, bits=None, stop=None):
    """Differential PWL pairs for DIN: idle low until start, then bits at one per UI.

    Each bit boundary is the midpoint of a DATA_EDGE ramp, so crossings fall
    exactly on start + k * UI.
    """
    high, low = vdd, vdd - DATA_SWING
    points_p = [(0.0, low)]
    if start is not None and bits is not None and len(bits):
        level = 0
        for index, bit in enumerate(bits):
            if bit != level:
                edge = start + index * UI
                points_p.append((edge - DATA_EDGE / 2, high if level else low))
                points_p.append((edge + DATA_EDGE / 2, high if bit else low))
                level = bit
    points_n = [(t, high + low - v) for t, v in points_p]
    return points_p, points_n


def data_start(clock_edges, delay, not_before, lock_phase=0.0):
    """Start time that puts data crossings at the latch half a UI from the sampling edge."""
    period = np.mean(np.diff(clock_edges[-8:]))
    last = clock_edges[-1]
    count = int(np.ceil((not_before - last) / period)) + 1
    sample = last + count * period
    return sample - (0.5 + lock_phase) * UI - delay


def static_pins(names, code):
    """Static CMOS pins driven high or low through 1 kOhm, first name the MSB."""
    return "\n".join(f"r{name} {name} {'vdd' if bit else '0'} 1k"
                     for name, bit in zip(names, bits_of(code, len(names))))


def preamble(title, header, netlist, includes, vdd):
    return f"""{title}
{header}
.include {netlist}
{includes}

* supply through the package
vsup  vsupply 0 {vdd}
rsup  vsupply vdd 0.5
"""


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points)


def data_source(din_p, din_n):
    return f"""* data source, 50 Ohm per side, pad and wire
vdinp sdp 0 pwl({pwl_text(din_p)})
vdinn sdn 0 pwl({pwl_text(din_n)})
rdinp sdp din_p 50
rdinn sdn din_n 50
cdinp din_p 0 50f
cdinn din_n 0 50f
"""


# RDATA and RCLK outputs, each loaded by a CML input and 50 fF
OUTPUT_LOADS = """xlrd  vdrive 0 rdata_p rdata_n lrd_p lrd_n lbias cml_buf
xlrc  vdrive 0 rclk_p rclk_n lrc_p lrc_n lbias cml_buf
clrd1 rdata_p 0 50f
clrd2 rdata_n 0 50f
clrc1 rclk_p 0 50f
clrc2 rclk_n 0 50f
ilb   vdrive lbias dc 20u
xlbd  lbias lbias 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
"""


def transient(stop, max_step, saves, output):
    """Control block: one transient, the saved waves written to output."""
    save = " ".join(saves)
    return f""".option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {save}
tran 1p {stop:.6e} 0 {max_step:.3e}
wrdata {output} {save}
.endc
.end
"""


def core_deck(header, netlist, includes, vdd, band_code, bal_code, stop, preset=None,
              force_vctrl=None, data=None, max_step=5e-12, saves=(), output="wave.txt",
              title="ilot-clock core"):
    """Deck of ilot_core from its operating point, with idle or PRBS data.

    VCTRL is either preset on the filter as an initial condition or forced
    through a tester line of 20 Ohm. The operating point holds the ring's
    output apart by 0.2 V, so the ring starts at once when it is released.
    """
    din_p, din_n = data if data is not None else data_pwl(vdd)
    pins = (static_pins(("bal4", "bal3", "bal2", "bal1", "bal0"), bal_code) + "\n"
            + static_pins(("band2", "band1", "band0"), band_code))
    kick = f"v(xcore.vck_p)={vdd:.4f} v(xcore.vck_n)={vdd - 0.2:.4f}"
    if force_vctrl is not None:
        control = f"vforce force 0 {force_vctrl:.6f}\nrforce force vctrl 20"
        initial = f".ic {kick}"
    else:
        control = ""
        initial = f".ic v(vctrl)={preset:.6f} v(xcore.xlf.nz)={preset:.6f} {kick}"
    return preamble(title, header, netlist, includes, vdd) + f"""vdrv  vdrive 0 {vdd}

* core
xcore vdd 0 din_p din_n rdata_p rdata_n rclk_p rclk_n iref vctrl
+ bal4 bal3 bal2 bal1 bal0 band2 band1 band0 ilot_core

* reference current
iref  vdrive iref dc 20u

* static pins
{pins}

{data_source(din_p, din_n)}
* output loads
{OUTPUT_LOADS}
* VCTRL pin: pad, package lead and trace
cpin  vctrl 0 {PIN_LOAD:.3e}

{control}
{initial}
""" + transient(stop, max_step, saves, output)


def vco_deck(header, netlist, includes, vdd, band_code, vctrl, stop, output="vco.txt", title="ilot-clock ring"):
    """Deck of the ring with its bias and its clock-buffer load, VCTRL forced by a tester line.

    As in core_deck, the operating point holds the ring's output apart, so the
    ring runs from the start.
    """
    return preamble(title, header, netlist, includes, vdd) + f"""
* bias, ring and the clock buffer that loads it
iref  vdd iref dc 20u
xbias vdd 0 iref ib_pd ib_cp ib_vco ilot_bias
xvco  vdd 0 vctrl band2 band1 band0 vck_p vck_n ib_vco ilot_vco
xload vdd 0 vck_p vck_n ck_p ck_n lbias cml_buf
cw1   vck_p 0 8f
cw2   vck_n 0 8f
cl1   ck_p 0 20f
cl2   ck_n 0 20f
ilb   vdd lbias dc 20u
xlbd  lbias lbias 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* static pins and the forced control voltage
{static_pins(("band2", "band1", "band0"), band_code)}
vforce force 0 {vctrl:.6f}
rforce force vctrl 20
.ic v(vck_p)={vdd:.4f} v(vck_n)={vdd - 0.2:.4f}

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vck_p) v(vck_n)
tran 1p {stop:.6e} 0 5e-12
wrdata {output} v(vck_p) v(vck_n)
.endc
.end
"""


def vco_frequency(wave, start):
    return waves.frequency(wave["time"], wave["v(vck_p)"] - wave["v(vck_n)"], start, wave["time"][-1],
                           hysteresis=HYSTERESIS)
