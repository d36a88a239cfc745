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

Superseded by note 9.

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

Superseded by note 9. On an isolated 400 ps pulse at ss_hot the idle-side
converter output fell only to about 0.46 V against the next inverter's
0.56 V threshold, so both switches of a pair shared the current.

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

Superseded by note 9. With the drive cell, ``cp_charge`` at ff_cold
(schematic, pump driven through the XORs) gives 7.84 fC for DN against
7.95 fC for UP at 0.35 V.

8. Testbench net named gnd
==========================

A bench net named ``gnd`` is ngspice's ground alias, so the voltage source
on it was shorted and the AC run aborted. The net was renamed.

9. Mirror converters too slow for a shared drive cell
=====================================================

Both pairs are now driven by one cell, ``ilot_cp_drv``, instantiated twice.
Its first cut folded a 60 uA NMOS pair through PMOS and NMOS mirrors to
complementary rail-to-rail outputs. In ``cp_charge`` at tt and VCTRL
0.55 V (schematic) the switch gates moved 340 ps after the XOR crossing
and the converter outputs took 200 to 360 ps to swing, because a mirror
whose current falls to zero turns off on its own subthreshold current.
Bleeds of 5 uA did not help enough. The loads are now PMOS diodes with a
cross-coupled pair of half their width, and the folded NMOS diodes have
the same, so the side that loses its current is pulled to its rail at
once. Each output is pulled up by one side's PMOS load and down by the
other side's NMOS load. The two outputs now cross together about 200 ps
after the XOR crossing.

Superseded by note 14.

10. Ratioed NMOS latch held the converter output
================================================

A cut with 2u/0.13u PMOS copies against a cross-coupled 0.5u/0.3u NMOS
latch never flipped at tt (schematic, ``cp_charge`` exploration at
0.55 V): the latch held the output at 0.27 V. With 6u copies it flipped,
but the falling output was then driven by the weak latch alone and lagged
the rising one by about 100 ps. The folded loads of note 9 replaced it.

Superseded by note 14.

11. Restoring inverters skew the pair
=====================================

With strength-skewed output inverters (pull-down doubled for the PMOS
pair, pull-up for the NMOS pair) the UP pair broke before it made at tt
and 0.55 V (schematic): ``gupd`` rose about 60 ps before ``gupo`` fell and
``np`` rose from 0.69 to 0.78 V. The restoring inverters trip near their
NMOS threshold, so on the converter's 100 ps edges the rising input trips
one inverter well before the falling input trips the other. The output
stage is now a NOR (``lowcross`` at VDD, PMOS pair) or a NAND
(``lowcross`` at VSS, NMOS pair) with the other output as its second
input, so the switch that turns off waits for the one that turns on.

Superseded by note 14.

12. Source nodes and pulse charge still off target
==================================================

This is still open. ``cp_charge`` drives the pump through two
``cml_xor`` gates and gives, on the schematic, the figures below. The
source nodes move by 23 to 103 mV per edge against 10 mV. The order of
the two gates is now right at every corner, but they move one after the
other, so the gate-to-source charge of the switch turning off (about
1 fC on a 2u/0.13u PMOS) is no longer cancelled by the one turning on.
Charge against XOR width is not linear, because a 50 ps pulse is mostly
lost in the 100 ps converter edges, and the fitted offsets (120 to 160
ps) differ by 17 to 21 ps between UP and DN. Faster converter edges, a
crossing set by the pair's own threshold rather than by a logic gate,
and smaller switches are the next steps.

Superseded by note 14 for the drive cell. The source-node steps are still
open there.

13. Second drive cell, attempts that missed
===========================================

The drive was redrawn with the aim of 25 ps edges at the switch gates and
both gates of a pair moving together. Each attempt was run in exploration
decks of ``cp_charge`` at VCTRL 0.55 V on the schematic, at tt unless
stated.

An input pair with cross-coupled PMOS loads alone never steered. With a
tail current source, the tail current has to flow through the side whose
PMOS is on, so both outputs sat low (0.53 and 0.25 V) with the tail at
0.25 V. Diode loads are needed beside the cross-coupled pair.

