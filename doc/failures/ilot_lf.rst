=====================================
Loop filter ``ilot_lf``: design notes
=====================================

The failures below were met while the loop was brought inside the
specification's jitter-transfer window with the measured detector slope.
Each note gives what failed, the cause and the fix. Every figure is from the
``jitter`` bench (model, fed by the schematic detector and ring and the
extracted pump).

1 Bandwidth 17.6 MHz and 2.09 dB of peaking at tt
=================================================

With the filter of the first cut (2.2 kOhm, 150 pF, 3 pF) the first ``jitter``
run at tt gave 17.6 MHz of bandwidth and 2.09 dB of peaking at the 4 pF pin
load, against 4 to 12 MHz and 1 dB. The detector driving the drawn pump
measures 1.6 to 2.3 times the nominal slope of q(theta), because the drive
lets charge through on both switches of a pair (``pump_drive`` in the pending
list). The loop gain follows that slope, so the crossover moved up to where
the ripple pole takes phase. R was lowered to 1.1 kOhm to bring the crossover
back, C1 raised to 280 pF to keep the zero near 0.5 MHz, and C2 lowered to
1 pF so that the ripple pole stays above 25 MHz with 4 pF on the pin. A first
retune to 1.3 kOhm, 200 pF and 1 pF met tt and ff_cold but gave 12.4 MHz at
ss_cold, and was not kept. C1 now takes about 0.19 mm2. If the drive is
mended to a slope near nominal, R and C1 must move back towards 2.2 kOhm and
150 pF.

2 Filter fit failed with the planted 22 pF C2
=============================================

The bench reads R, C1 and C2 by fitting an AC run of ``ilot_lf`` at the
corner. With C2 entered as 22 pF the fit over the whole sweep matched the
impedance only within 4.8%, and the bench stopped with an error instead of
printing the raised peaking, so the planted fault would have been caught as a
crash. The fit is now taken up to 100 MHz, where the parasitics that the fit
leaves out do not yet matter, and the faulted filter fits within tolerance
and gives 2.18 dB of peaking at tt.

3 Detector slope taken across 0.4 UI of a slip
==============================================

Note 1 sized the filter for the detector slope that the model then gave:
the line through q(theta) of one slip, 0.2 UI either side of its zero
crossing, at 1.6 to 2.3 times the nominal 20 uA per UI. The model now takes
Kpd from runs at exactly one UI round the lock point (``trim.rst``, notes 6
and 7), and the mean charge per transition there bends: at tt it rises at
only 0.49 times the nominal slope round the lock point, while ss_cold,
ss_hot and ff_cold give 1.33, 1.53 and 2.37 times. With the filter of note
1 the CI run of the model then gave 1.82 dB and 1.85 MHz at tt, against
1 dB and 4 MHz, and met both rows at the other corners (0.58 to 0.68 dB,
4.7 to 10.1 MHz). Kpd times Kvco spreads by about six times over the
corners, while the bandwidth window is three times wide. A grid search with
the model's transfer functions (R 1 to 6 kOhm, C1 100 to 350 pF, C2 0.5 to
3 pF, run outside the repository) found no filter that holds both rows at
all four corners with these slopes: its best, 1.7 kOhm, 280 pF and 3 pF,
still gives 2.7 MHz at tt and 16 MHz at ff_cold. The filter stays as in
note 1. The fix belongs to the pump's charge against phase near the lock
point (``pump_drive`` and ``ilot_cp_drawn_drive`` in the pending list).

4 Filter re-centred on the nominal slope
========================================

The filter is now 2.2 kOhm, 150 pF and 1 pF, centred on a detector slope
of 0.9 to 1.1 times nominal. With the drives' own bias leg the slopes at
the lock point moved to 0.48 (tt), 0.71 (ss_cold), 1.22 (ss_hot) and 1.82
times nominal (ff_cold) in a CI run, and with the filter of note 3 the
model then missed the bandwidth at tt, ss_cold and ss_hot (1.81, 3.06 and
3.80 MHz) and the peaking at tt (1.87 dB). With the same slopes and nominal
passives the model puts the re-centred filter inside both rows at ss_cold
and ss_hot and outside at tt (1.14 dB, 3.2 MHz) and ff_cold (1.20 dB,
17 MHz), the worse of 0.5 and 4 pF on the pin. No filter holds all four
corners across that spread of slopes, which follows the drive.
