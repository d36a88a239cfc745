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

``make trim-sweep`` first stopped in 5 of the 10 mismatch samples at ss_cold
and in the same 5 at ss_hot, which share their trim condition. In samples
1, 6, 8 and 9 the wrap search saw one kind of edge on one side of the
decision point only, after its five short runs. In sample 5 the partial
slip at the corner did not hold the code-16 lock point, a step that the
bench no longer takes, since its lock points come from runs at exactly one
UI (note 6). The sweeps of notes 10 and 13 stopped in the same search, the
last one in samples 4 and 8 at ss_cold and at ss_hot and in sample 9 at
ff_cold.

The decisions read back from the recorded decision runs show two causes.
In all three samples the largest fall of the slip's q(theta) was a pattern
step and not the wrap. It lay 0.08 UI and more after the latch's decision
points at ss and 0.10 to 0.13 UI before them at ff_cold, while in every
other recorded run the decision points lay within 0.045 UI of that fall. The
search moved a one-sided bracket by its own width (0.02 to 0.03 UI) in each
run, so five runs did not reach the decision point. The second cause is
the measured phase of an edge near the clock edge. It leaves the asked
phase by up to 0.003 UI, by a different amount for rising and falling
edges, and can step by up to 0.004 UI within a few thousandths of a UI. In
sample 1 at tt, for example, rising edges came out 0.0018 UI late and
falling ones 0.0022 UI early. The search moved every edge by the median
error of both kinds together, so the edges of one kind often landed outside
its bracket. Of the 39 runs of note 13 that found a wrap, 13 used all five
runs, and 8 ended with a bracket of 0.0022 to 0.0033 UI, wider than the
0.002 UI that the resolution needs. The decisions themselves followed the
asked phase in order in every recorded run.

The search now places the edges of each kind by asked phase and judges
each bracket by measured phase. Its first run covers 0.045 UI beyond each
end of the slip's largest fall. A kind seen on one side only is searched
out to 0.15 UI further, or to 0.04 UI past the other kind where that one is
bracketed, and a decision point more than 0.25 UI from the slip's fall
fails. Each run takes as many edges of each kind as close the widest open
bracket in the fewest runs of at most six edges a kind, and a bracket that
is wider in measured than in asked phase is given closer edges.

The recorded decisions are replayed by a unit test, in which the measured
phase of each new edge is moved from the asked one as that of the nearest
recorded edge of the same kind and decision was. The search closes every
bracket to 0.002 UI in four runs in the three stopped samples, wherever
their unseen decision points lie within the range tried, and in three or
four runs in four samples that had finished. Over latches built the same
way from all 34 recorded searches, with three placements of each decision
point, the old search stopped in 9 of 99 cases and averaged 3.9 runs and 32
edges, and the new one finished every case in 3.1 runs and 28 edges on
average (4 runs and 42 edges at most). An edge costs about 1.8 CPU s and
the lead-in and tail of a run about 3.4 CPU s, so the search takes 62 CPU s
on average and 89 CPU s at most, against 71 and 111 CPU s for the old
search.

The table gives reruns of ``trim`` with the new search, on the model with
the extracted pump. Samples 1 to 4 at ss_cold and 1 to 9 at ff_cold were
run, with the corner's run without mismatch.

======================  ========  ====  =====  ========  ==============
Run                     wrap_ui   runs  edges  bal_code  spo_trimmed_ui
======================  ========  ====  =====  ========  ==============
ss_cold, no mismatch    0.0061    3     26     1         +0.0170
ss_cold, sample 1       0.0097    3     26     0         +0.0281
ss_cold, sample 2       0.0067    3     28     14        +0.0282
ss_cold, sample 3       0.0056    3     26     0         -0.0602
ss_cold, sample 4       0.0101    4     40     0         +0.0235
ff_cold, no mismatch    0.9825    3     26     7         -0.0508
ff_cold, sample 9       0.9773    4     40     0         -0.0490
tt, no mismatch         0.9980    3     28     13        -0.0121
tt, slip 0.01 UI late   0.9984    3     26     5         +0.0636
======================  ========  ====  =====  ========  ==============