A PMOS-input DCVS stage after the input pair was too slow. The input pair
can only swing its low output to about the tail node, so the PMOS gate sees
0.75 to 0.8 V at tt, where a PMOS carries about 40 uA/um. The DCVS node took
about 200 ps to swing and the switch gates moved 280 to 440 ps after the
XOR crossing with 70 to 120 ps edges. An NMOS-input DCVS was as slow.

Splitting the DCVS node into both outputs through an inverter and a
transmission gate made the two gates cross within 5 ps at tt and 13 ps at
ss_cold. The DCVS node falls through its weak keeper alone, so every pulse
was stretched by about 300 ps, and a 400 ps UP pulse delivered 12.9 fC
against 7.4 fC (full ``cp_charge`` at tt, slope 2.1 to 2.4, 1010 ratio
34%).

Driving the pump from ordinary inverters on the input pair's outputs, with
a plain cross-coupled latch on the outputs, gave 40 to 60 ps edges but the
falling gate always led by 15 to 50 ps, because the input pair falls
faster than it rises. The NMOS pair then broke before it made, and ``ns``
moved by 140 to 150 mV per edge (full ``cp_charge`` at tt, ``vs_dn_step``
160 mV). Doubling the tail current to 180 uA changed the steps by under
10 mV and added 118 uA of supply.

14. Second drive cell
=====================

``ilot_cp_drv`` now holds 21 transistors. The input pair runs at 120 uA
with diode loads and a cross-coupled pair of the same width, so one output
is pulled to VDD and the other sits near the tail node. At ff_cold that low
level is 0.54 V and at ss_cold 0.20 V, so plain inverters restore it. Their
weak pull-down delays the inverter fed by the fast falling node and lines
up both outputs. A cross-coupled latch on the outputs has only its NMOS
half enabled by ``lowcross`` on the PMOS pair, so the falling gate leads
there, and only its PMOS half on the NMOS pair, so the rising gate leads.
The skew of the first inverters sets the order of the two gates by some
30 ps each way, and the latch halves add about 20 ps between the pairs.

The table gives the figures of ``make pump-charge`` (schematic, worst over
VCTRL 0.35, 0.55 and 0.75 V) with the sizes of note 15, and the first drive
cell at tt in the last column.

============================  =====  =======  ======  =======  ==========
Figure                        tt     ss_cold  ss_hot  ff_cold  first, tt
============================  =====  =======  ======  =======  ==========
``idle_leak_pct``             21.1   20.6     24.2    37.0     28.5
``vs_up_step_mv``             59     86       71      111      59
``vs_dn_step_mv``             120    139      140     82       99
``q_offset_gap_ps``           5.1    18.1     20.7    1.5      17.2
``q_fit_residual_pct``        12.1   35.5     30.4    13.9     33.6
``q_slope_min_ratio``         1.36   1.34     1.11    1.36     1.16
``q_slope_max_ratio``         1.38   1.44     1.37    1.39     1.30
``run1010_ratio_pct``         1.4    23.1     40.6    2.1      10.0
``isupply_idle_ua``           331    290      295     364      379
============================  =====  =======  ======  =======  ==========

The first cell gave 45.3, 66, 103, 21.5, 40.7 and 24.6 at ss_cold and 31.4,
55, 89, 17.0, 26.4 and 7.7 at ff_cold for the leak, steps, offset gap,
residual and 1010 ratio. The new cell draws 48 uA less at tt and
``cp_match`` at ss_hot gives a worst span of 1.34% over 10 samples.

This is still open. The source nodes move by 59 to 140 mV per edge at
every corner, because the gate edges are 50 to 60 ps and the two gates of
a pair are 8 to 13 ps apart at tt, so the channel charge of the switch
that turns off is not cancelled by the one that turns on. At ss_cold and
ss_hot the DN pair does not finish its handover inside a 1010 run
(``leak_dn`` up to 21 and 24%), the 1010 ratio reaches 23 and 41%, and
the UP and DN offsets differ by 18 and 21 ps. Note 15 gives the causes.

15. Drive cell resized
======================

The netlist of note 14 was kept and only device sizes were changed. Each
size was tried in exploration decks of ``cp_charge`` at VCTRL 0.55 V on the
schematic, and the chosen sizes were run in full at the four corners.

