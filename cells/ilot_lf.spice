* ============================================================================
* ilot_lf.spice  --  second-order passive loop filter
* ============================================================================
.subckt ilot_lf vctrl vss

* zero resistor
xr1   vctrl nz    vss  rppd     w=2u    l=8.24u   $ 1.1 kOhm: bandwidth 5.8 to 10.1 MHz with the detector slope at 1.6 to 2.3 times nominal

* integrating capacitor
xc1   nz    vss        cap_cmim w=96.6u l=96.6u m=20  $ 280 pF: zero at 0.52 MHz, keeps peaking under 0.85 dB at the lowest slope

* ripple capacitor
xc2   vctrl vss        cap_cmim w=25.8u l=25.8u  $ 1 pF: ripple pole above 25 MHz with up to 4 pF on the VCTRL pin

* wire loads
cw1   nz    vss  20f
.ends ilot_lf
