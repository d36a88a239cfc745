* ============================================================================
* ilot_lf.spice  --  second-order passive loop filter
* ============================================================================
.subckt ilot_lf vctrl vss

* zero resistor
xr1   vctrl nz    vss  rppd     w=2u    l=16.75u  $ 2.2 kOhm, zero at 0.48 MHz with C1

* integrating capacitor
xc1   nz    vss        cap_cmim w=70.7u l=70.7u m=20  $ 150 pF, RC1 330 ns

* ripple capacitor
xc2   vctrl vss        cap_cmim w=44.7u l=44.7u  $ 3 pF, ripple pole near 25 MHz

* wire loads
cw1   nz    vss  20f
.ends ilot_lf