At ss_cold the slowest edge is the rising output of the input stage, which
takes about 300 ps from its 0.2 V low level to 0.95 V against about
100 ps at tt. Inside a 1010 run the restoring inverter on that side then
switches for only about 100 ps, and at VCTRL 0.55 V the UP gate reached
only 0.7 V between pulses, so the UP pair did not finish its handover.
Widening the cross-coupled loads ``xmp_la`` and ``xmp_lb`` from 1.5u to
2.2u speeds that edge, and alone it took the 1010 ratio at ss_cold from 34
to 16%.

A stronger pull-down in the restoring inverters (0.8u to 1.1u, with 2.5u
in the output inverters) took the 1010 ratio to 6% at ss_cold and 16% at
ss_hot, with the UP and DN offsets within 2 ps. It fails at ff_cold: the
pull-down holds ``x`` near 0.6 V against the input stage's 0.54 V low
level, both UP switches conduct and ``idle_leak_pct`` reaches 250%.
Diode loads of 0.8u lower that level enough for ff_cold, but the ratio at
ss_hot then rose to 22% and at tt to 3%.

At tt the 1010 ratio follows the crossing of the PMOS pair. Every size that
sped up the rising output also moved that crossing towards mid-rail, and
``np`` rose by 70 to 110 mV at each UP edge and had not settled before the
next one, which put the ratio at 2.4 to 4.5%. A wider pull-up in the
restoring inverters (``xmp_xa``, ``xmp_xb``) restores the low crossing. At
2.0u it gave 1.2% but a 7 ps offset gap at tt, and 1.87u keeps both tt
figures at their former values. A tail of 90 or 160 uA made the ratio at
ss_cold worse (40 and 48%). Wider latch halves and switches of 1.4u and
0.7u or of 3u and 1.5u changed the ss figures by no more than a few points,
so those sizes are as before.

The table compares ``make pump-charge`` (schematic, worst over VCTRL) with
the sizes below against the sizes they replaced, and adds the trim condition
(ss at 27 C and 1.2 V).

============================  =====  =======  ======  =======  =======
Figure                        tt     ss_cold  ss_hot  ff_cold  ss trim
============================  =====  =======  ======  =======  =======
``run1010_ratio_pct``         1.4    23.1     40.6    2.1      2.2
same, former sizes            1.4    34.9     73.7    2.4      3.6
``q_offset_gap_ps``           5.1    18.1     20.7    1.5      13.1
same, former sizes            5.2    19.1     27.6    2.6      15.1
``idle_leak_pct``             21.1   20.6     24.2    37.0     36.1
same, former sizes            19.2   27.6     45.3    35.8     35.5
============================  =====  =======  ======  =======  =======

The sizes that changed are given in the next table.

==========================  =========  =======
Devices                     Former     Now
==========================  =========  =======
``xmp_la``, ``xmp_lb``      1.5u       2.2u
``xmp_xa``, ``xmp_xb``      1.4u       1.87u
==========================  =========  =======

``cp_match`` at ss_hot on the schematic gives a worst span of 1.34% over
10 samples. The extracted pump still holds the former sizes, so the
signed-off run waits for the layout.

This is still open. The drive chain is shared by both pairs, and at ss its
rising output lags its falling one by more than at tt. The UP pulse starts
on a falling gate and the DN pulse on a rising one, so that lag lengthens
UP pulses, shortens DN pulses and sets the offset gap at twice its value.
The same lag is what keeps the PMOS pair crossing low at tt, so sizes
alone cannot remove it at ss without moving tt. The 1010 ratio still moves
by 21 and 38 points between the ss trim condition and ss_cold or ss_hot.
A drive whose rising and falling delays match at every corner, with the
skew each pair needs taken from its own latch half, is the next step.

16. First stage scaled for the drawn wiring, not kept
=====================================================

In the drawn pump the inner drive nets carry 9 to 17 fF of wiring against
the 1 to 3 fF estimated in the schematic (the layout notes, note 7), and the
rising output of the input stage does not recover inside the 400 ps gaps
of a 1010 run. The input stage was therefore scaled by sizes alone, with
the topology and the device count kept. The tail, the input pair, the
diode loads and the cross-coupled loads were all scaled by the same
factor, so every DC level stays where it was, and the tail kept its 24
fingers with each finger widened (10u for twice the current, 7.5u for 1.5
times). The restoring and output inverters were left as they were. DRC and
LVS passed with both sets of sizes, and the block grew from 87,503 to
90,026 um2 at twice the current and to 88,488 um2 at 1.5 times.

