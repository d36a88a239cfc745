==========================================
Charge pump layout ``ilot_cp``: design notes
==========================================

The failures below were met while the pump was first drawn by
``layout/ilot_cp.tcl``. Each note gives what failed, the cause and the fix.
DRC, LVS and extraction figures are from ``signoff run signoff/ilot_cp.toml
--only drawn``; current figures are from the ``cp_match`` testbench at tt,
on the schematic or on the extracted pump as stated.

1. Every finger extracted as a transistor
=========================================

Magic's extraction gave one transistor per finger, 680 in all (577 once
the cascodes and the buffer were drawn as single fingers), against the
budget of about 100 for the extracted pump. Merging parallel devices in
Magic's own netlister did bring the count down, but it handed whole-node
diffusion areas to single transistors (267 um2 of drain on ``pbias``), so
the merged netlist drew 1 uA more from the supply than the schematic.
``layout/merge_fingers.py`` now merges the parallel fingers of each device
into one instance with ``m`` and gives each finger the schematic's junction
estimate. The extracted pump has 90 transistors, of which 42 are in the
two drives, and its ``cp_match`` currents at tt agree with the
finger-by-finger extraction to five digits (19.288 uA UP and 19.306 uA DN
at code 16 and 0.55 V in both). A ``cp_match`` run takes 9 s instead of
33 s.

2. Floating resistor bodies broke the DC sweep
==============================================

With the merged netlist the first point of every ``cp_match`` sweep was 1.5
to 2.5% off and the span at code 16 read 2.2% (extracted, tt), while the
finger-by-finger extraction gave 0.59%. Magic extracts each rppd body as a
node that only coupling capacitors reach, which leaves the DC matrix
singular. Capacitors to such nodes (11 of them) are dropped, and the span
is 0.59% again.

3. Cascodes drawn as fingers moved the DN current
=================================================

The first layout folded the 16u and 8u cascodes and the buffer's wide
devices into 4u fingers. LVS passed, since parallel fingers are merged
before sizes are compared, but the narrow-width shift of the threshold
moved the cascode levels, and the mean UP/DN mismatch at code 16 changed
from -0.11% (schematic) to +0.53% (extracted, tt). Every device is now
drawn with the schematic's finger width, so the cascodes and the buffer's
input pairs and loads are single fingers.

4. Resistors not seen by LVS
============================

Magic's GDS carries no EXTBlock (111/0) over the rppd bodies, and the kit's
LVS then finds no resistor. ``layout/extblock.py`` adds the layer over each
resistor, poly heads included, grown by 0.18 um, after Magic writes the
GDS.

5. Latch-up spacing in the tall rows
====================================

The buffer's 40u and 20u single-finger devices and the 16u UP cascode left
P+ and N+ diffusion more than 20 um from the row's tap stripe (LU.a, LU.b).
Rows of tall devices now carry a second stripe below and tie columns
between the devices.

6. Script errors left an old GDS in place
=========================================

A Tcl error part way through the script still let Magic exit with 0, and a
DRC run judged the previous GDS. The make target now removes the GDS first
and fails on an error in Magic's log. The same error had painted a tie
column into a generated device cell, because that cell was still the edit
cell; each row now loads the top cell before it draws.

7. Drive nets on the trunk column
=================================

Every net that reached more than one row was taken to a Metal3 trunk in
one column on the right of the block, some 440 um tall, and the trunks are
ordered by name, so complementary nets of each drive ran side by side over
the whole height. The switch gates, the inner nets of both drives and the
XOR inputs each carried 60 to 200 fF, and the drives could not switch
within a 400 ps pulse. With that pump in the whole-core ``loop`` run the
static phase offset came to -0.18 UI, with its last two windows 0.038 UI
apart (extracted, tt), against -0.005 UI on the schematic.

The drives now sit beside their steering pairs. The DN drive's PMOS row
lies directly over the DN steering pair, and the UP steering pair is drawn
at the left end of the UP drive's PMOS row, next to the output devices. The
24 tail fingers of each drive have a row of their own, so the rest of the
drive fits in one NMOS and one PMOS row. Inner drive nets, switch gates and
``np`` close on a short Metal3 strap among their own devices. The XOR inputs
leave on their own Metal2 track at the left edge instead of a trunk. In
each row channel, drive nets of opposite phase are parted by a static net
or a free track, and ``vctrl`` and ``vdum`` take opposite ends of the
channel. Static nets stay on the trunks.

