=====================================
Charge pump ``ilot_cp``: design notes
=====================================

The failures below were met while the first schematic of the pump and its
buffer ``ilot_cp_amp`` was brought up at the typical corner. Each note gives
what failed, the cause and the fix. Every figure is from the schematic, in
the testbenches ``cp_match``, ``buffer_ac`` and ``cp_charge`` or in
exploration decks of the same circuits, which are not kept.

1. Long channels alone do not hold the DN current
=================================================

A single NMOS sink of 20u/8u at 20 uA changed its current by about 7% when
its drain moved from 0.3 to 0.7 V, and a 4u channel was no better. The
output conductance of the sg13_lv devices at low overdrive comes from the
drain's pull on the threshold, not from channel-length modulation, so a
longer channel does not remove it. The UP source and the DN sink now work
into cascodes whose gates (``vcp``, ``vcn``) come from replicas stacked on
rppd resistors. The sources then see a fixed 0.22 V of drain headroom
whatever VCTRL is, and the steering switches sit above the cascodes with
full-swing gates. The mismatch span at code 16 fell from several percent to
under 1% at tt.

2. Mirrors scaled by width were 25% off
=======================================

A 10u/4u NMOS at the gate of a 20u/4u diode carried 7.6 uA instead of
10 uA, and the UP current at code 16 came out at 15.2 uA against 18.7 uA
for DN. In weak inversion the narrow-width shift of the threshold does not
cancel between different widths. Every mirror now uses whole unit devices
(5u/4u NMOS, 0.5u/4u PMOS) scaled with m. The mirror references are
cascoded to the same drain levels as the pump's own source and sink, so
the plain reference diode's error appears in UP and DN alike. UP and DN now
agree within 0.3% at 0.55 V.

3. CML-to-switch converters too slow for a 400 ps pulse
=======================================================

With a 15 uA five-transistor converter the output took about 350 ps to
swing, and a 400 ps UP pulse delivered 0.7 fC instead of 7.6 fC. The
converter load is now smaller, its tail carries 30 uA, and restoring
inverters drive the switches. A switch first driven between the cascode
levels and a rail was slow as well, because of body effect and the reduced
swing, which led to the separate cascodes of note 1.

4. Break-before-make on the UP pair
===================================

A converter's falling edge is slower than its rising edge, because its
mirror turns off slowly and the output cannot fall below the tail node.
With the UP output switch turned on from a falling edge, both UP switches
were off for about 150 ps, the switch node floated and dumped a 27 uA spike
into VCTRL. Three changes fixed it. A 5 uA bleed keeps each converter's
mirror on. Narrower, longer input devices lower the tail node. The first
inverter has a weak NMOS, so it switches near 0.7 V. Every switch is now
turned on from a rising converter edge (three stages in the UP chains, two
in the DN chains), so both pairs make before they break. A pure delay moves
no charge.

5. Cascodes out of saturation at ss_hot
=======================================

With cascodes of 4u/0.2u (PMOS) and 2u/0.4u (NMOS) the span was 0.9% at tt
but 3.7% at ss_hot. At 85 C and 1.08 V the cascodes ran in moderate
inversion and left saturation at the ends of the range (DN at 0.35 V, UP
at 0.75 V). Lowering the source headroom to 0.18 V made it worse (4.2%),
because the sources then left saturation themselves. The cascodes and
their replicas were made four times wider, which put them in weak
inversion with a lower Vdsat. The span is now 1.1% at ss_hot and 0.6% at
tt.

6. Buffer gain too low for the 1 mV offset target
=================================================

This is still open. The complementary single-stage buffer has about 30 dB
of loop gain with its real load, so the dummy node follows VCTRL with an
error of VCTRL/(1+A). Over 0.35 to 0.75 V the offset moves by about
11 mV (about 6 mV over 0.42 to 0.68 V), against a target of 1 mV. Longer
input and mirror devices gained only 2 dB. A second gain stage that uses
the 4.5 pF reservoir as its dominant pole is the likely fix. The phase
margin is above 73 degrees at every corner and leaves room for it.

7. DN charge short at 0.35 V at ff_cold
=======================================

This is still open. In the transient testbench at ff_cold a 400 ps DN
pulse delivers 6.0 fC at VCTRL 0.35 V against 7.3 fC for UP, so an
UP-then-DN pair leaves 1.1 fC. At 0.55 V the residue is 0.17 fC and at tt
it is 0.4 fC at 0.35 V. The DC currents agree within 0.7% over the range
at the same corner, so the loss is in the switching of the DN pair near
the bottom of the range. It has not been traced yet.

8. Testbench net named gnd
==========================

A bench net named ``gnd`` is ngspice's ground alias, so the voltage source
on it was shorted and the AC run aborted. The net was renamed.
