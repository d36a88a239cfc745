==================================
ilot-clock design review record
==================================

1 Scope
=======

The plan of the macro was read against its specification by readers who
had no part in it. Each finding below is a failing case they could show,
with its fix and the run that covers it. Findings R1 to R12 came from the
first reading of the plan, S1 to S3 from a second reading, R13 to R17
from the reading of the pump-drive change, R18 to R23 from the reading
of the memoryless-drive change, and R24 from a reading of the datasheet. Results are
schematic figures from the runs named, at the typical corner unless a
corner is given.

2 Findings
==========

The table lists every finding with its severity, the fix taken and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 25 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The model reads the DN width from a slipping clock. At 2% slip DN is
       392.2 ps instead of 400 ps and the lock point moves 0.0098 UI early.
     - blocks spo_agreement
     - The detector is characterised at exactly 1.25 GHz with the data
       phase stepped, widths in absolute time from the data edge. The
       tester slip is 1% everywhere.
     - ``pd_phase`` runs the detector at exactly 1.25 GHz. The model's
       lock point comes from runs of the detector driving the pump at
       exactly 1.25 GHz, clocked by the ring's own output, with every
       transition at one phase (``doc/failures/trim.rst``, notes 6 and 7).
       Its unit tests with an ideal detector give the offset within
       0.002 UI and the charge within 0.5% of a UI of pump charge
       (``tests/test_lockpoint.py``). The trim's slip current still adds
       back the DN charge that the faster clock removes
       (``tests/test_model_slip.py``).
   * - R2
     - A 100-bit PRBS7 slip cannot locate the wrap, so the slip mean errs
       by up to 0.039 UI.
     - blocks spo_trimmed
     - Slip current from q(theta) integrated in phase from a wrap located
       by bisection to 0.001 UI on short runs at exactly 1.25 GHz.
     - Unit test with a known wrap and the start phase swept in 0.005 UI
       steps: within +-0.001 UI. ``make trim-shift-check`` on the bench
       with the slip-based lock point moved the trimmed offset at tt by
       0.0002 UI, both runs at code 31, and the slip current at code 16 by
       47 nA, about 1.7 codes. On the present bench the shifted run stopped
       in its wrap search, which saw one kind of edge on one side only
       (pending ``trim_start_shift``).
   * - R3
     - The loop bench ends inside its settling tail, 0.004 to 0.0075 UI off,
       plus 0.0057 UI for each mV of preset error.
     - blocks spo_agreement
     - ``loop`` presets VCTRL as an initial condition, brackets it on the
       whole core until RCLK is within 0.25 MHz, starts the data within
       0.05 UI of the predicted lock phase (the eye centre until the model
       exists), and fits the lock point over eight 127-bit windows from
       their offsets and net filter charges. A correction with the nominal
       detector gain alone over-shot by a factor of three (note 5 of
       ``doc/failures/ilot_core.rst``).
     - ``make preset-check`` against ``make loop`` at tt: +0.0160 and
       +0.0177 UI, 0.0017 UI apart (met, limit 0.002 UI). Last two windows
       0.0001 and 0.0002 UI apart. ``make step-check`` (2 ps against 5 ps):
       +0.0173 against +0.0177 UI, 0.0004 UI apart, same bit errors and
       power, at 1696 s of CPU time against 776 s.
   * - R4
     - With Q1 on the upper input of both XORs the lock point moves about
       0.05 UI, past the trim reach.
     - blocks spo_trimmed
     - Q1 drives the lower input of the UP XOR and Q2 the lower input of
       the DN XOR, each through its own level shifter.
     - ``make detector``: Q1 to the end of UP 104.9 ps and Q2 to the end of
       DN 104.7 ps, Dd to the start of UP 36.5 ps and Q1 to the start of DN
       35.7 ps. Lock point +0.001 UI from the eye centre (detector alone).
   * - R5
     - The jitter-transfer window is narrower than claimed (12.5 MHz at
       1.55x gain, 1.08 dB at ff_cold).
     - can block jtran rows
     - Loop re-centred on 2.2 kOhm, 150 pF, 3 pF and 1.6 GHz/V, with a
       window for each corner. The detector driving the drawn pump then
       measured 1.6 to 2.3 times the nominal slope on a line through a
       slip's q(theta), which put the bandwidth at 17.6 MHz and the
       peaking at 2.09 dB at tt, so the filter was moved to 1.1 kOhm,
       280 pF and 1 pF. The slope at the lock point itself, from runs at
       one UI, is 0.46 times nominal at tt and 1.5 to 2.4 times at the
       other corners, which no filter covers.
     - ``make jitter`` at each corner (model, extracted pump) prints Icp,
       Kpd, Kvco, R, C1 and C2. With the slip's slope the peaking was 0.43
       to 0.81 dB and the bandwidth 5.9 to 10.1 MHz. With the slope at the
       lock point tt gives 1.92 dB and 1.75 MHz, and the other corners
       meet both rows (pending ``jtran_peaking`` and
       ``jtran_bandwidth``, ``doc/failures/ilot_lf.rst``, note 3).
   * - R6
     - The VCO stage stack does not fit at ss and 1.08 V with short
       channels.
     - blocks lock, band_margin
     - 0.3 um input pair, 0.5 um tails of 20 um, rppd loads beside a small
       cross-coupled PMOS pair.
     - ``make headroom`` at ss_cold: input tail 0.265 V (VCTRL 0.35 V) and
       0.151 V (0.75 V) above Vdsat. The hysteresis tail is 0.057 V into
       triode at 0.35 V, where it carries its largest share (open, in
       ``doc/failures/ilot_vco.rst``).
   * - R7
     - Each pulse moves 8 fC through the dummy node, 160 mV on 50 fF.
     - blocks spo_trimmed, spo_agreement
     - Reservoir cmim of 4.5 pF on the dummy node, buffer stability shown
       with it.
     - ``make pump-charge``: dummy node peak 1.6 mV, UP-then-DN charge
       +0.42, +0.04 and -0.27 fC at VCTRL 0.35, 0.55 and 0.75 V.
       ``buffer_ac`` phase margin 75.8 deg.
   * - R8
     - Nothing brings the loop to lock after power-up.
     - product risk
     - None inside the four blocks. The lock-in range is stated in the
       datasheet from the model.
     - ``make lock-in`` (model fed by ring runs of the schematic): from
       VCTRL 0 V, where the discharged filter starts, the ring is 26.7%
       (ss_cold, ss_hot) to 39.0% (ff_cold) slow at the worst end of the
       band row's drift, 15 to 37 times the lock-in range of 9.7 MHz (tt)
       to 31.8 MHz (ff_cold). The model slips at the full beat for 1 ms and
       locks at no corner. At the ff process with 85 C the ring rests at
       VCTRL 0 V.
   * - R9
     - A clock common mode of VDD - 0.35 V crushes the CML tails at
       ss_cold.
     - costs margin
     - Lower level at VDD - 0.25 V from ``cml_shift``.
     - ``make headroom`` at ss_cold: worst latch tail 0.122 V, worst XOR
       tail 0.117 V, clock buffer 0.116 V above Vdsat.
   * - R10
     - CI far over its time.
     - blocks CI
     - Faults aimed at short benches, 5 ps maximum step with a 60-minute
       limit on ``loop``, mismatch of the trimmed offset at tt only. The
       loop now runs at a 10 ps step (``doc/failures/ilot_core.rst``,
       note 7).
     - ``loop`` prints its own CPU time, 945 to 1051 s a corner in the last
       CI run. The first whole ``.ci/run`` on a clean clone took 872 s of wall time on 8
       cores, against the 30-minute aim. With the model, trim, jitter and
       logic benches it took 50.9 minutes and 249.5 CPU minutes at a 5 ps
       step. With the loop at a 10 ps step and the model's lock point from
       runs at one UI it took 38.6 minutes and 206.5 CPU minutes. With
       the pump's bias leg it took 37.9 minutes and 202.9 CPU minutes, and
       39.8 minutes and 218.1 CPU minutes with the filter re-centred, over
       the aim and over the 150 CPU minutes of the budget (pending
       ``bench_budgets``).
   * - R11
     - Swapping two DAC bits only permutes the codes, so a DAC fault cannot
       be caught.
     - blocks the faults check
     - The circuit fault is C2 entered as 22 pF, caught by jtran_peaking.
     - ``fault_c2_22pf`` in ``signoff/ilot_clock.toml``. On a patched copy
       the peaking rose to 2.18 dB at tt and 1.54 dB at ff_cold.
   * - R12
     - The trim residual reaches 0.031 UI with 3% pump drift and 3 mV of
       buffer offset change.
     - costs margin
     - Residual budget of 0.015 UI, with 1% pump mismatch change over 0.42
       to 0.68 V and 1 mV of buffer offset change as design targets.
     - ``cp_match``: mismatch change 0.3% over 0.42 to 0.68 V (met). The
       buffer follows VCTRL with about 6 mV of error change over 0.42 to
       0.68 V from its 30 dB of gain (target missed, open in
       ``doc/failures/ilot_cp.rst``). Detector lock point drift against
       its trim condition (``make detector-drift``): -0.0020 UI (ss_cold),
       +0.0093 UI (ss_hot) and -0.0097 UI (ff_cold), against 0.005 UI
       (open after three attempts, ``doc/failures/ilot_pd.rst``).
       ``trim`` in CI: the kept code leaves the part within about
       0.02 UI at its trim condition, and the corner moves it by -0.03 to
       -0.08 UI, so the trimmed offset is met at tt only (pending
       ``spo_trimmed``).
   * - R13
     - A mid-rail gate crossing breaks before it makes, so both switches
       of a pair are off for 16 to 27 ps at ss_cold and 0.3 to 0.55 fC
       lands on the source nodes.
     - costs margin, can block spo_trimmed
     - One drive cell ``ilot_cp_drv`` for each steering pair, identical
       for UP and DN, whose cross-coupled output latch makes the switch
       turning on move before the one turning off.
     - ``make pump-charge`` (schematic, through two real XORs, worst over
       VCTRL): source-node step 59 to 120 mV at tt and up to 140 mV at
       ss_hot, against 10 mV. Missed after three attempts
       (``doc/failures/ilot_cp.rst`` notes 9 to 15): the switch turning off
       is not cancelled by the one turning on within 50 to 60 ps edges.
       Not yet run on the extracted pump.
   * - R14
     - The detector alone drifts -0.015 UI (ss_cold) and +0.016 UI
       (ss_hot) from its trim condition, over the whole drift term.
     - uses spo_trimmed margin
     - Dd and Q2 with working copies of Q1's loads was tried and did not
       help. The cause was the master latch following its data while
       opaque at 85 C; the latch clock now swings 0.5 V from
       ``cml_shift``.
     - ``make detector-drift``: see R12. FF1's clock-to-Q moves under 5 ps
       over the phase sweep at ss_hot, where it moved 20 ps.
   * - R15
     - A trim bench of 11 PRBS7 periods takes 15 CPU minutes a run.
     - blocks the 30-minute CI aim
     - The tester's slip is one run of 100 bits with the clock 1% fast.
       The lock point comes from two to four runs of 59 bits at exactly
       one UI, a 40-bit window with quiet ends after a 16-bit lead-in.
     - ``make lock-point`` on the extracted pump (runs at one UI at the
       corner and at its trim condition): 175 CPU s at tt and 413 to
       491 CPU s at the other corners. ``trim`` adds the slip, a wrap
       bisection and the DAC's operating points: 312 to 366 CPU s a run
       outside CI with four runs on the machine, over its 300 s.
   * - R16
     - A slope tolerance of 0.85 to 1.15 breaks the jitter windows.
     - can block jtran rows
     - Slope of the detector driving the pump held to 0.9 to 1.1.
     - ``make lock-point`` at code 16 on the extracted pump, slope at the
       lock point from runs at one UI: gain_ratio 0.49 (tt), 2.18
       (ss_cold), 1.08 (ss_hot) and 2.46 (ff_cold). Missed with the pump
       drive of R13, whose mean charge per transition bends near the lock
       point. ``jitter`` prints Kpd and Kvco at every corner. The filter
       had been re-centred on the slope of a line through a slip's
       q(theta), 1.56 to 2.31 times nominal (see R5); with the slope at
       the lock point tt misses both jitter rows and no filter holds
       them at all four corners (``doc/failures/ilot_lf.rst``, note 3).
   * - R17
     - A drive that passes nothing narrower than 80 ps lowers the slip
       mean by 0.0025 to 0.005 UI.
     - costs spo_trimmed margin in silicon
     - Pulse charge linear from 50 to 400 ps with the same offset for UP
       and DN within 5 ps; the slip mean taken from the slip run's own
       transitions.
     - ``make pump-charge`` (schematic): charge slope against XOR width
       1.36 to 1.38 (tt), 1.11 to 1.44 over the corners; UP/DN offset gap
       5.1 ps (tt), 18.1 (ss_cold), 20.7 (ss_hot), 1.5 ps (ff_cold). Missed
       with the drive of R13. ``lock_point`` samples every transition of
       the slip run.
   * - S1
     - Resistance in the tester's VCTRL force line biases the slip
       current. With 200 Ohm the mean reads -0.0215 UI and the part can end
       0.036 UI off.
     - blocks spo_trimmed
     - The force line during trim is at most about 20 Ohm with a bypass
       capacitor at the pin, and the model's slip current includes that
       source resistance.
     - The transistor benches and ``trim`` force VCTRL through 20 Ohm, and
       the slip current is read in the forcing source, so it includes that
       resistance.
   * - S2
     - A trim bench written from the model's inputs could choose the code
       at the corner instead of at 27 C and 1.2 V, and print almost zero
       while the part sits 0.035 UI off.
     - blocks spo_trimmed
     - Trim characterises the detector and pump at the corner's process,
       27 C and 1.2 V, with the same mismatch sample, chooses the code
       there and holds it for the corner's offset.
     - ``trim`` searches the band, the slip voltage and the code at the
       corner's process, 27 C and 1.2 V with the same sample, and prints
       the offset at the corner's supply and temperature with that code.
   * - S3
     - Pad, package and trace capacitance on VCTRL adds to C2. With 7 pF
       the ripple pole falls to 7.7 MHz and peaking reaches 1.26 dB.
     - can block jtran rows
     - The VCTRL pin load is specified as 0.5 to 4 pF and C2 reduced to
       1 pF, which keeps the ripple pole above 25 MHz with 4 pF on the
       pin. The jitter bench runs at both loads and prints the worse of
       each figure. The loop bench runs at 4 pF only, because a second
       whole-core run a corner does not fit the CI time.
     - ``jitter`` at each corner, and ``loop`` with 4 pF on VCTRL.
   * - R18
     - C2 of 3 pF fails peaking with 4 pF on the VCTRL pin: 1.05 dB at
       ss_cold at nominal slope.
     - blocks jtran_peaking
     - C2 of 1 pF with R 2.2 kOhm and C1 150 pF, centred on a slope of
       0.9 to 1.1 times nominal. The drive kept (R19) gives 0.48 to 1.82
       times nominal at the lock point, so the filter holds the rows at
       some corners only (``doc/failures/ilot_lf.rst``, note 4).
     - ``jitter`` at every corner prints both pin loads; figures in the
       datasheet, section 7.
   * - R19
     - An inverter's strength ratio cannot set a pair's crossing at
       ss_cold.
     - blocks the pump drive and spo_trimmed
     - Two drives without memory were built with a NAND overlap stage
       (``doc/failures/ilot_cp.rst``, notes 17 and 18). Both converters
       took 250 to 700 ps against 150 ps, because the crossing from the
       CML level to a gate level must be made in current through a PMOS
       with little source-gate voltage at 1.08 V (note 19). The drive of
       note 15 is kept.
     - ``make pump-charge`` prints each pair's gate crossing and the
       drive's delay. Extracted, the PMOS pair crosses at 0.36 V (tt) and
       0.87 V (ff_cold) and the NMOS pair at 0.54 and 0.99 V; at the slow
       corners the switches do not follow their pulses (note 21). Open.
   * - R20
     - Inner drive nets under 5 fF cannot be drawn in the row layout.
     - blocks the drive on the extracted pump
     - The drive's estimated wire loads are the extracted totals (sa 15 fF,
       sb 14 fF, x 11 fF, y 13 fF, tail 26 fF, outputs 15 fF). Resizing the
       kept drive for them in six attempts did not make ss_hot switch
       within 0.8 mA (note 20).
     - ``make pump-charge`` on the schematic with the drawn loads fails at
       every corner but ff_cold, as the extracted pump does at ss_cold and
       ss_hot. Open.
   * - R21
     - The CPU budgets did not close: 206.5 CPU minutes in CI against
       150.
     - blocks CI on a 2-core machine
     - Loop at a 10 ps step. The cuts that a memoryless pump would allow
       (fewer runs at one UI in ``trim`` and ``jitter``) are not taken,
       because the present pump's charge depends on the pattern.
     - CI run timed, each bench's CPU time printed: 208.8 CPU minutes in
       all, loop 893 to 984 s, trim 286 to 396 s, jitter 195 to 264 s a
       run. Open (pending ``bench_budgets``).
   * - R22
     - The untrimmed spread leaves about 2 sigma to the DAC.
     - costs spo_trimmed_mismatch margin
     - Needs the drive without memory of R19, which is not built.
     - ``make lock-point-mismatch`` with runs at one UI, 10 samples at tt;
       figures in ``signoff/pending`` (``lock_point_mismatch``). Open.
   * - R23
     - The model's slip current is not the tester's reading: -1619 nA
       against -1949 nA at tt.
     - blocks spo_trimmed in silicon
     - The model weighs the slip's transitions as the tester does, by
       class of the run that each transition ends
       (``doc/failures/trim.rst``, note 12). ``make tester-check`` runs the
       whole core as the tester does for 13 slips and compares. The decks
       of the detector driving the pump instantiate ``ilot_front``, the
       core's own bias, detector, pump, buffers and wire loads.
     - ``make tester-check`` at tt, with the core's runs replayed on the
       model's deck: the deck reads within 22 nA of the core on the same
       transitions, and the model's figure from one slip scatters by 169 to
       178 nA, about seven codes (``doc/failures/trim.rst``, notes 12 and
       14). Open while the drive has memory (pending ``tester_check``).
   * - R24
     - VCTRL preset released 100 ns after power-up at tt: vcn is near 0 V,
       and the loop slips out of lock.
     - blocks lock from power-up
     - The datasheet, section 7, requires a 3 us hold.
     - ``make preset-hold``: every line within 1 mV by 2.61 us (ss_hot).
