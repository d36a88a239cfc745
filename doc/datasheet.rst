=============================================
ilot-clock 1.25 Gb/s clock and data recovery
=============================================

1 Description
=============

ilot-clock recovers a 1.25 GHz clock from 1.25 Gb/s NRZ data and retimes
the data, for an optical-link receiver on IHP SG13G2. It runs from one
supply of 1.08 to 1.32 V over -40 to 85 C and uses sg13_lv devices only.

The loop is a full-rate charge-pump PLL. A Hogge linear detector of CML
latches and XOR gates compares every data edge with the clock, and its
first flip-flop retimes the data. Its UP and DN pulses steer a
single-ended charge pump into a passive second-order filter, whose voltage
VCTRL sets the tail currents of a four-stage CML ring through a V-to-I
converter. The main figure of the macro is the static phase offset of the
sampling edge from the eye centre after the production balance trim.

A 5-bit balance code trims the UP current of the pump in 0.5% steps. It is
found once at 27 C and 1.2 V by a tester procedure that uses only a forced
pin voltage, a current reading and a frequency count, and it cancels the
pump's mismatch and the detector's asymmetries together. A 3-bit band code
places the ring's tuning range around 1.25 GHz. Both codes are loaded into
the configuration register ``ilot_cfg`` after every reset.

::

   DIN_P/N --> input buffer --+--> FF1 (retime) -- Q1 --+--> RDATA_P/N
                              |                         +--> FF2 -- Q2
                              +--> replica latch -- Dd
                        UP = Dd xor Q1          DN = Q1 xor Q2
                                       |
   IREF --> bias --> charge pump + balance DAC <-- BAL[4:0] <-- ilot_cfg
                                       | VCTRL (pin)
                            loop filter R, C1 parallel C2
                                       |
   RCLK_P/N <-- clock buffer <-- ring VCO <-- V-to-I <-- BAND[2:0] <-- ilot_cfg

2 Ports
=======

The macro has the ports below. BAL and BAND are static pins of the core
``ilot_core``, driven by ``ilot_cfg`` in the product and by the benches
through 1 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 20 12 28 40

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - Only supply
   * - DIN_P, DIN_N
     - input
     - CML, 300 mV single-ended swing, common mode VDD - 0.15 V
     - Data from the limiting amplifier
   * - RDATA_P, RDATA_N
     - output
     - CML, common mode VDD - 0.15 V, 300 mV single-ended swing at tt and
       less at 85 C
     - Retimed data, Q of FF1
   * - RCLK_P, RCLK_N
     - output
     - CML, common mode VDD - 0.15 V, 300 mV single-ended swing at tt and
       less at 85 C
     - Recovered clock
   * - IREF
     - input
     - 20 uA sunk by the macro
     - Bias from the chip's reference
   * - VCTRL
     - analog
     - 0.35 to 0.75 V
     - Filter node, forced and measured by the tester
   * - RST_N, CFG_SCK, CFG_SDI, CFG_LE
     - input
     - CMOS
     - Reset and serial load of ``ilot_cfg``
   * - BAL[4:0], BAND[2:0]
     - core input
     - CMOS, static
     - Balance code (16 nominal) and band code

3 Operating conditions
======================

The macro is specified over the conditions below. The four sign-off corners
tie the slow process to the low supply at both ends of the temperature
range and the fast process to the high supply at the cold end, with the
passive devices following the transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Data rate
     - 1.25 Gb/s, PRBS7 in verification
     - NRZ
   * - Supply
     - 1.08 to 1.32 V
     -
   * - Junction temperature
     - -40 to 85 C
     -
   * - VCTRL pin load
     - 0.5 to 4 pF
     - pad alone up to pad, package lead and a short trace
   * - Tester force line on VCTRL during trim
     - at most 20 Ohm, bypassed at the pin
     - its resistance is part of the slip-current reading
   * - Sign-off corners
     - tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C),
       ff_cold (1.32 V, -40 C)
     - passives at wcs with ss and bcs with ff

