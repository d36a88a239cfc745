=============================
ilot_core integration notes
=============================

The failures below were met while the blocks were joined in ``ilot_core``
and the whole-core testbenches ``loop`` and ``band`` were brought up. Each
note gives what failed, the cause and the fix. Every figure is from the
schematic, in the testbench named with it.

1 Bias too slow to start from a supply ramp
===========================================

With the supply ramped from zero and VCTRL preset on the filter, the
detector's tails were still off 30 ns after the ramp, and the first idle run
measured no clock. The PMOS distribution in ``ilot_bias`` was drawn with
2 um channels, so its 20 uA took over 10 ns to pull the shared gate down. The
detector's ``nbias`` line then charges about 4 pF of tail gates and its own
filter capacitor from 20 uA, which takes close to 100 ns. The bias devices
now use 1 um channels and start in about 4 ns. The whole-core benches start
from the operating point with VCTRL held at the preset and the ring's output
held 0.2 V apart, so every bias is settled at time zero and the ring runs at
once. Power-up of the detector bias line itself is still about 100 ns, which
matters only for start-up time, not for lock.

2 Ring not started inside the band-search window
================================================

The band search first ran the ring from a supply ramp and measured it after
10 ns. At tt, 85 C and 1.08 V the symmetric ring had not started by then
(``vco_start`` gives 28 ns at ss_hot), and the run found no crossing. The
ring deck now starts from the operating point with the output held apart,
like the core deck, and the frequency is measured from 5 ns. The start-up
from a ramp is still shown by ``vco_start``.

3 Recovered operating points voided runs
========================================

A preset 2 mV away from the nominal one, and one idle run at ss_hot, printed
``Warning: singular matrix`` at the first operating-point iteration, which
dynamic gmin stepping then resolved. The log screen of the benches took the
warning as fatal and voided good runs. Only a failed source stepping, a
failed transient operating point or an iteration limit now voids a run.

4 Lock point 0.118 UI late at ss_hot
====================================

At ss_hot the loop locks with no bit error, but the sampling edge sits
0.118 UI late of the eye centre at balance code 16, against +0.016 UI for the
detector alone at exactly 1.25 GHz (``pd_phase``) and a pump that delivers
+0.18 fC for an UP-then-DN pair at 0.55 V (``cp_charge``). Neither block alone
accounts for it, so the offset comes from their joining, most likely the
transfer of the slow XOR pulses at ss_hot through the pump's CML-to-switch
converters, which ``cp_charge`` drives with ideal 400 ps pulses. The cause
is not traced yet. It must be before the trim rows can be met, because the
balance DAC reaches about 0.04 UI.

Traced since. Two causes were found. The pump's first drive left both
switches of a pair on through most of each pulse, and the master latch of
FF1 followed its data while opaque at 85 C (``doc/failures/ilot_pd.rst``,
note 6). With the drive cell ``ilot_cp_drv`` and the 0.5 V latch clock the
loop bench on the schematic gives +0.0429 UI at ss_cold and +0.0427 UI at
ss_hot.

5 Window correction assumed the nominal detector gain
=====================================================

Each 127-bit window of the loop bench was first corrected by its net filter
charge divided by the nominal detector gain (transition count times 20 uA
times one UI). Two tt runs with presets 2 mV apart then gave +0.0175 and
+0.0278 UI, and a run at a 2 ps maximum step gave +0.0214 UI, although all
three locked the same circuit. Along the settling tail the raw offset moved
only about a third as far as that correction predicted, so the loop's own
detector gain is about three times the nominal one and the correction
over-shot. The bench now takes eight windows a quarter period apart and fits
the lock point and the gain ratio together by least squares, and keeps the
nominal gain only where the corrections spread by less than 0.003 UI (a
settled run, where the correction is small). The same three stored runs give
+0.0177, +0.0160 and +0.0173 UI with this fit. Where the gain comes from is
not traced yet. The loop model must reproduce it, because the jitter transfer
depends on it.

6 Offset moved with the drawn pump
==================================

The first extracted pump had 50 to 100 fF of coupling between the
complementary nets of each drive, which ran side by side on 440 um trunks.
With it the loop bench at tt locked without error but had not settled
(-0.18 UI with the last two windows 0.038 UI apart), and the run with the
preset 2 mV off failed its gain fit. The drives were then wired locally
(``doc/failures/ilot_cp_layout.rst``, note 7), and the loop settles at every
corner. The offsets still move from the schematic pump to the extracted
one, by -0.013 UI at tt, -0.054 UI at ss_cold,
-0.045 UI at ss_hot and -0.022 UI at ff_cold. The drive's inner nets
carry 9 to 17 fF of wiring where the schematic estimates 1 to 3 fF, and its
charge per transition then depends on the data pattern, so the loop's
balance of UP and DN moves. This stays open with the drive.

7 Loop bench over its CPU budget
================================

At a 5 ps maximum step the loop bench took 1576 to 1780 s of CPU a corner,
against 900 s. A profile of an idle run showed three Newton iterations per
time point at 2.8 ms each, almost all in the PSP103 transistors, and the
step limit, not the truncation error, set the number of points: the 613 ns
lock run had 124,866 points, and the truncation error alone allowed 20 ps.
Looser tolerances did not lower the iterations per point. The idle runs and
the lock run now take a 10 ps step. At tt the lock run gave -0.0343 UI
against -0.0325 UI at 5 ps, zero bit errors and 7.834 mW in both. The ring
runs about 0.2% slow at 10 ps, and the preset takes that up (0.5416 against
0.5400 V). With five other runs on the machine the bench took 1177 s
against 1899 s of CPU.