The table gives the ``cp_charge`` figures (worst over VCTRL where the
testbench takes a worst) for the sizes of note 15 and for both scalings.
The idle supply is that of the whole pump.

=================================  ======  ======  ======
Figure                             1x      1.5x    2x
=================================  ======  ======  ======
run1010_ratio_pct, sch. tt         1.4     1.30    1.22
q_fit_residual_pct, sch. tt        12.1    13.9    14.3
vs_dn_step_mv, sch. tt             119.8   121.2   132.1
idle_leak_pct, sch. tt             21.1    22.7    24.4
run1010_ratio_pct, ext. tt         26.4    6.74    3.75
q_fit_residual_pct, ext. tt        31.2    35.9    36.7
vs_dn_step_mv, ext. tt             163.1   121.5   125.3
qb2b_055_fc, ext. tt               1.55    0.28    0.18
idle_leak_pct, ext. tt             13.5    47.8    49.5
isupply_idle_ua, tt                331     485     655
run1010_ratio_pct, ext. ss_hot     790     283     177
q_fit_residual_pct, ext. ss_hot    12.5    20.8    23.7
idle_leak_pct, ext. ss_hot         261     117     178
=================================  ======  ======  ======

On the extracted pump the 1010 ratio at tt falls from 26.4 to 3.7% and the
run charge ``qb2b_055_fc`` from 1.55 to 0.18 fC, but the fit residual at tt
rises from 31 to 36 or 37% and the idle leak from 14 to 48 or 50%. At
twice the current the DN pair leaks 47% at the fourth pulse of the 1010
run at 0.55 V (extracted, tt). At ss_hot the extracted pump still does not
work at any of the three sizes. The DN switch of an isolated pulse (and
with the sizes of note 15 the UP switch as well) never turns on within its
window, so ``ton`` is not found and the 1010 ratio stays at 177 to 790%.
The idle supply rose by 154 and 324 uA for the two drives, against 120 and
240 uA expected from the tails, so twice the current is over the supply
budget of about 0.25 mA. ``cp_match`` at ss_hot
on the extracted pump with twice the current gave a worst span of 1.42%
over 10 samples (at most 3%).

The sizes of note 15 were kept, because the fit residual at tt got worse
on the extracted pump and ss_hot stays broken. Scaling the first stage
speeds only the nets it drives. The rise of the residual and the idle
leak was not traced to a cause. The restoring inverters are the likely
next limit, because their 0.55u pull-down drives 9 to 11 fF on ``x`` and
``y`` and sets the skew of each pair (note 15). A scaled first stage would
need those inverters and the skew re-balanced on the extracted pump, at
ss_hot first.

17. Folded-mirror drive without memory
======================================

The drive of the architecture, section 5.1, was built as a first candidate
and not kept. An NMOS pair of 2u/0.2u on the XOR output with an 80 uA tail
fed PMOS diodes of 4u/0.2u, each with a 20 uA bleed, so that every mirror
kept a quarter of its signal current standing. Each PMOS diode drove a unit
copy into a folded NMOS diode and a double copy that pulled one output up,
and a double NMOS copy of the other side's folded diode pulled that output
down. Two cross-coupled three-input minority gates, with ``lowcross``
choosing NAND or NOR, made the overlap stage, and one inverter drove each
switch gate. Every inner net carried 12 fF and every switch gate 20 fF.

The converter's outputs crossed 320 to 380 ps after the XOR crossing at tt
and ss_cold (drive alone, exploration decks), against 150 ps for the whole
chain. The diode that loses its current recovers on its own falling
current, and the fold passes that through a second mirror, so the device
that opposes each output lets go late. Doubling or tripling the tail and
the widths did not help (267 to 372 ps at ss_cold at twice the current),
because at 1.08 V the input pair's drain headroom holds the PMOS diodes
near 0.78 V of Vgs and their capacitance grows with their current. Bleeds
of half the signal current, narrower diodes, mirrors at L 0.13u and
feed-forward capacitors of 10 to 20 fF from each diode to the opposite
input gave 277 to 404 ps. The minority gates, with 12 fF on each stack
node, crossed 450 to 750 ps after the XOR crossing even with every wire
load removed.