Sample 4 at ss_cold and sample 9 at ff_cold, which had stopped, took four
runs and 40 edges each, 72 and 90 CPU s, against 51 to 55 CPU s for three
runs at ff_cold and tt. In asked phase their decision points lay at 0.0185
to 0.0195 UI (rising) and 0.0045 to 0.0055 UI (falling) at ss_cold and at
0.9889 to 0.9899 UI and 0.9629 to 0.9639 UI at ff_cold, and the replay test
carries them. Samples 1 to 8 at ff_cold took three runs and 26 to 30 edges
each. Every run that the recorded sweep had finished kept its code and
trimmed offset, with the wrap moved by at most 0.0007 UI, and took three
runs where the recorded search had taken three to five.

With the slip started 0.01 UI later (``make trim-shift-check``, R2 of the
design review) the search found the same wrap within 0.0004 UI, but the
kept code moved from 13 to 5 and the trimmed offset by 0.076 UI, against
the 0.002 UI of R2. The slip's own q(theta) changed across the wrap. The
transitions at 0.962 to 0.973 UI carried +3.5 to +3.7 fC in the later
slip, while those at 0.973 and 0.983 UI carried -3.7 and -3.5 fC in the
first one. The model's slip current at code 16 moved from -1673 to
-1491 nA, with an idle current of 47.9 against 10.0 nA. That move has not
been traced.

6 Slip samples put the lock point 0.08 UI from the loop
=======================================================

The model first took the lock point from one slip with the clock 1% fast:
a line through q(theta) within 0.2 UI of its zero crossing, each sample the
charge of one transition. The drawn pump's charge per transition depends on
the bits before it, and a slip gives each phase with one pattern only, so in
the CI run of the previous design the line's zero crossing lay 0.080 UI from
the locked transistors at tt (+0.040 against -0.040 UI) and 0.0125 UI at
ff_cold. The lock point now comes from runs at exactly 1.25 GHz, in which
every transition sits at one phase as in the locked loop. Each run gives
the mean charge per transition over 40 bits of PRBS7 whose ends lie inside
runs of four equal bits, so that no pulse is cut in two, and a secant on
the phase finds the zero. In three whole-period runs at tt the 40-bit mean
lay within 0.016 fC of the whole period's, about 0.002 UI at the slope there,
while 64-bit stretches cut anywhere scattered by 0.09 fC. With this the
``loop`` bench at a 10 ps step gave gaps of 0.0034 UI (tt) and 0.0047 UI
(ff_cold), but still 0.0079 UI at ss_cold and 0.0156 UI at ss_hot.

7 The model's clock was sharper than the ring's
===============================================

The model's clock was a 0.3 V trapezoid with 80 ps edges through 400 Ohm.
At the latch its swing was 6 to 17% larger and its slew 5 to 18% faster
than the ring's in the locked loop, most at ss_hot (0.421 against 0.360 V,
3.13 against 2.65 V/ns). The decks now replay the ring's own output pair at
the same corner and VCTRL, from the loop's last idle run, the trim's ring
runs and the jitter bench's ring run, as the Fourier series of its mean
period up to the fifth harmonic, through 10 Ohm. The gaps of the ``loop``
bench then fell to 0.0040 UI (tt), 0.0001 UI (ss_cold), 0.0065 UI (ss_hot)
and 0.0032 UI (ff_cold), against 0.01 UI, in runs outside CI, and to
0.0040, 0.0014, 0.0077 and 0.0019 UI in the CI run with the search of the
final bench.

8 The second-code slip gave no steady DAC scale
===============================================

With the ring's clock the short slip at a second code, which scaled the
DAC's current per code by the charge the drive really moves, gave 0.50 and
3.22 on the nominal part at tt (probe codes 31 and 12) and 1.07 at ff_cold,
against 1.055 with the old clock. It pairs single transitions of two slips,
and their charges move with the pattern by more than one code's step. The
scale is no longer taken, so a code moves the slip current by the DAC's
static step times the UP width, and the target was set again at tt (note
9). Runs at exactly one UI move the mean charge at the lock point by
0.061 fC a code at tt, 1.6 times that product, so the model's slip current
per code may be low by as much. A whole slip at a second code would settle
it at about 90 s of CPU, which the bench's budget does not hold.

