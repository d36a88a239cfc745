#!/usr/bin/env python3
# ============================================================================
# jitter.py  --  jitter transfer and generation on the loop model
# ============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import band, figures, lockpoint, loop_elements, spice, stimulus, waves  # noqa: E402
from model import lockin, noise, transfer  # noqa: E402

ABOVE = ("ilot_pd", "ilot_vco", "ilot_front")
STAGES = 4

# Stage noise is taken where the thermal floor is flat, below the stage's pole
WHITE_BAND = (100e6, 1e9)

# The specification's jitter-transfer limits, against which the worse pin
# load is chosen
PEAKING_MAX_DB = 1.0
BANDWIDTH_MHZ = (4.0, 12.0)

# Model grid
GRID = np.logspace(math.log10(noise.BAND[0]), math.log10(noise.BAND[1]), 801)


class BenchError(RuntimeError):
    pass


def echoed(text, names, deck):
    """Values the deck echoed as 'name = number'."""
    try:
        return dict(zip(names, figures.need(figures.parse(text, deck), names, deck)))
    except figures.FigureError as error:
        raise BenchError(str(error)) from None


def noise_control(body):
    # .noise fails under KLU, so every noise deck asks for Sparse
    return f""".option sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{body}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Delay stage noise at its crossing
# ----------------------------------------------------------------------------

def stage_noise(header, netlist, includes, folder, vdd, temp, code, vctrl, level, f0):
    """Current noise, capacitance and balance of the ring stage's output at its crossing.

    The stage drives the ring's output net with its real load (the next
    stage, the clock buffer and the wires) and its inputs sit at the
    crossing level. A differential test current at the output gives the
    port's capacitance from an AC point at f0, and its .noise input-referred
    spectrum is the current noise on that port.
    """
    pins = stimulus.static_pins(("band2", "band1", "band0"), code)
    body = f"""op
let out_balance = v(out_p) - v(out_n)
echo "out_balance = $&out_balance"
ac lin 1 {f0:.6e} {f0:.6e}
let admittance = 1 / (v(out_p) - v(out_n))
let port_c = imag(admittance) / (2 * pi * {f0:.6e})
echo "port_c = $&port_c"
noise v(out_p, out_n) iinj dec 20 10meg 10g
setplot noise1
wrdata stage_noise.txt inoise_spectrum
noise v(rchk) ichk lin 1 1meg 1meg
setplot noise3
let rchk_density = onoise_spectrum
echo "rchk_density = $&rchk_density"
ac lin 1 1meg 1meg
let rchk_ohm = mag(v(rchk))
echo "rchk_ohm = $&rchk_ohm"
"""
    deck = stimulus.preamble("ilot-clock ring stage noise", header, netlist, includes, vdd) + f"""
* bias and V-to-I at the lock voltage
iref  vdd iref dc 20u
xbias vdd 0 iref ib_pd ib_cp ib_vco ilot_bias
xvi   vdd 0 vctrl band2 band1 band0 ntail nlat ib_vco ilot_vi
vforce force 0 {vctrl:.6f}
rforce force vctrl 20
{pins}

* stage at its crossing, loaded as the ring's last stage
vcm   cm 0 {level:.6f}
xdut  vdd 0 cm cm out_p out_n ntail nlat vco_stage
xnext vdd 0 out_p out_n nx_p nx_n ntail nlat vco_stage
xload vdd 0 out_p out_n ck_p ck_n lbias cml_buf
cw1   out_p 0 11f
cw2   out_n 0 11f
cl1   ck_p 0 20f
cl2   ck_n 0 20f
ilb   vdd lbias dc 20u
xlbd  lbias lbias 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
iinj  out_n out_p dc 0 ac 1