4 Balance trim
==============

The tester sets the band code first and the balance code second, at 27 C
and 1.2 V, and the system loads both into ``ilot_cfg`` after every reset.

For the band, VCTRL is forced to 0.55 V through the force line and RCLK is
counted for each code. The code nearest 1.25 GHz is kept. The frequency
rises with the code, so a bisection needs three or four counts.

For the balance, VCTRL is forced to the voltage that sets RCLK 1% above
1.25 GHz, found from two frequency readings, and PRBS7 is applied. The
clock then slips through every phase of the data once in 100 bits. The
mean current into VCTRL is read for each code over at least 20 us, and the
code whose current is nearest the target is kept. Over a slip the UP width
is a sawtooth that wraps at the retiming latch's decision point, so the
mean current measures how far the lock point lies from the middle between
two decision points. The target is -1751 nA, the slip current that centres
the nominal part at tt in the model, near code 13. It is far from zero,
because the charge per transition of the drawn pump lies well below a
straight ramp over the first half of the UI after the wrap. The model
weighs every transition of its slip once, as the tester's long mean does.
The whole core, read as a tester reads it over 15 slips at tt
(``make tester-check``, extracted pump), gave -1925 nA at code 16 and
-1988 nA at code 13. The model's deck replaying the same runs read within
22 nA of it, but the model's figure from one slip scatters by about
170 nA, seven codes, because the pump's charge per transition depends on
the pattern, so the target is not yet one that a test program can use.

The table gives the trim figures that a test program needs.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Slip current target
     - -1751 nA
     - model at tt, ``make tester-check``
   * - Slip current per balance code
     - about 24 nA
     - model at tt, from the DAC's static step
   * - Balance DAC step
     - 0.5% of 20 uA, code 16 nominal
     - design
   * - Force-line resistance
     - at most 20 Ohm, bypassed at the pin
     - design

5 Electrical characteristics
============================

The table gives every row of the specification with its figure from the CI
run named in section 11. Transistor figures come from the schematic of every
block with the charge pump as extracted from its drawn layout. Model figures
come from the loop model fed by the same simulations at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 24 16 36 12 12

   * - Row
     - Limit
     - Figure
     - Source
     - Status
   * - spo_trimmed
     - +-0.03 UI
     - -0.012 (tt), +0.017 (ss_cold), +0.028 (ss_hot), -0.051 UI (ff_cold)
     - model
     - missed
   * - spo_trimmed_mismatch
     - +-0.03 UI, 10 samples at tt
     - -0.077 to +0.069 UI, 6 of 10 outside
     - model
     - missed
   * - spo_untrimmed
     - printed
     - -0.027 (tt), +0.005 (ss_cold), +0.010 (ss_hot), -0.061 UI (ff_cold), derived
     - model
     - stretch
   * - cp_mismatch_span
     - at most 3%
     - 0.73% (tt), 0.47% (ss_cold), 1.48% (ss_hot), 0.78% (ff_cold), worst of 10 samples
     - extracted
     - met
   * - lock_typical
     - 0 bit errors at tt
     - 0
     - transistors
     - met
   * - lock
     - 0 bit errors
     - 0 at every corner
     - transistors
     - met
   * - power
     - at most 12 mW at tt
     - 7.91 mW
     - transistors
     - met
   * - spo_agreement
     - at most 0.01 UI
     - 0.0032 (tt), 0.0054 (ss_cold), 0.0005 (ss_hot), 0.0001 UI (ff_cold)
     - model and transistors
     - met
   * - band_margin
     - at least 8%
     - 14.8% (tt), 9.7% (ss_cold), 17.3% (ff_cold), worst supply and temperature
     - schematic
     - met
   * - buffer_stability
     - at least 45 deg
     - 75.8 (tt), 77.4 (ss_cold), 78.9 (ss_hot), 73.1 deg (ff_cold)
     - schematic
     - met
   * - vco_startup
     - at most 50 ns
     - 15.4 (tt), 17.1 (ss_cold), 27.8 (ss_hot), 9.6 ns (ff_cold), worst VCTRL
     - schematic
     - met
   * - jtran_peaking
     - at most 1 dB
     - 1.14 (tt), 0.61 (ss_cold), 0.53 (ss_hot), 0.77 dB (ff_cold)
     - model
     - missed
   * - jtran_bandwidth
     - 4 to 12 MHz
     - 3.23 (tt), 6.19 (ss_cold), 9.22 (ss_hot), 15.96 MHz (ff_cold)
     - model
     - missed
   * - jitter_generation
     - at most 10 mUI (stretch)
     - 4.69 (tt), 3.21 (ss_cold), 3.39 (ss_hot), 2.17 mUI (ff_cold), estimate
     - model
     - met
   * - cfg_bench
     - 0 failures
     - 0
     - RTL and gates
     - met
   * - cfg_reset
     - 0 unknown outputs
     - 0
     - RTL and gates
     - met
   * - cfg_route
     - 0 violations
     - 0
     - routed
     - met
   * - cfg_setup_slack
     - at least 0 ns
     - 6.84 ns (slow)
     - routed
     - met
   * - cfg_hold_slack
     - at least 0 ns
     - 0.123 ns (fast)
     - routed
     - met
   * - DRC, LVS of ilot_cp
     - zero errors, match
     - clean, matched
     - layout
     - met

