===================================
Ring VCO ``ilot_vco``: design notes
===================================

The failures below were met while the first schematic of the ring, its
delay stage ``vco_stage`` and the V-to-I converter ``ilot_vi`` was brought
up at the typical corner. Each note gives what failed, the cause and the
fix. Every figure is from the schematic, in the testbenches ``vco_tune``,
``vco_start`` and ``vco_headroom`` or in exploration decks with an ideal tail
current, which are not kept.

1. The tail current did not tune the ring
=========================================

A ring of NMOS pairs with rppd loads and cross-coupled PMOS loads, fed by
an ideal tail current, changed its frequency by less than 20% for a 3.5x
change of current, and with a stronger PMOS pair the frequency fell as the
current rose. With resistive loads the swing grows with the current, so the
stage delay stays near the load's RC time. The cross-coupled PMOS pair only
conducts once the output common mode drops, so more current makes it more
regenerative and slower. The stage now has a small NMOS cross-coupled
hysteresis pair beside the input pair, and ``ilot_vi`` steers a fixed total
between the two tails. VCTRL and the band code raise the input pair's share
and lower the hysteresis pair's share, so the swing stays at about 0.33 V
while the delay tunes by 1.6x over 0.35 to 0.75 V.

2. A strong hysteresis pair latched the ring
============================================

With 4u/0.3u devices in the hysteresis pair the ring stopped in a latched
state whenever the input pair's share fell below about a third of the
total, which is inside the band 0 range at VCTRL 0.35 V. The pair is now
2u/0.3u. At tt the ring still runs at band 0 and VCTRL 0.35 V (0.75 GHz)
and the 1 uA floor current keeps a minimum input share at every code.

3. The ring stayed at its balanced point
========================================

With 600 Ohm loads and 8u input devices the small-signal loop gain was
below the value a four-stage ring needs, and the ring decayed to its
balanced operating point. The input pair was widened to 24u/0.3u and the
loads raised to about 750 Ohm, which still keeps the single-ended swing
near 0.33 V. Note that ngspice starts a symmetric ring only from numerical
noise near 1e-13 V. The start-up bench therefore measures a growth from
that level and is pessimistic against silicon, where noise and mismatch
start it far higher.

4. Tail headroom at ss_cold and VCTRL 0.75 V
============================================

The first stage (16u input pair, 10u/0.5u tails) left the input tail
0.083 V above its Vdsat at ss_cold and VCTRL 0.75 V, against the 0.1 V
budget. The wider input pair lowers its Vgs, the tails were doubled to
20u/0.5u, and the margin is now 0.15 V. The same run showed the V-to-I
input device 45 mV into triode, because the PMOS summing diode's Vsg pulled
its drain down. That diode and its mirror were doubled to 8u/0.5u, which
gives 0.08 V of margin.

5. Supply current above the budget
==================================

After the tail change the VCO drew 2.70 mA at tt against 2.4 mA, because
the 1:10 mirrors from 2u diodes carry more than the 1u diodes did. The
steered total was reduced from 40 uA to 32 uA at the V-to-I, so each stage
now takes about 0.5 mA and the VCO with its V-to-I 2.38 mA.

6. The band span did not cover the process spread
=================================================

With 1.5 uA band steps the eight codes moved the frequency at VCTRL 0.55 V
by only +-10%, while band 4 gave 1.06 GHz at ss and 1.48 GHz at ff_cold.
The step is now 2.7 uA (about 5% of frequency). To keep code 4 at
1.25 GHz the control input was made narrower and shorter (3u/0.5u), which
moves its turn-on up by about 80 mV.

7. A latched ring passed the start-up check
===========================================

The start-up deck ``vco_start`` took the first cycle peak above 90% of the
largest difference in its last 5 ns as the start. A ring whose hysteresis
pairs were drawn as wide as the input pairs (24u/0.3u) latched at VCTRL
0.35 V, and the deck read its static difference as a full swing and
printed a start of 11.6 ns at tt, so the row was met. The
amplitude is now half the peak-to-peak difference over the last 5 ns, and
the deck also counts zero crossings there (0.05 V hysteresis). Fewer than
six crossings count as no start. The latched ring now gives no start, and
the clean ring still starts in 15.4 ns (tt, schematic).

8. Open items
=============

The following are not fixed in this cut.

- The control input is near threshold at VCTRL 0.35 V, so the slope is
  lowest there (1.04 GHz/V at tt and band 4, against 1.52 GHz/V at
  0.55 V and the 1.4 GHz/V aimed for).
- At the highest band codes the input share reaches the whole total near
  VCTRL 0.75 V, the hysteresis tail turns off, and the frequency stops
  rising (bands 6 and 7 at tt, band 4 at ff_cold).
- The hysteresis tail sits 0.06 V below its Vdsat at ss_cold and VCTRL
  0.35 V, where it carries its largest share.
- The band mirrors are scaled by width from a 4u diode, so their steps
  carry the narrow-width error of the sg13_lv devices.
- At ss, 1.08 V and 85 C with the passives at bcs the ring does not start
  at VCTRL 0.35 V (note 9).

9. A start at ss, 85 C with bcs loads moved the tuning
=======================================================

At ss, 1.08 V and 85 C with the passives at bcs (``ss_passive_bcs`` of
``make crossed``) the ring shows under 1 nV of difference 30 ns after the
supply ramp at VCTRL 0.35 V. The ``.op`` of the balanced point at band 4
gave each input device 121 uA and 1.56 mS, loads of 674 Ohm (1.48 mS),
0.51 mS of negative conductance from the hysteresis pair and 0.12 mS of
output conductance, so a stage's gain was 1.43 against the 1.41 that four
stages need. The difference grew by only about 0.35 per ns, and only after
the tail line ``ntail`` had charged for about 12 ns at 14 uA of control
current.

Each change that raises that gain also moves the tuning. A 4u hysteresis
pair started the ring in 26.7 ns but slowed it by 4.4% at ss, 85 C, band 7
and VCTRL 0.75 V, more than the ss_cold band margin of 9.7% can take. A
floor of about 10 uA started it in 25.6 ns. A 3u/0.3u hysteresis pair with
a 1.6u/1u floor device (about 7 uA) started it at every control voltage
(24.8 ns at 0.35 V, 16.9 ns at 0.75 V, ``vco_start``, schematic) and kept
the band margin (13.0% at tt, 9.3% at ss_cold, 15.4% at ff_cold, ``band``).

That version was not kept. The floor adds to every band, so the band search
keeps codes about two lower (3 at tt, 6 at ss_cold and 0, the lowest, at
ff_cold), and the loop then sits where the ring's slope is steeper. The
``jitter`` bench with it gave Kvco of 2.40 GHz/V at ff_cold, peaking of
1.04 dB and a bandwidth of 18.1 MHz there, against 0.77 dB and 16.0 MHz in
the last CI run, so jtran_peaking would fail at a second corner. At tt it
gave 1.01 dB and 3.79 MHz, against 1.14 dB and 3.23 MHz. The start at
``ss_passive_bcs`` stays open in ``signoff/pending`` (``crossed_vco_start``).
A fix that keeps the band codes, such as a start-up current that turns off
once the ring runs, is the next step.