9 Trimmed offset with the lock point at one UI
==============================================

The target is -1616 nA, the slip current of code 12, which centres the
nominal part at tt in the runs at one UI. In the CI run the trim then
gave +0.0028 UI at tt (code 12), +0.0145 UI at ss_cold (code 0), +0.0282 UI
at ss_hot (code 0) and -0.0544 UI at ff_cold (code 9), against +-0.03 UI,
and 7 of the 10 mismatch samples at tt lay outside. The slow corners sit
at the lowest code. At ff_cold the lock point moves by about -0.04 to
-0.05 UI from the trim condition to the corner, as the lock point of the
detector driving the pump does at code 16 (-0.041 UI, ``make lock-point``,
pending ``lock_point_corners``), and no code chosen at 27 C can undo it. The
untrimmed offset that the bench prints is derived from the kept code's
runs with the DAC step undone at the static scale, so it is short of the
code-16 lock point by the ratio of note 8 (-0.018 against -0.031 UI at tt).

10 Recorded sweep on the present trim
=====================================

``make trim-sweep`` on the present bench ran 32 of its 40 mismatch runs.
Samples 5, 8 and 9 at ss_cold and at ss_hot, and sample 9 at ff_cold, stopped
in the wrap search of note 5, which still sees one kind of edge on one side
of the decision point only after its five short runs. Sample 10 at ff_cold
stopped because the operating point of its first run at one UI failed. Of
the 32 that ran, 11 lie within +-0.03 UI after trim. Neither stop is mended.

11 Lock-point search stepped back onto its own run
==================================================

In mismatch sample 6 at tt the mean charge at the kept code was +1.26 fC at
+0.001 UI and +1.38 fC at -0.060 UI, so it fell as the offset rose and no
secant could be drawn. The search then stepped 0.06 UI from the run of
smallest charge, which put the next two runs back on -0.059 UI, and the bench
stopped without a value in a CI run. It now steps beyond the runs, below the
lowest offset while the charge is positive and above the highest while it is
negative, with a unit test of that case. The next CI run trimmed the sample
to -0.083 UI in four runs.

12 The slip current weighed each transition by its phase spacing
================================================================

A single slip meets each phase with one pattern only. A transition that
ends a one-bit run lies one slip step in phase from the transition before
it, so the phase integral of all the slip's samples gave it almost no
weight, while a tester's mean over many slips counts every transition
once. On the drawn pump transitions after a one-bit run carried about
-3.9 fC and those after longer runs -1.8 to -2.0 fC, so the model's slip
current sat far above the tester's reading. The model now integrates the
transitions after one-bit runs and those after longer runs separately in
phase and weighs the two classes by their share of PRBS7's transitions
(one half each). At tt on the drive of note 16 this moved the model's slip
current at code 16 from -1522 to -1724 nA.

``make tester-check`` runs the whole core at the trim condition with VCTRL
forced through 20 Ohm at the slip voltage and PRBS7 for 13 slips at code
16 and at the kept code, and averages the current into VCTRL over the
whole slips in the run. On the same drive it read -1980 nA at code 16 and
-1826 nA at code 20, 10.6 and 8.2 codes below the model's figures, with
RCLK at 1.2653 GHz in the core against 1.2625 GHz for the ring alone at
the same VCTRL.

With the drives' own bias leg (the pump's design notes, note 21) the same
target read -1671 nA at code 16 and -1816 nA at code 10 in the model,
against -1918 and -2085 nA on the whole core over 15 slips, 10.2 and 11.2
codes apart, where the tester check allows one code. The weighting moved
the model by about 200 nA and left the gap where it was, so the gap is not
the split into one-bit and longer runs. A 3 MHz faster ring in the core
accounts for about 11 nA through the shorter DN pulses. The rest has not
been traced; the drive's memory, which reaches further back than one run,
is the first suspect. The target is the model's centred current at tt,
-1751 nA, near code 13, which the trim's runs at one UI on this pump put
at the eye centre.