In ``cp_charge`` on the schematic the switches hardly moved: the charge
slope against XOR width was under 0.07 of the pump current at tt, ss_cold
and ss_hot, and the drives drew about 0.83 mA together at tt against
0.8 mA. A rail-to-rail output slewed by the difference of two mirror
copies, one of which turns off on its own current, cannot meet 150 ps at
1.08 V within the current budget.

18. Split converter without memory
==================================

A second candidate used two NMOS pairs on the XOR output, each at L 0.2u.
Pair A (60 uA) fed PMOS diodes whose triple copies pulled the outputs up.
Pair B (45 uA) sat in a PMOS common-gate fold fed with 60 uA a side, so the
common-gate devices never turned off, and drove NMOS diodes whose triple
copies pulled the outputs down. Each output was pulled each way through
exactly one mirror. A buffer inverter, a NAND overlap pair and output
inverters of 10u/5u followed, with an extra inverter pair in the DN path,
so the NMOS gates crossed high and the PMOS gates low. Every inner net
carried 12 fF. The two drives drew about 0.66 mA at tt.

The switch-gate edges were 27 to 39 ps (20 to 80%, tt and ss_cold), but the
gates crossed 528 ps (UP) and 561 ps (DN) after the XOR crossing at tt and
653 and 703 ps at ss_cold, against 150 ps, and the converter outputs
crossed 210 to 414 ps after it over the four corners. The table gives the
``cp_charge`` figures (schematic, worst over VCTRL).

============================  =====  =======  ======  =======
Figure                        tt     ss_cold  ss_hot  ff_cold
============================  =====  =======  ======  =======
``q_offset_gap_ps``           2.3    0.7      1.9     8.9
``q_fit_residual_pct``        37.3   48.6     54.3    35.2
``q_slope_min_ratio``         1.10   0.78     0.76    0.96
``q_slope_max_ratio``         1.36   1.03     1.13    1.32
``run1010_ratio_pct``         32.7   62.9     24.5    6.5
``isupply_idle_ua``           757    626      722     780
============================  =====  =======  ======  =======

The charge per transition rose with phase at 2.3 to 3.1 times the pump
current per UI, because pulses of 50 to 250 ps were partly lost and the
nodes had not settled between the pulses of a 1010 run. The idle-switch
current could not be read at three corners, where the pump current did not
reach half its value within the testbench's 0.7 ns window.

Other structures were tried in exploration decks on the way. A pair with
rppd loads leaves its low level at or above an inverter's trip point at
ff_cold (0.66 to 0.74 V against 0.69 V) and at it at ss_cold (0.40 to
0.51 V against 0.46 V), and its resistive nodes at 0.45 to 0.6 V of swing
take 70 to 150 ps on 12 fF. A current comparator of PMOS copies against a
fixed NMOS sink did not cross mid-rail within 400 ps and drew 0.9 to
1.3 mA. Three-input minority gates choosing NAND or NOR took 100 to 250 ps
a gate with 12 fF on each stack node. A complementary self-biased pair
cannot take the CML common mode, whose PMOS half would need its source
above VDD, and NMOS followers leave the next pair's tail near 0 V at
ss_cold.

19. The drive's rules cannot all be met at 1.08 V
=================================================

Every converter that obeys the rules of the architecture, section 5.1,
passes from the CML level under VDD to a gate level over VSS through a
PMOS whose source-gate voltage is held by the input pair's drain level, so
at ss_cold it conducts 5 to 15 uA/um and the crossing must be made in
current. With 12 fF on each inner net that costs 250 to 400 ps at up to
0.8 mA, against 150 ps (notes 17 and 18), and with the wiring cut to 1 fF
it was still 160 to 270 ps at 1.6 mA. The drive of note 15, whose
cross-coupled loads give it memory, is therefore kept. The pump-drive row
stays open with its figures in the table of note 20.

20. Drive with the drawn wiring loads
=====================================

The wire loads of ``ilot_cp_drv`` are now the totals extracted from the
drawn drive: 26 fF on ``tail``, 15 and 14 fF on ``sa`` and ``sb``, 11 and
13 fF on ``x`` and ``y``, 6 and 5 fF on ``hp`` and ``hn``, and 15 fF on each
output. With them the schematic fails as the extracted pump does. The table
gives ``cp_charge`` on the schematic with the sizes of note 15 (worst over
VCTRL). At ss_cold and ss_hot the testbench does not find ``ton`` or the
gate crossings, so the leak, crossing and delay figures there are not
meaningful.