At tt the spo_trimmed figure holds for the model's code, 13. A tester
following section 4 keeps a code about ten higher, where the locked offset
fails +-0.03 UI.

6 Static phase offset
=====================

The static phase offset is the rising clock crossing at the retiming latch
less the midpoint of the data crossings around it, in UI, positive when the
clock samples late. The model finds it where the mean net charge into VCTRL
per data transition is zero, with the schematic detector driving the
extracted pump, VCTRL forced through 20 Ohm and the clock at exactly
1.25 GHz. The clock replays the ring's own output at the same corner and
VCTRL. In each run every transition sits at one phase, as in the locked
loop, and the mean is taken over 40 bits of PRBS7 whose ends lie inside
runs of four equal bits, so that no pump pulse is cut in two. A secant on
the phase finds the zero in two to four runs.

The tester's reading is different. Its clock is 1% fast, so one slip of
100 bits gives q(theta), the charge of each transition against its phase,
once at every phase, and the mean current over the slip follows from q and
the wrap at the latch's decision point. The figure shows q(theta) at code
16 at each corner's trim condition (its process, 27 C and 1.2 V), from the
run without mismatch at each corner of ``make trim-sweep`` on the pump with
the drives' own bias leg. ss_cold and ss_hot share their trim condition and
lie on one curve. The scatter along
the ramp comes from the pump's drive, whose charge per transition depends
on the bits before it. For that reason a single slip does not give the
lock point, and the runs at one UI are used for it.

.. image:: q_theta.png

The table gives the model's offsets from the CI run at each corner without mismatch.
The code is chosen at the trim condition and held at the corner's own supply
and temperature, where the lock point is found from runs at one UI.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Band code
     - 5
     - 7
     - 7
     - 2
   * - Balance code kept
     - 13
     - 1
     - 1
     - 7
   * - Offset at code 16 (UI), derived
     - -0.027
     - +0.005
     - +0.010
     - -0.061
   * - Offset after trim (UI), limit +-0.03
     - -0.012
     - +0.017
     - +0.028
     - -0.051
   * - Runs at one UI
     - 2
     - 4
     - 3
     - 3
   * - CPU time of the run (s)
     - 286
     - 394
     - 339
     - 328

The target centres the nominal part at tt within the codes' step. The slow
corners keep code 1, next to the end of the DAC. At ff_cold the lock point
of the detector driving the pump moves by about -0.04 UI from the trim
condition to the corner at any code, which a code chosen at 27 C cannot
undo, so the trimmed offset is missed there and the rows spo_trimmed and
spo_trimmed_mismatch stand open. The offset at code 16 is derived from the
kept code's runs with the DAC step undone at its static size, which at one
UI moves the charge by less than a code really does, so it lies short of
the code-16 lock point of the ``loop`` bench's model (-0.037 UI at tt).