* stage load resistor alone, to show that rppd makes noise
xrchk rchk 0 0 rppd w=1u l=2.6u
ichk  0 rchk dc 0 ac 1
""" + noise_control(body)
    text = spice.run(deck, folder, "stage_noise")
    values = echoed(text, ("out_balance", "port_c", "rchk_density", "rchk_ohm"), "stage_noise")
    if abs(values["out_balance"]) > 0.01:
        raise BenchError(f"stage_noise: stage output off balance by {values['out_balance'] * 1e3:.1f} mV")
    if values["port_c"] <= 0:
        raise BenchError("stage_noise: output port is not capacitive at f0")
    ratio = noise.thermal_noise_ratio(values["rchk_density"], values["rchk_ohm"], temp)
    if not 0.9 < ratio < 1.1:
        raise BenchError(f"stage_noise: rppd noise is {ratio:.3f} of 4kTR, so .noise misses the poly resistors")
    spectrum = waves.read_wrdata(folder / "stage_noise.txt")
    if "inoise_spectrum" not in spectrum:
        raise BenchError("stage_noise: no input-referred spectrum")
    density = noise.white_level(spectrum["frequency"], spectrum["inoise_spectrum"], *WHITE_BAND)
    return density, values["port_c"], ratio


# ----------------------------------------------------------------------------
# Pump current noise
# ----------------------------------------------------------------------------

PUMP_STATES = (("idle", False, False), ("up", True, False), ("down", False, True))


def pump_noise(header, netlist, includes, folder, vdd, vctrl):
    """Output current noise of the pump with UP on, DN on and both off, and the currents."""
    high, low = vdd, vdd - stimulus.DATA_SWING

    def levels(on):
        return (high, low) if on else (low, high)

    body = []
    for index, (name, up, down) in enumerate(PUMP_STATES):
        up_p, up_n = levels(up)
        dn_p, dn_n = levels(down)
        body.append(f"""alter vupp dc = {up_p:.4f}
alter vupn dc = {up_n:.4f}
alter vdnp dc = {dn_p:.4f}
alter vdnn dc = {dn_n:.4f}
op
let {name}_current = i(vhold)
echo "{name}_current = $&{name}_current"
noise v(sense) vhold dec 10 1k 1g
setplot noise{2 * index + 1}
wrdata pump_{name}.txt onoise_spectrum""")
    pins = stimulus.static_pins(("bal4", "bal3", "bal2", "bal1", "bal0"), loop_elements.BAL_CODE)
    deck = stimulus.preamble("ilot-clock pump output noise", header, netlist, includes, vdd) + f"""vdrv  vdrive 0 {vdd}

* bias, its ring copy into the ring's input diode
iref  vdrive iref dc 20u
xbias vdd 0 iref ib_pd ib_cp ib_vco ilot_bias
xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* pump with static CML inputs, VCTRL held at the lock voltage
xcp   vdd 0 up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ib_cp ilot_cp
cw_vctrl vctrl 0 15f
{pins}
vupp  up_p 0 {low:.4f}
vupn  up_n 0 {high:.4f}
vdnp  dn_p 0 {low:.4f}
vdnn  dn_n 0 {high:.4f}
vhold vctrl 0 dc {vctrl:.6f} ac 1