============================  =====  =======  ======  =======
Figure                        tt     ss_cold  ss_hot  ff_cold
============================  =====  =======  ======  =======
``idle_leak_pct``             143    420      302     22.4
``vs_up_step_mv``             89     47       47      178
``vs_dn_step_mv``             212    192      185     65
``q_offset_gap_ps``           1.0    45.4     57.5    0.9
``q_fit_residual_pct``        41.6   19.4     19.0    34.2
``q_slope_min_ratio``         0.91   -0.01    -0.01   1.24
``q_slope_max_ratio``         0.92   0.43     0.42    1.34
``run1010_ratio_pct``         99.7   454      735     15.0
``up_cross_max_v``            1.2    0.002    0.003   0.91
``dn_cross_min_v``            0.55   0.0      0.0     1.08
``drive_delay_max_ps``        522    294      307     437
``isupply_idle_ua``           386    329      336     435
============================  =====  =======  ======  =======

The input stage sets the failure. Its cross-coupled loads are wider than
its diodes, so the output that is to fall is held up by a cross-coupled
device whose gate sits at the other side's low level (0.2 to 0.4 V), and it
falls only as fast as the other side rises through its own diode. With
about 30 fF on each output, half of it wiring, that rise takes 300 ps or
more at ss. In an isolated 400 ps DN pulse at ss_hot and VCTRL 0.55 V,
``sb`` rose from 0.24 V to only 0.80 V and ``y`` fell to only 0.78 V, so
``gdno`` never rose and the DN switch never turned on. At tt ``sa`` came
back to only 0.85 V in the 400 ps gaps of a 1010 run, ``x`` stayed above
0.55 V and ``gupo`` stayed low, so the UP switch conducted through the run.

Every pulse also starts and ends on chains of different speed. The falling
output of the cell always leads, so UP pulses start on the fast chain and
end on the slow one, and DN pulses do the opposite. At ss_hot the UP offset
was 116 to 126 ps and the DN offset 143 to 180 ps in every attempt below.

The sizes were then changed in exploration decks of ``cp_charge`` at VCTRL
0.55 V on the schematic with the drawn loads. A scale of 2 or 2.5 on the
input stage keeps its levels, and the tail kept its 24 fingers with each
finger widened. The next table lists the attempts.

=====  ================================================================
Try    Sizes changed from note 15
=====  ================================================================
A      input stage and restoring inverters twice as wide, 240 uA
B      input stage 2.5 times (300 uA), restoring inverters twice as wide
C      as A, with the cross-coupled loads as wide as the diodes (3u)
D      as B, without the output latch
E      as D, with 1.6u pull-downs in the restoring inverters
F      as D, with 2.5u pull-downs in the restoring inverters
=====  ================================================================

The figures of each attempt follow (schematic, VCTRL 0.55 V). The 1010
ratio is given at lock and off lock, the leak as the worst of the three
pulses that the testbench reads, and the supply as that of the whole pump.

=================================  ======  ======  ======  ======  ======  ======
Figure                             A       B       C       D       E       F
=================================  ======  ======  ======  ======  ======  ======
slope ratio UP, DN, ss_hot         1.08    1.11    0.85    1.20    1.27    1.32
                                   0.69    0.76    -0.01   0.77    0.90    1.12
1010 ratio % at lock, ss_hot       48.8    39.8    155     38.1    41.9    46.6
1010 ratio % off lock, ss_hot      99.8    84.8    205     69.5    66.6    58.6
DN leak %, ss_hot                  188     75.6    144     72.2    41.9    58.6
1010 ratio % at lock, tt           0.06                                    1.2
1010 ratio % off lock, tt          3.6                                     0.8
slope ratio, tt                    1.36                                    1.35
                                   1.39                                    1.37
``isupply_idle_ua``, tt            727                                     920
=================================  ======  ======  ======  ======  ======  ======