The table gives the model's ten fixed-seed mismatch samples at tt from the
same CI run. Six lie outside +-0.03 UI after trim, and five end at code 0.
The kept code also carries the spread of the trim's one-slip figure, about
seven codes at one sigma (``make tester-check``), so a sample's code moves
when its slip meets the pattern differently.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Sample
     - Offset at code 16 (UI), derived
     - Code kept
     - Offset after trim (UI)
   * - 1
     - -0.073
     - 0
     - -0.066
   * - 2
     - -0.015
     - 18
     - -0.017
   * - 3
     - -0.086
     - 0
     - -0.077
   * - 4
     - -0.003
     - 8
     - +0.039
   * - 5
     - -0.075
     - 0
     - +0.014
   * - 6
     - -0.074
     - 0
     - -0.042
   * - 7
     - +0.005
     - 28
     - -0.034
   * - 8
     - -0.051
     - 0
     - +0.030
   * - 9
     - +0.030
     - 9
     - +0.069
   * - 10
     - +0.015
     - 19
     - +0.001

The figure shows every corner with its ten mismatch samples from
``make trim-sweep``, the 40 runs of the recorded sweep on revision
09903de, before and after trim. The offsets at code 16 are derived from the
kept code's runs, as in the table above. Of the 40 mismatch runs, 36 ran
to the end. Sample 1 at ss_cold and at ss_hot stopped because the slip's
own q(theta) fell over the middle of the UI, so the bench's diagnostic
lock point at the trim condition had no zero crossing, and samples 4 and
10 at ff_cold stopped because the operating point of the first run at one
UI did not converge. Of the 36 that ran, the trimmed offset lies within
+-0.03 UI in 4 at tt, 2 at ss_cold, 3 at ss_hot and none at ff_cold.

.. image:: spo_trim.png

The whole circuit on transistors locks at every corner from a preset
VCTRL and retimes the last PRBS7 period without error. The table compares
its locked offset at code 16 with the model's lock point at the same corner,
code and VCTRL, both from the ``loop`` bench of the CI run with 4 pF on the
pin. The specification allows 0.01 UI between them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Locked offset, transistors (UI)
     - -0.040
     - -0.010
     - -0.003
     - -0.063
   * - Lock point, model (UI)
     - -0.037
     - -0.004
     - -0.003
     - -0.063
   * - Gap (UI)
     - 0.003
     - 0.005
     - 0.000
     - 0.000
   * - Bit errors, last PRBS7 period
     - 0
     - 0
     - 0
     - 0
   * - Power (mW)
     - 7.91
     - 6.36
     - 6.35
     - 9.89

The model and the transistors agree within 0.01 UI at every corner. The
model reached this agreement once its lock point came from runs at one UI
clocked by the ring's own output instead of from a line through a slip's
q(theta), which had missed by 0.080 UI at tt.

7 Loop dynamics and jitter
==========================

The loop is second order with a zero at 1/(2 pi R C1) and a ripple pole from
C2 and the pin load. Its gain is set by Kpd, the slope of the mean pump
current against phase at the lock point, and Kvco at the lock voltage. The
filter (2.2 kOhm, 150 pF, 1 pF) is centred on a detector slope of 0.9 to
1.1 times the nominal 20 uA per UI. Taken at the lock point from runs at
exactly one UI, the slope of the drawn pump is only about half the nominal
one at tt, where the mean charge bends near the lock point, and 0.7 to 1.8
times nominal at the other corners. No filter holds both jitter-transfer
rows across that spread, so tt misses both and ff_cold the bandwidth, and
the rows jtran_peaking and jtran_bandwidth stand open with the pump's
drive.

