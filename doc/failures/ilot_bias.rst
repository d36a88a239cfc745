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
