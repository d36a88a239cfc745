=======================================
Balance trim on the model: design notes
=======================================

The notes below record what the ``trim`` bench showed when it first ran.
Each gives what failed, the cause and the fix, or the reason there is none
yet. Every figure is from the model, fed by the schematic detector driving
the extracted pump, in runs of ``make trim CORNER=...`` outside CI.

1 The code chosen at 27 C does not hold at the corner
=====================================================

The trimmed offset is +0.0068 UI at tt (code 31), -0.0315 UI at ss_cold
(code 24), -0.0304 UI at ss_hot (code 24) and -0.0842 UI at ff_cold
(code 31), against +-0.03 UI. At each corner the code centres the part at
the trim condition within 0.01 UI (lock_trim_kept_ui), and the lock point
then moves by -0.03 to -0.08 UI between 27 C, 1.2 V and the corner's own
supply and temperature. The same drift was measured by ``make lock-point``
(pending ``lock_point_corners``). Its cause is the pump drive, whose charge
per transition depends on the pattern, the bias and the corner (pending
``pump_drive``, four recorded attempts in ``ilot_cp.rst``). There is no fix
in the trim, because the tester can only trim at one condition.

2 The DAC runs out of codes at tt
=================================

The nominal part needs code 31, the end of the DAC, at tt and at ff_cold.
The detector driving the drawn pump has 1.4 to 2.3 times the nominal slope,
so 0.5% of UP current moves the lock point by less than planned and the
DAC's reach shrinks from +-0.04 UI to about +-0.02 UI. The fix belongs to the
drive as in note 1.

3 One target does not centre every process
==========================================

The slip current of a part that locks centred is -697.5 nA at tt, which the
bench uses as the target, but -389 nA at ss_cold and -835 nA at ff_cold.
With a straight ramp of q(theta) the target would be close to zero at every
corner. The drawn pump's charge per transition lies well below the ramp
over the first half of the UI after the wrap, by an amount that follows the
process, so slow parts are trimmed about 0.01 UI off. Not mended.

4 Wrap search converged on a pattern step
=========================================

In mismatch sample 1 at tt the bisection of the wrap on short runs at
exactly 1.25 GHz converged on a step of q(theta) from the data pattern at
0.965 UI instead of the latch's decision point, because both short runs of
one step fell on the same side. The search now moves its bracket past a
one-sided result before it halves it, with a unit test of that case. The
sample was not rerun outside CI.

5 Wrap search and partial slip failed in the recorded sweep
===========================================================

``make trim-sweep`` stopped in 5 of the 10 mismatch samples at ss_cold and
in the same 5 at ss_hot, which share their trim condition. In samples 1, 6,
8 and 9 the wrap search saw one kind of edge on one side of the decision
point only, after its five short runs, so no wrap was found. The brackets
of the two kinds lay up to 0.03 UI apart, wider than at tt, where the CI run
found the wrap in every sample. In sample 5 the partial slip at the corner
held the lock point of the kept code, but the code-16 lock point that the
bench derives from the same samples, with the DAC step undone, fell
0.0002 UI outside them, so the untrimmed offset could not be printed.
Neither is mended. The search needs more decision runs where a kind's
bracket has not closed, and the partial slip must reach far enough to hold
both lock points.
