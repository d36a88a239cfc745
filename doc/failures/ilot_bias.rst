================================
Bias ``ilot_bias``: design notes
================================

The failures below were met while the copies of IREF in ``ilot_bias`` were
brought within 2% of IREF. Each note gives what failed, the cause and the
fix. Every figure is from the schematic, in the testbench ``bias_op`` (an
``.op`` of ``ilot_bias`` into the detector, pump and ring, then a start-up
from a 1 ns supply ramp) or in exploration decks built on it, which are not
kept.

1 Copies 6% low at ss and 8% high at ff_cold
============================================

The first cut mirrored IREF once with NMOS devices into a PMOS diode and
then once more into the three PMOS copies, all with 1 um channels and no
cascodes. In ``bias_op`` the copies gave 18.67 uA (-6.7%) at ss_cold,
18.82 uA (-5.9%) at ss_hot and 21.61 uA (+8.0%) at ff_cold, and moved by
about 7% over 1.08 to 1.32 V at tt. Both mirrors worked at unequal drain
voltages. The NMOS copy's drain sat at VDD less the PMOS diode's Vsg
(0.35 to 0.67 V) against one Vgs (0.45 to 0.55 V) at the reference, and
each PMOS copy sat at its load's Vgs (0.33 to 0.47 V) against one Vsg at
the diode, so the error followed the supply. Both mirrors now have
low-voltage cascodes. The NMOS reference keeps IREF at one Vgs, and both
NMOS drains sit at the same level below the cascode gate, whatever the
PMOS side does. The copies are within 0.84% of IREF at every corner and
over 1.08 to 1.32 V, and every mirror and cascode device is at least 24 mV
past Vdsat at 1.08 V.

2 Cascode gates from IREF started slowly
========================================

The cascode gate levels were first made by a further NMOS copy of IREF into
a narrow PMOS diode (vbp) and a PMOS copy of that into a narrow NMOS diode
(vbn), which avoids any zero-current state. The copies then took 12 to
38 ns after the supply ramp to come within 2% of their final value, against
about 7 ns for the first cut. vbn stayed low until IREF had overshot and
vbp had been pulled down by 4 uA through the PMOS cascode gates. Each level
now comes from its own rppd to the other rail into its narrow diode, so
both are up as soon as the supply is, and the PMOS mirror and cascodes are
drawn at 0.5 um channel length to keep the gate load on pg and vbp small.
The copies settle 6.4 to 10.5 ns after the ramp.

3 Copies 2.4% high at ff, 85 C and 1.32 V
=========================================

At ff, 1.08 V and 85 C with the passives at bcs (``ff_hot_low`` of
``make crossed``) the copies rise from 0.86% at 1.08 V to 2.38% at 1.32 V,
all three together, so the error sits in the shared reference side. Both
cascode levels follow the supply through their rppd legs (vbn from 0.588 to
0.658 V, vbp from 0.224 to 0.328 V), and the reference cascodes, whose
drains sit one Vgs from a rail, go into triode: xnc0 by 72 and 124 mV and
xpc0 by 78 and 180 mV at 1.08 and 1.32 V. The copies then see more Vds
than the references, and the mirrors' output conductance turns that into
current.

vbp drawn by ``xnp``, a copy of IREF half the width of ``xmn0``, into a
1.5u/1.5u diode ``xpb`` held it a fixed distance below the supply and left
1.55% at ``ff_hot_low``. It was not kept, because the ``bias_op`` deck at
ff_cold then found every copy at zero at the operating point of 1.08 V, a
state that the present cell does not have there. With vbn also fed from
IREF the error fell to 1.07%, but the copies took 25 ns to settle and
the operating point at ff, -40 C, wcs and 1.08 V again had every copy at
zero. Weak rppd legs beside both copies for start-up brought the error back
to 2.0 to 2.3%. At ff and 85 C the reference stack does not fit inside one
Vgs of ``xmn0`` (its Vgs less both Vdsat is -11 mV at 1.08 V), so no level
holds xmn0 and xnc0 both saturated there. The row stays open in
``signoff/pending`` (``crossed_bias_copies``).

4 Operating point of ``bias_op`` at ff, -40 C, wcs and 1.2 V
============================================================

The whole-circuit ``.op`` at 1.2 V did not converge at ``ff_passive_wcs``
with an earlier pump, whose cascode-level resistors the solver diverged in.
The points at 1.19 and 1.21 V converged and DC sweeps of the supply both
ways gave the same currents, so the circuit had one state there. With the
present pump the deck converges at every point: the worst copy over 1.08
to 1.32 V is 0.77% (``bias_op`` at ``ff_passive_wcs``, schematic).
