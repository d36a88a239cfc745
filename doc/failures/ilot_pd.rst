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

4 Lock point drift with temperature
==================================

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

5 Working load copies on Dd and Q2 did not stop the drift
=========================================================

Attempt at note 4. The gate dummies on Dd and Q2 were replaced by working
copies of every other input on Q1 (a latch clocked like FF2, a level
shifter and an RDATA buffer with 50 fF on Dd, and a latch, an RDATA buffer
and an XOR upper quad on Q2), with a third clock shifter for the two extra
clock pairs. In ``pd_phase`` at ss, 1.08 V (schematic) FF2 then held
157.6 ps at 27 C and at 85 C and the replica 122 to 125 ps, but FF1 still
fell from 155.1 ps to 145.8 ps at the lock phase, and the lock point moved
from -0.080 UI (ss, 27 C, 1.2 V) to -0.053 UI (ss_hot), a drift of
+0.027 UI, the same as with the dummies (-0.011 to +0.016 UI). The copies
cost 1.4 mA and moved the lock point by -0.06 UI, so they were removed.

The table of FF1 against data phase explains why loads cannot help. At
ss_hot the clock-to-Q delay of FF1 keeps falling as the data edge comes
earlier, from 148.9 ps (data 387 ps before the sampling edge) to 135.5 ps
(637 ps), although data that early arrives while the master is opaque and
cannot change its output. FF2, whose data always arrives in its transparent
phase, stays at 150 ps over the whole sweep. The delay of FF1 therefore
depends on how long ago its data input moved, most likely through the
common source node of the master's sense pair, which follows its gates by
subthreshold current while the pair has no tail current, and does so much
faster at 85 C. At 27 C the same sweep moves FF1 by only 2 ps. No fix has
been made yet; the drift stays open.

6 Master latch leaking while opaque at 85 C
===========================================

Two more attempts tested the cause. Bleeds of one bias unit on the sense
and hold nodes of every latch made the drift worse (+0.058 UI between ss at
27 C, 1.2 V and ss_hot), and so did a clock pair twice as wide
(+0.087 UI). Both raise the current that the clock pair's off device lets
into the master's sense pair while the master is opaque: the bleed feeds
that node directly, and the wider pair lifts the tail node and so the off
device's gate-source voltage. The master therefore follows its data a
little while opaque, through the transparent slave Q1 moves early, and the
subthreshold current behind this grows steeply at 85 C. The clock to the
latches had 0.29 V of swing at ss_hot.

The fix lowers the low level of the latch clock. ``cml_shift`` now has
2.1 kOhm loads straight from VDD, a 0.5 V swing around VDD - 0.25 V, in
place of a 0.1 V common drop and 0.3 V of swing. The high level rises by
0.1 V, which also gives the tails more headroom. In ``pd_phase``
(schematic), FF1 now moves by under 5 ps over the data phase sweep at
ss_hot where it moved by 20 ps, and the lock point against its trim
condition (ss, 27 C, 1.2 V, at -0.0183 UI) moves by -0.0020 UI at ss_cold
and +0.0093 UI at ss_hot. A 0.4 V swing gave +0.0137 UI at ss_hot. The
ss_hot figure is still above the 0.005 UI budget of the architecture,
section 6: FF1 is 2 ps faster and FF2 2 ps slower there than at the trim
condition, and this rest is not traced.