13 Recorded sweep with the tester's weighting
=============================================

``make trim-sweep`` on the pump with the drives' own bias leg and the target
of note 12 ran 35 of its 40 mismatch runs. Samples 4 and 8 at ss_cold and at
ss_hot, and sample 9 at ff_cold, stopped in the wrap search of note 5. Of
the 35 that ran, 12 lie within +-0.03 UI after trim, three at each corner,
and the four runs without mismatch trim to -0.012 (tt), +0.017 (ss_cold),
+0.028 (ss_hot) and -0.051 UI (ff_cold). ``make loop-trimmed`` put the
locked transistors at tt at code 13 at -0.020 UI, 0.008 UI from the
model's figure at that code.

14 The tester check's gap is the spread of one slip
===================================================

``make tester-check`` now replays each whole-core run on the model's own
deck. The decks of the detector driving the pump instantiate
``ilot_front``, the core's bias, detector, pump, buffers and wire loads,
rather than a typed copy of them, and the replay clocks that deck with the
ring's output pair from the core run, fitted to all its rising crossings,
with the same data, VCTRL and window. The table gives the record at tt
(whole core over 15 slips, RCLK at 1.2653 GHz, extracted pump).

======================================  ==========  ==========
Figure                                  Code 16     Code 13
======================================  ==========  ==========
Whole core, mean over 15 slips          -1925.1 nA  -1987.5 nA
Model's deck replaying it, same window  -1902.9 nA  -1971.1 nA
Model's figure, mean of 14 slips        -1836.7 nA  -1917.6 nA
Model's figure, spread of one slip      169 nA      178 nA
Model's figure from the trim's slip     -1672.9 nA  -1745.0 nA
======================================  ==========  ==========

On the same transitions the model's deck reads within 22 nA of the whole
core, under one code, so the deck is the core. The model's figure taken
from each slip of the replay on its own scatters by 169 to 178 nA (one
sigma), about seven codes, because this pump's charge per transition hangs
on the bits before it and bends near the wrap, and one slip meets each
phase with one pattern only. The trim's single slip at code 16 lies one
such sigma above the mean of the fourteen. The whole core's own reading
over 15 slips is not the tester's 20 us mean either, since single slips of
the raw current scatter by about 400 nA. The shift check of note 5 shows
the same spread from the other side: a slip started 0.01 UI later moved
the model's figure at code 16 by 182 nA and the kept code from 13 to 5.

A model that reproduces the tester's reading to one code (24 nA) would
need about 50 slips a code at the trim condition, some 70 CPU minutes, far
beyond the trim bench's 3 minutes. With a charge per transition that
follows a straight ramp, as the architecture's drive without memory is
meant to give, one slip integrates it almost exactly. The target stays the
bench's centred current at tt, and the kept code carries the one-slip
spread until the drive of ``pump_drive`` is mended (pending
``tester_check``).

15 Recorded sweep with the mended wrap search
=============================================

``make trim-sweep`` on revision 09903de found the wrap in every one of its
40 mismatch runs, and 36 ran to the end. Of those, the trimmed offset lies
within +-0.03 UI in 4 of 10 at tt, 2 of 9 at ss_cold, 3 of 9 at ss_hot and
none of 8 at ff_cold. The tt samples repeat the CI run exactly. Four runs
stopped after the wrap search, and neither failure is mended:

- Sample 1 at ss_cold and at ss_hot, which share their trim condition,
  stopped in the bench's diagnostic lock point from the slip's own samples
  (``lock_trim_ui``), because q(theta) falls over the middle of the UI
  after the wrap (slope -1.1 fC/UI). The figure is printed only for the
  record, but the bench stops on it.
- Samples 4 and 10 at ff_cold stopped in the operating point of the first
  run at one UI at the corner: gmin and source stepping failed in sample 4,
  and in sample 10 the transient operating point failed after a singular
  matrix at the pump's node ``xmid``.

The codes kept differ from the sweep of note 13 in most samples, because
the wrap moved by up to a few thousandths of a UI and the trim's one-slip
figure scatters by about seven codes (note 14).