None of them switches fully at ss_hot. Twice the current (A) works at tt
on its own but breaks the NMOS pair before it makes, with ``gdno`` and
``gdnd`` crossing at 0.47 to 0.51 V, and at ss_hot the DN pulse loses about
150 ps because its leading edge starts from the fully latched level and its
trailing edge from a level that has not settled. In B the PMOS half of the
output latch on the DN pair held the falling ``gdno`` near 0.5 V for about
100 ps at ss_hot. Without the latch (D) the UP leak at ss_hot fell from
11 to 2%, but the NMOS pair then crossed at 4 mV and broke before it made.
Stronger pull-downs in the restoring inverters (E, F) moved both crossings
to 0.12 to 0.19 V, still low for the NMOS pair. F gave 7.2 and 12.5%
at ss_cold, 47 and 59% at ss_hot, and a 41% overshoot of the DN current
in the 1010 run at ss_cold. At tt it drew 820 uA in the two drives, over
the 0.8 mA budget, and moved the PMOS pair's crossing up to 0.65 to 0.72 V.
Cross-coupled loads as wide as the diodes (C) left the high level at
0.94 V instead of 0.99 V at ss_hot, the rising side reached only 0.82 V in
a 400 ps pulse, and both switches failed there.

This is still open. Within 0.8 mA for both drives, sizes alone do not bring
the input stage's rising edge inside the 400 ps gaps of a 1010 run at
ss_hot with the drawn loads. A smaller swing at the input stage's outputs,
or less wiring on ``sa`` and ``sb`` in the drive rows, is needed before the
restoring inverters and the latch halves can be balanced again. The cell
keeps the sizes of note 15.

21. Bias lines of the drives
============================

In the first drive cell the drive tails hung on ``ibias``, the gate line of
the reference diode and the DN sink, and moved it by about 0.4 mV through a
1010 run. The drives now take their tails from ``nbdrv``, a diode of their
own fed by a static PMOS copy of the reference, decoupled by 0.6 pF. The
source gates are decoupled as well (``ibias`` 1.35 pF, ``pbias`` 0.6 pF,
``vcp`` 3.8 pF and ``vcn`` 7.6 pF). ``ibias`` first had 0.6 pF and still
moved by 70 uV at VCTRL 0.35 V, because the DN pair's source steps reach it
through the sink, so it was enlarged within the room left under the array.
The pump starts from the 20 uA into ``ibias`` with no start-up aid at tt,
ss_cold and ff_cold.

Source-node capacitors of about 300 fF were drawn beside both pairs and
held the source steps of the present drive under 10 mV at tt, extracted,
but raised the 1010 figure from 26 to 43% there, because partly switched
pairs settle through them. They are left out until the drive switches
fully, and the layout script draws them when ``source_cap`` is set.

The table gives ``make pump-charge`` on the extracted pump with the bias
leg (worst over VCTRL). ``bias_shift_max_uv`` is the largest shift of the
mean of ``ibias``, ``pbias``, ``vcp`` or ``vcn`` over the end of the 1010
run. At ss_cold and ss_hot the switches do not follow their pulses, so
the leak and 1010 figures there read beyond 100% and the gate crossings
are not found (printed as 0).

============================  =====  =======  ======  =======
Figure                        tt     ss_cold  ss_hot  ff_cold
============================  =====  =======  ======  =======
``idle_leak_pct``             27.0   218      250     46.2
``vs_up_step_mv``             66     82       60      80
``vs_dn_step_mv``             161    140      133     69
``q_offset_gap_ps``           6.2    66.5     66.9    0.3
``q_fit_residual_pct``        29.2   12.3     12.2    37.3
``q_slope_min_ratio``         1.07   0.01     0.02    1.34
``q_slope_max_ratio``         1.17   0.48     0.49    1.39
``run1010_ratio_pct``         21.3   499      756     9.3
``up_cross_max_v``            0.36   0.00     0.00    0.87
``dn_cross_min_v``            0.54   0.00     0.00    0.99
``drive_delay_max_ps``        499    318      273     388
``bias_shift_max_uv``         58     235      919     75
``isupply_idle_ua``           386    329      336     435
============================  =====  =======  ======  =======

At tt the bias lines' shift fell from 430 to 58 uV (``ibias`` at VCTRL
0.35 V), and at ff_cold ``vcp`` shifts by 75 uV, against 50 uV. The rest
follows the source-node steps of the drive, which reach the cascode and
sink gates.