The table gives the model's figures at each corner from the ``jitter`` bench
of the CI run. Kpd comes from the schematic detector driving the extracted
pump at code 16, as the slope between two runs at one UI within 0.02 UI of
the lock point, Kvco from the schematic ring, and R, C1 and C2 from an AC
run of ``ilot_lf`` at the corner. Peaking and bandwidth are the worse of the
two pin loads, 0.5 and 4 pF, against the limits (at most 1 dB, 4 to
12 MHz). Jitter generation is an estimate from ``.noise``, because ngspice
has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Peaking (dB), 0.5 / 4 pF
     - 1.03 / 1.14
     - 0.52 / 0.61
     - 0.42 / 0.53
     - 0.37 / 0.77
   * - Bandwidth (MHz), 0.5 / 4 pF
     - 3.23 / 3.54
     - 6.19 / 7.23
     - 8.05 / 9.22
     - 14.87 / 15.96
   * - Jitter generation (mUI rms, estimate)
     - 4.69
     - 3.21
     - 3.39
     - 2.17
   * - Kpd (uA/rad)
     - 0.77
     - 1.13
     - 1.96
     - 2.93
   * - Detector slope at the lock point (times 20 uA per UI)
     - 0.48
     - 0.71
     - 1.22
     - 1.82
   * - Kvco (GHz/V)
     - 1.55
     - 1.89
     - 1.36
     - 2.03
   * - R (kOhm), C1 (pF), C2 (pF)
     - 2.20, 150, 1.00
     - 2.40, 165, 1.10
     - 2.44, 165, 1.10
     - 1.97, 135, 0.90
   * - Ring phase noise at 1 MHz (dBc/Hz, estimate)
     - -93.6
     - -94.8
     - -92.5
     - -94.7
   * - Lock-in range (MHz), formula / model run
     - 8.2 / 9.7
     - 16.1 / 16.3
     - 20.5 / 19.5
     - 36.7 / 31.8

The ring's phase noise is taken from the delay stage's ``.noise`` through
the random-walk relation of Hajimiri, Limotyrakis and Lee, "Jitter and Phase
Noise in Ring Oscillators", section II, and shaped by 1 - H. The pump's
noise from its own ``.noise`` is shaped by H. Both are integrated from
10 kHz to 100 MHz. The ring dominates (2.0 to 4.0 mUI) and the pump adds
0.8 to 2.4 mUI. Both are largest at tt, where the loop's bandwidth is
lowest and tracks less of the ring's noise.

The lock-in range is the frequency step that the loop takes without a cycle
slip. It is 0.66% of the data rate at tt, where the loop gain is lowest,
and 1.3% or more elsewhere, against about 1.4% for the nominal loop.

The macro has no frequency detector, and nothing in it presets VCTRL, so
the loop starts after power-up from a discharged filter at 0 V. The V-to-I
input device is then off and the ring runs on its band current alone.
``make lock-in`` (the ``lock_in`` bench) records what follows at each
corner. It keeps the band code chosen at 27 C and 1.2 V and reads the
schematic ring at VCTRL 0 V at the corner's supply and temperature and at
the four ends of the band row's supply and temperature (1.08 and 1.32 V,
-40 and 85 C), on the corner's process. The loop model then starts from the
largest frequency error among them, with the filter discharged and no phase
error, and runs for 1 ms, about 3000 times the zero's time constant. Kpd,
Kvco, R, C1 and C2 are taken as the ``jitter`` bench takes them, and the
figures below are the worse of the two pin loads. The loop counts as
locked when the last 250 us of the run hold no slip.

