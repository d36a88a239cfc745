==========================
ilot_pd design failures
==========================

The detector and its CML leaf cells met the failures below on the way to the
first working cut. Each was found with the testbenches ``pd_headroom`` and
``pd_phase``, and every figure is from the schematic in those testbenches.

1 Latch and XOR tails short of headroom at ss_cold
==================================================

The first sizing left the latch tail 0.073 V above Vdsat while holding and
0.088 V with clock and data at their crossing (ss, 1.08 V, -40 C), against the
0.1 V budget. The tail unit of 2 um by 0.5 um ran at 0.155 V Vdsat at 20 uA,
and the hold pair, narrower than the sense pair, needed more gate drive. The
tail unit was widened to 4 um (Vdsat 0.127 V) and the hold pair made as wide
as the sense pair (6 um). The worst tail margin of the latch and XOR is now
0.117 V.

2 Lock point 0.16 UI early from unequal latch delays
====================================================

With equal latches the replica delay (data to Dd) was 61 ps, the clock-to-Q
delay of FF1 132 ps and that of FF2 75 ps at tt, which puts the lock point
about 128 ps (0.16 UI) early, far outside the balance trim. Q1 drives the
RDATA buffer, FF2, the DN XOR and its shifter, while Dd and Q2 each drive one
input. Dummy NMOS gates were added on Dd (12.2 um by 0.5 um per side) and on
Q2 (7.6 um by 0.5 um per side) so that all three outputs carry about the same
load. Around the lock point the delays are now 145 ps (replica), 141 to 147 ps
(FF1) and 141 ps (FF2) at tt, and the lock point sits 0.001 UI from the eye
centre. The dummy sizes depend on the RDATA buffer input and must be
revisited when the buffer's input pair changes.

3 Clock buffer tail at the lowest ring level
============================================

With the ring's output common mode at VDD - 0.3 V at ss_cold, the clock
buffer's tail sat only 0.091 V above Vdsat at the input crossing. The input
pair of 10 um by 0.2 um needed too much Vgs. A channel length of 0.3 um,
where the PDK's threshold is lower, raised the margin to 0.116 V. The wider
input also loads Q1 through the RDATA buffer, which moved the tt lock point
by 10 ps and required the dummy loads of section 2 to be resized.

4 Lock point drift with temperature (open)
==========================================

The lock point moves with temperature far more than the 0.005 UI allowed
for detector drift. The data-to-clock delay at lock is given below for each
corner, as an offset from the eye centre.

======== ============ ==============
Corner   Offset (ps)  Offset (UI)
======== ============ ==============
tt       +0.9         +0.001
ss_cold  -12.0        -0.015
ss_hot   +12.4        +0.016
ff_cold  -7.5         -0.009
======== ============ ==============

At ss the clock-to-Q delay of FF1 changes by 10 to 15 ps between -40 C and
85 C, that of FF2 by 3 to 5 ps, and the replica delay by less than 1 ps.
Removing the RDATA buffer from Q1 leaves the shift of FF1 unchanged, so that
load is not the cause. The master output is equally settled at the sampling
edge at both temperatures (270 mV and 289 mV), so the shift lies in the slave
latch driving Q1 and its remaining loads (DN XOR, FF2 and the Q1 shifter),
which the dummy gates on Q2 and Dd do not follow over temperature. The
mechanism has not been isolated further, and no fix has been made.
