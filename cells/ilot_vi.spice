* ============================================================================
* ilot_vi.spice  --  VCO V-to-I converter with band current
* ============================================================================
.subckt ilot_vi vdd vss vctrl band2 band1 band0 ntail nlat ibias

* bias input
xm1  ibias ibias vss   vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 20 uA reference, long L for matching

* total tail reference, 32 uA
xm2  pref  ibias vss   vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 1:1 with xm1
xm3  pref  pref  vdd   vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 20 uA diode
xm4  nlat  pref  vdd   vdd sg13_lv_pmos w=6.4u l=1u ng=1 ad=1.86p as=1.86p pd=13.38u ps=13.38u  ; 1.6x: 32 uA sets the stage current

* control input
xm5  psum  vctrl vsrc  vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u  ; L 0.5u for low Vt, narrow: near threshold at VCTRL 0.35 V
xr1  vsrc  vss   vss   rppd w=1u l=38u  ; about 10 kOhm degeneration: about 50 uA/V

* floor, 1 uA
xm6  psum  ibias vss   vss sg13_lv_nmos w=0.2u l=1u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u  ; keeps the ring running at band 0 and VCTRL 0.35 V

* band current, 2.7 uA a step
xm7  b0    ibias vss   vss sg13_lv_nmos w=0.54u l=1u ng=1 ad=0.157p as=0.157p pd=1.66u ps=1.66u  ; one step, about 5% of frequency
xm8  psum  band0 b0    vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; switch, minimum L
xm9  b1    ibias vss   vss sg13_lv_nmos w=1.08u l=1u ng=1 ad=0.313p as=0.313p pd=2.74u ps=2.74u  ; two steps
xm10 psum  band1 b1    vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; switch, minimum L
xm11 b2    ibias vss   vss sg13_lv_nmos w=2.16u l=1u ng=1 ad=0.626p as=0.626p pd=4.9u ps=4.9u  ; four steps
xm12 psum  band2 b2    vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; switch, minimum L

* sum to the pair tails
xm13 psum  psum  vdd   vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u  ; wide: low Vsg keeps xm5 saturated at VCTRL 0.75 V and ss_cold
xm14 ntail psum  vdd   vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u  ; 1:1 with xm13
xm15 ntail ntail vss   vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; 1:10 with the stage tails

* rest of the total to the hysteresis tails
* The copy enters triode once the sum exceeds the total, so the hysteresis
* tails turn off cleanly at the top of the range.
xm16 nlat  ntail vss   vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; copy of xm15
xm17 nlat  nlat  vss   vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; 1:10 with the stage tails

* wire loads
cw1  pref  vss 2f
cw2  nlat  vss 3f
cw3  psum  vss 3f
cw4  vsrc  vss 2f
cw5  b0    vss 1f
cw6  b1    vss 1f
cw7  b2    vss 1f
cw8  ntail vss 5f
.ends ilot_vi