The table gives the figures of that run at each corner (model fed by ring
runs of the schematic, with Kpd from the schematic detector driving the
extracted pump).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Band code
     - 5
     - 7
     - 7
     - 2
   * - Ring at VCTRL 0 V over the drift (GHz)
     - 0.892 to 0.922
     - 0.917 to 0.932
     - 0.917 to 0.932
     - 0.762 to 0.774, at rest at 85 C
   * - Largest error at (V, C)
     - 1.32, -40
     - 1.08, -40
     - 1.08, -40
     - 1.32, -40
   * - Frequency error (MHz)
     - -358.5
     - -333.2
     - -333.2
     - -488.0
   * - Frequency error (%)
     - -28.7
     - -26.7
     - -26.7
     - -39.0
   * - Cycle slips in 1 ms
     - 358,505
     - 333,187
     - 333,187
     - 488,029
   * - Locked
     - no
     - no
     - no
     - no
   * - Lock-in range (MHz), formula / model run
     - 8.2 / 9.7
     - 16.1 / 16.3
     - 20.5 / 19.5
     - 36.7 / 31.8
   * - Error over the lock-in range
     - 37
     - 20
     - 17
     - 15
   * - CPU time of the run (s)
     - 304
     - 365
     - 312
     - 342

The loop locks from power-up at no corner. The starting error is 15 to 37
times the lock-in range, and the slips in 1 ms equal the error times the
run, so the model pulls in by nothing measurable. At the ff process with
85 C the ring rests at its balanced point with VCTRL at 0 V at both
supplies, and the loop then has no clock at all when it starts. The model
run at ff_cold starts from the worst condition in which the ring runs. The
model holds the pump and the ring linear about the lock point, so it does
not show what the pump does with VCTRL far below the control range. VCTRL
must therefore be brought within the lock-in range of the lock voltage by
the system, for example by a preset, before data arrives. Frequency
acquisition is planned beyond the specification.

The preset must be held for at least 3 us after VDD and IREF are valid,
through a line of at most 20 Ohm. Until then the filter's C1 charges from
the pin through the 2.2 kOhm zero resistor, and the pump's cascode gates
vcn and vcp charge 7.6 and 3.8 pF of decoupling from legs of about 10 uA,
with pbias and the dummy reservoir following them. Released earlier,
VCTRL falls towards the voltage on C1 while the pump's currents are still
moving, and once the loop has slipped out of its lock-in range it does not
come back.

The table gives the time from the end of a 1 ns ramp of VDD and IREF until
each line stays within 1 mV of the operating point from which the ``loop``
bench starts, from ``make preset-hold`` (the ``preset_hold`` bench,
extracted pump, every other block schematic). VCTRL is preset at the
corner's lock voltage through 20 Ohm, BAL is 16, the data is idle and the
clock is held at the ring's levels, with the ring's input diode in place
of the ring. 1 mV on C1 moves the ring by 1.55 MHz at tt, a fifth of the
lock-in range there, and by a smaller share of it at the other corners.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Line (us to 1 mV)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Preset VCTRL (V)
     - 0.541
     - 0.597
     - 0.617
     - 0.544
   * - ibias (pump bias input)
     - 0.56
     - 0.11
     - 0.15
     - 0.45
   * - pbias
     - 1.02
     - 1.24
     - 1.32
     - 0.81
   * - vcp
     - 1.22
     - 1.52
     - 1.53
     - 0.97
   * - vcn
     - 1.68
     - 1.97
     - 2.04
     - 1.33
   * - nbdrv (drive bias)
     - 0.65
     - 0.26
     - 0.81
     - 0.51
   * - vdum (dummy reservoir)
     - 0.99
     - 1.26
     - 1.33
     - 0.78
   * - C1 (filter node nz)
     - 2.10
     - 2.55
     - 2.61
     - 1.69

C1 sets the hold at every corner, and vcn is the slowest of the pump's
lines. The 3 us hold leaves 0.39 us over the slowest corner, ss_hot.
Mismatch samples and the crossed corners were not run, and no whole-core
run has been released at 3 us.

The figure gives the jitter transfer at each corner with 4 pF on the pin,
recomputed by ``make plots`` from the loop figures of the ``jitter`` bench
of the CI run at each corner (model).

.. image:: jitter_transfer.png

8 VCO bands
===========

