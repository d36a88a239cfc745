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

from ilot import band, figures, lockpoint, spice, stimulus, tester, waves  # noqa: E402
from model import lockin, noise, transfer  # noqa: E402

ABOVE = ("ilot_pd", "ilot_vco", "ilot_front")
UI = stimulus.UI
STAGES = 4

# Kpd follows the UP current, which the balance code moves by -8% to +7.5%
# at the ends of its range. The loop is characterised at the middle code,
# and at tt the ends move the bandwidth by about 8% and the peaking by
# under 0.05 dB.
BAL_CODE = 16

# VCTRL pin load: pad with its ESD diodes alone at the minimum, and pad,
# package lead and a short board trace to a test point at the maximum
PIN_LOADS = {"min": 0.5e-12, "max": 4e-12}

# Ring lock voltage and Kvco. A few MHz off 1.25 GHz moves VCTRL by about
# 2 mV, which changes neither Kvco nor the detector's slope measurably.
FREQUENCY_TOLERANCE = 3e6
MAX_RUNS = 6
KVCO_STEP = 0.02
KVCO_SPAN = 0.005

# Kpd is the slope of the mean charge per transition at the lock point, from
# runs at exactly one UI. It needs the lock point only roughly, but the two
# runs of the slope must be close, because the charge bends near the lock
# point.
LOCK_TOLERANCE = 0.01
SLOPE_SPAN = 0.02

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
# Ring lock voltage and Kvco at the corner
# ----------------------------------------------------------------------------

def ring_lock(header, netlist, includes, folder, vdd, code, guess, known=()):
    """VCTRL for 1.25 GHz, Kvco there, and the wave of the run nearest it.

    known holds (vctrl, frequency) points already measured at this
    condition, which may serve as the second point of Kvco.
    """
    points = []

    def measure(vctrl, index):
        name = f"ring{index}"
        frequency = tester.ring_frequency(header, netlist, includes, folder, vdd, code, vctrl, name)
        spice.note(f"ring: VCTRL {vctrl:.5f} V gives {frequency / 1e9:.6f} GHz")
        points.append((vctrl, frequency))
        return frequency, name

    try:
        vctrl, name, runs = band.secant_search(measure, guess, FREQUENCY_TOLERANCE, MAX_RUNS)
    except ValueError as error:
        raise BenchError(f"ring: {error}") from None
    lock_frequency = points[runs - 1][1]

    # second point for Kvco, measured again only when none lies far enough away
    others = [point for point in points[:runs - 1] + list(known) if abs(point[0] - vctrl) >= KVCO_SPAN]
    if not others:
        measure(vctrl + KVCO_STEP, runs)
        others = points[-1:]
    near = min(others, key=lambda point: abs(point[0] - vctrl))
    kvco = (near[1] - lock_frequency) / (near[0] - vctrl)
    if kvco <= 0:
        raise BenchError(f"ring frequency does not rise with VCTRL near {vctrl:.4f} V")
    return vctrl, lock_frequency, kvco, waves.read_wrdata(folder / f"{name}.txt")


def ring_edges(wave, start=tester.SETTLE):
    """Differential slew and common mode of the ring output at its crossings."""
    time = wave["time"]
    plus, minus = wave["v(vck_p)"], wave["v(vck_n)"]
    difference = plus - minus
    slews, levels = [], []
    for sense in ("rise", "fall"):
        for edge in waves.crossings(time, difference, 0.0, sense, stimulus.HYSTERESIS):
            if edge < start:
                continue
            index = int(np.searchsorted(time, edge))
            if not 0 < index < time.size:
                continue
            left, right = index - 1, index
            slews.append(abs(difference[right] - difference[left]) / (time[right] - time[left]))
            levels.append(float(np.interp(edge, time, (plus + minus) / 2)))
    if len(slews) < 8:
        raise BenchError(f"ring output crossed {len(slews)} times after {start * 1e9:g} ns")
    return float(np.median(slews)), float(np.median(levels))


# ----------------------------------------------------------------------------
# Filter values as simulated
# ----------------------------------------------------------------------------

def filter_values(header, netlist, folder, vctrl):
    # The sweep ends at 100 MHz because above it the plate resistance of a
    # large C2, which the fit leaves out, takes over the impedance.
    deck = f"""ilot-clock loop filter impedance
{header}
.include {netlist}

xlf   vctrl 0 ilot_lf
vbias bias  0 {vctrl:.6f}
rbias bias  vctrl 1e12
iac   0 vctrl dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 20 10k 100meg
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
wrdata filter_ac.txt z_real z_imag
.endc
.end
"""
    spice.run(deck, folder, "filter_ac")
    wave = waves.read_wrdata(folder / "filter_ac.txt")
    for column in ("frequency", "z_real", "z_imag"):
        if column not in wave:
            raise BenchError(f"filter_ac: no column {column}")
    r, c1, c2, error = transfer.fit_filter(wave["frequency"], wave["z_real"] + 1j * wave["z_imag"])
    if error > 0.05:
        raise BenchError(f"filter_ac: R, C1 and C2 fit the impedance only within {100 * error:.1f}%")
    return r, c1, c2, error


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
    pins = stimulus.static_pins(("bal4", "bal3", "bal2", "bal1", "bal0"), BAL_CODE)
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

    # band at the trim condition, then the lock voltage and Kvco at the corner
    code, frequencies = tester.band_search(header, netlist, includes, folder)
    guess = tester.SEARCH_VCTRL + (band.TARGET_HZ - frequencies[code]) / 1.6e9
    known = [(tester.SEARCH_VCTRL, frequencies[code])] if (temp, vdd) == (27, 1.2) else []
    vctrl, f0, kvco, ring_wave = ring_lock(header, netlist, includes, folder, vdd, code, guess, known)
    slew, level = ring_edges(ring_wave)

    # filter, ring stage and pump as simulated at the corner
    r, c1, c2, fit_error = filter_values(header, netlist, folder, vctrl)
    current_density, port_c, rppd_ratio = stage_noise(header, netlist, includes, folder, vdd, temp,
                                                       code, vctrl, level, f0)
    pump_frequency, pump_spectra, up_current, down_current = pump_noise(header, netlist, includes,
                                                                        folder, vdd, vctrl)

    # slope of the detector driving the pump
    shape = lockpoint.ring_shape(ring_wave["time"], ring_wave["v(vck_p)"], ring_wave["v(vck_n)"], tester.SETTLE)
    figures = lockpoint.locked_point(header, netlist, includes, folder, vdd, BAL_CODE, vctrl, "locked",
                                     tolerance=LOCK_TOLERANCE, span=SLOPE_SPAN, clock=shape)
    slope = figures["gain_ratio"] * stimulus.PUMP_CURRENT * UI
    kpd = transfer.detector_gain(slope, UI)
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
    for name, c_pin in PIN_LOADS.items():
        loop = transfer.Loop(kpd, kvco, r, c1, c2, c_pin)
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
        print(f"pin_{name}_pf = {PIN_LOADS[name] * 1e12:.2f}")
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
            noise.NoiseError, lockin.LockInError, BenchError, ValueError, KeyError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