* The current into the holding source is read as a voltage, because
* .noise only reports node voltages.
hsense sense 0 vhold 1
""" + noise_control("\n".join(body))
    text = spice.run(deck, folder, "pump_noise")
    currents = echoed(text, tuple(f"{name}_current" for name, _, _ in PUMP_STATES), "pump_noise")
    spectra = {}
    frequency = None
    for name, _, _ in PUMP_STATES:
        wave = waves.read_wrdata(folder / f"pump_{name}.txt")
        if "onoise_spectrum" not in wave:
            raise BenchError(f"pump_noise: no spectrum with {name}")
        if frequency is not None and not np.allclose(wave["frequency"], frequency):
            raise BenchError("pump_noise: the three spectra differ in frequency")
        frequency = wave["frequency"]
        spectra[name] = wave["onoise_spectrum"] ** 2
    up = abs(currents["up_current"] - currents["idle_current"])
    down = abs(currents["down_current"] - currents["idle_current"])
    return frequency, spectra, up, down


def on_grid(frequency, psd, grid=GRID):
    """Power-law interpolation of a spectrum onto the model grid."""
    if grid[0] < frequency[0] or grid[-1] > frequency[-1] or np.any(psd <= 0):
        raise BenchError("a pump spectrum does not cover the integration band")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    header, netlist, folder = spice.environment()
    includes = spice.levels_above(*ABOVE)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    cpu_start = spice.cpu_seconds()

    # band, lock voltage, Kvco, filter and Kpd at the corner
    elements = loop_elements.measure(header, netlist, includes, folder, vdd, temp)
    code, vctrl, f0, kvco = (elements[key] for key in ("band_code", "vctrl", "f0", "kvco"))
    r, c1, c2, fit_error, kpd = (elements[key] for key in ("r", "c1", "c2", "filter_fit", "kpd"))
    figures = elements["locked"]
    slew, level = loop_elements.ring_edges(elements["ring_wave"])

    # ring stage and pump noise as simulated at the corner
    current_density, port_c, rppd_ratio = stage_noise(header, netlist, includes, folder, vdd, temp,
                                                       code, vctrl, level, f0)
    pump_frequency, pump_spectra, up_current, down_current = pump_noise(header, netlist, includes,
                                                                        folder, vdd, vctrl)
    cpu = spice.cpu_seconds() - cpu_start

    # ring and pump noise
    delay = 1 / (2 * STAGES * f0)
    variance = noise.stage_timing_variance(current_density, delay, port_c, slew)
    kappa_squared = noise.ring_kappa_squared(variance, STAGES, f0)
    ring_psd = noise.ring_phase_psd(GRID, kappa_squared, f0)
    pump_psd = noise.pump_current_psd(*(on_grid(pump_frequency, pump_spectra[name])
                                        for name, _, _ in PUMP_STATES))

    # loop at each pin load
    results = {}
    for name, loop in loop_elements.loops(elements).items():
        total, ring_part, pump_part = noise.generation_ui(loop, GRID, ring_psd, pump_psd)
        results[name] = {
            "peaking_db": transfer.peaking_db(loop),
            "bw_mhz": transfer.bandwidth_hz(loop) / 1e6,
            "jgen_mui": 1e3 * total,
            "jgen_ring_mui": 1e3 * ring_part,
            "jgen_pump_mui": 1e3 * pump_part,
            "lock_in_mhz": lockin.lock_in_range_hz(loop) / 1e6,
            "lock_in_sim_mhz": lockin.simulated_lock_in_hz(loop) / 1e6,
        }
    loaded = list(results.values())

    peaking = transfer.worst_in_window([x["peaking_db"] for x in loaded], high=PEAKING_MAX_DB)
    bandwidth = transfer.worst_in_window([x["bw_mhz"] for x in loaded], *BANDWIDTH_MHZ)
    print(f"peaking_db = {peaking:.4f}")
    print(f"bw_mhz = {bandwidth:.4f}")
    print(f"jgen_mui = {max(x['jgen_mui'] for x in loaded):.4f}")
    print(f"lock_in_mhz = {min(x['lock_in_mhz'] for x in loaded):.4f}")
    print(f"lock_in_pct = {100 * min(x['lock_in_mhz'] for x in loaded) * 1e6 / band.TARGET_HZ:.4f}")
    print(f"lock_in_sim_mhz = {min(x['lock_in_sim_mhz'] for x in loaded):.4f}")
    for name, figures_at in results.items():
        print(f"pin_{name}_pf = {loop_elements.PIN_LOADS[name] * 1e12:.2f}")
        for key, value in figures_at.items():
            print(f"{key}_{name} = {value:.4f}")
    print(f"band_code = {code}")
    print(f"vctrl_v = {vctrl:.5f}")

    # Icp as the loop sees it is the slope of the mean charge per UI at the
    # lock point, which the drive makes differ from the static currents below
    print(f"icp_ua = {stimulus.PUMP_CURRENT * figures['gain_ratio'] * 1e6:.3f}")
    print(f"icp_up_ua = {up_current * 1e6:.3f}")
    print(f"icp_dn_ua = {down_current * 1e6:.3f}")
    print(f"gain_ratio = {figures['gain_ratio']:.4f}")
    print(f"locked_runs = {figures['runs']}")
    print(f"kpd_ua_per_rad = {kpd * 1e6:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"r_kohm = {r / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"filter_fit_pct = {100 * fit_error:.3f}")
    print(f"ring_slew_v_per_ns = {slew * 1e-9:.4f}")
    print(f"stage_noise_pa = {current_density * 1e12:.4f}")
    print(f"stage_port_ff = {port_c * 1e15:.3f}")
    print(f"ring_phase_noise_dbc_1mhz = {10 * math.log10(kappa_squared * f0 ** 2 / 1e12):.2f}")
    print(f"rppd_noise_ratio = {rppd_ratio:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print("jgen_mui is an estimate from the delay stage's and the pump's .noise, "
          "because ngspice has no periodic noise analysis")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, lockpoint.LockPointError, transfer.TransferError,
            noise.NoiseError, lockin.LockInError, loop_elements.ElementError, BenchError, ValueError,
            KeyError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
