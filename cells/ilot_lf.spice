* ============================================================================
* ilot_lf.spice  --  second-order passive loop filter
* ============================================================================
.subckt ilot_lf vctrl vss

* zero resistor
xr1   vctrl nz    vss  rppd     w=2u    l=16.75u  $ 2.2 kOhm: crossover 5.65 MHz at 20 uA and 1.6 GHz/V

* integrating capacitor
xc1   nz    vss        cap_cmim w=100u  l=100u  m=10   $ 150 pF: zero at 0.48 MHz, damping 1.7

* ripple capacitor
xc2   vctrl vss        cap_cmim w=25.8u l=25.8u  $ 1 pF: ripple pole above 25 MHz with up to 4 pF on the VCTRL pin

* wire loads
cw1   nz    vss  20f
.ends ilot_lf