The table gives the extracted capacitances before and after, in fF.

=========================  ======  =====
Coupling                   Before  After
=========================  ======  =====
gdno to gdnd               98.7    4.1
xdrv_up_sa to xdrv_up_sb   81.2    1.9
vctrl to vdum              80.8    1.5
xdrv_dn_sa to xdrv_dn_sb   79.4    1.3
xdrv_up_x to xdrv_up_y     79.1    0.3
xdrv_dn_x to xdrv_dn_y     77.3    0.2
xdrv_up_tail to vss        56.3    16.5
=========================  ======  =====

The total wiring capacitance of each fast net is given below, in fF.

==============================  =========  ==========
Net                             Before     After
==============================  =========  ==========
gupo, gupd                      119, 73    17.2, 14.3
gdno, gdnd                      176, 204   15.3, 15.5
xdrv_up_sa, xdrv_up_sb          159, 165   14.3, 13.1
xdrv_up_x, xdrv_up_y            170, 151   10.1, 11.3
xdrv_dn_sa, xdrv_dn_sb          157, 162   13.8, 10.9
xdrv_dn_x, xdrv_dn_y            167, 149   8.7, 10.9
xdrv_up_tail, xdrv_dn_tail      99, 99     26.5, 26.9
np, ns                          11.8, 6.0  11.1, 7.1
up_p, up_n, dn_p, dn_n          67 to 83   3.2 to 4.3
==============================  =========  ==========

The block shrank from 94,250 to 87,503 um2, and the extracted pump still
holds 90 transistors. In the ``cp_charge`` testbench (extracted, tt) every
measurement now resolves (while the XOR inputs still ran on trunks, the
crossings of their short pulses were lost), and the charge of a 400 ps
pulse at 0.55 V is 8.17 fC UP and 8.28 fC DN against 8.44 and 8.45 fC on
the schematic.

The target of about 5 fF a net is missed. Every visit of a net to a row
channel costs 2 to 4 fF in Metal1 drops and device metal (``xdrv_up_hn``,
which never leaves its channel, has 4.4 fF), and ``sa``, ``sb``, ``x`` and
``y`` each visit four channels. The first stage of the drive is the one
that suffers. Its rising output, pulled up by the 1.5u diode and 2.2u latch
loads, is too slow with 11 to 14 fF to recover within a 400 ps gap, so
the UP switch stays on through most of a 1010 run. The ``cp_charge``
figures at tt (0.55 V unless noted) compare as follows.

=============================  =========  =========
Figure                         Schematic  Extracted
=============================  =========  =========
q_offset_up_ps                 102.6      148.6
q_offset_dn_ps                 107.8      144.8
q_offset_gap_ps                5.1        5.2
q_fit_residual_pct             12.1       31.2
q_slope_min_ratio              1.36       1.04
q_slope_max_ratio              1.38       1.13
run1010_ratio_pct              1.4        26.4
qb2b_055_fc                    0.08       1.55
vdum_exc_055_mv                6.3        15.8
vs_dn_step_mv (worst)          119.8      163.1
idle_leak_pct                  21.1       13.5
isupply_avg_ua                 436.4      440.1
=============================  =========  =========

Closing the gap needs either a drive drawn without row channels, with its
first stage wired in Metal1 between abutted devices, or a first stage sized
for the 10 to 15 fF that a channel layout gives.

8. Cascode gate still moved on the extracted pump
=================================================

The drive tails now hang on a bias leg of their own (``nbdrv``), and the
source gates, the cascode gates and both source nodes carry capacitors.
With 3.8 pF on each cascode gate the schematic met the 0.05 mV budget for
a 1010 run, but the extracted pump moved ``vcn`` by 0.066 mV (``cp_charge``
at tt, 0.55 V). The extracted drives switch more slowly (note 7), which
is the likely reason the DN cascode's gate is kicked harder. A second
3.8 pF plate on ``vcn`` brings it to 0.034 mV (extracted, tt).

The table gives the largest movement of each gate line through the 1010
run at lock, against its level at 30.9 ns, in mV (``cp_charge``, tt,
0.55 V).

=====  =================  =================  ================  ================
Net    Before, schematic  Before, extracted  After, schematic  After, extracted
=====  =================  =================  ================  ================
ibias  0.57               0.59               0.005             0.019
pbias  0.052              0.050              0.024             0.012
vcp    0.75               0.49               0.030             0.024
vcn    1.17               1.12               0.014             0.034
=====  =================  =================  ================  ================