The ring tunes by its V-to-I converter over the control range, and the band
code adds a fixed current that moves the whole curve. The figure shows the
frequency of every band code against VCTRL at tt on the schematic, from
``make tuning``. Kvco at 0.55 V rises from 1.36 GHz/V (code 0) to
1.91 GHz/V (code 7), and the upper codes flatten above 0.65 V.

.. image:: band_tuning.png

9 Configuration register
========================

``ilot_cfg`` loads an 8-bit frame over CFG_SCK, CFG_SDI and CFG_LE, BAL[4]
first, and presents it on BAL[4:0] and BAND[2:0] at a rising edge of CFG_SCK
while CFG_LE is high. RST_N sets BAL 16 and BAND 4. The outputs connect bit
for bit to the static pins of ``ilot_core`` and move only at a load. The
protocol, the reset release and the verification are described in the
register's own document, ``ilot_cfg.rst``.

10 Layout
=========

The charge pump with its DAC, buffer and drives is the drawn core. It
measures 199 by 448 um (89,048 um2) and holds 94 transistors after the
finger merge, with 4.63 pF of extracted wiring. The UP source, the DAC bits,
the UP reference and the buffer tail are fingers of a 13 by 17
common-centroid array with the bits in the middle and dummies at every row
end, and the steering pairs are interdigitated. The figure is made by
``make layout-plot`` from the GDS that ``make layout`` draws.

.. image:: ilot_cp_layout.png

11 Verification record
======================

Every figure in sections 5 to 7 comes from one ``.ci/run`` on a clean clone
of revision 95884d2 on 8 cores, which ran ``signoff run`` on both
configurations (38.7 minutes of wall time and 208.8 CPU minutes, user and
system), except the lock-in and preset records of section 7. These and the
curves come from the make targets named with them, run on the same
circuits and benches outside CI. Later revisions add the ``preset_hold``
record and change the documents and the pending list, and none of them
changes a bench that sign-off runs.
Transistor figures are from the schematic of every block with the pump
extracted from its drawn layout, and model figures from the loop model fed
by the same blocks.

12 Open items
=============

The rows below are not met. Each stands in the pending list with its figure
and reason.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row or target
     - State
   * - spo_trimmed, spo_trimmed_mismatch
     - Met at tt, ss_cold and ss_hot, missed at ff_cold (-0.051 UI), where
       the lock point of the detector driving the pump moves by about
       -0.04 UI between the trim condition and the corner. At tt the
       figure holds for the model's code. A tester following section 4
       keeps a code about ten higher, where the locked offset fails
       +-0.03 UI. Six of ten
       mismatch samples at tt lie outside +-0.03 UI, and five end at
       code 0.
   * - jtran_peaking, jtran_bandwidth
     - Met at ss_cold and ss_hot, missed at tt (1.14 dB, 3.23 MHz), where
       the slope of the mean charge at the lock point is only 0.48 times
       nominal, and in bandwidth at ff_cold (15.96 MHz), where it is 1.82
       times nominal. No filter holds both rows over the slopes of all four
       corners. The planted fault on C2 cannot be counted as caught while
       tt misses the peaking row without it.
   * - Pump drive
     - The drive's targets (make-before-break within 10 mV, 1010 run
       within 2% of an isolated transition, UP and DN offsets within 5 ps)
       are missed, and at ss_cold and ss_hot the drawn drive's switches do
       not follow their pulses. Two drives without memory built to the
       architecture's rules were too slow by 2 to 4 times. This is the
       common cause of the rows above: the charge per transition bends
       near the lock point and moves with the corner.
   * - Tester check
     - The whole core read as a tester reads it lies about ten codes from
       the model's one-slip figure at tt. The model's deck reproduces the
       core within one code on the same transitions, but a one-slip figure
       scatters by about seven codes with the slip's alignment to PRBS7,
       so the slip-current target is not yet one that a test program can
       use.
   * - CPU time of CI
     - The loop, trim and jitter benches run over their budgets (section
       2.1 of the README).
