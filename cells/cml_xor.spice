* ============================================================================
* cml_xor.spice  --  two-level CML XOR gate with resistive loads
* ============================================================================
.subckt cml_xor vdd vss a_p a_n b_p b_n y_p y_n nbias

* loads
xrp   vdd   y_p   vss rppd w=1u l=6.2u  ; 1.67 kOhm: 0.3 V swing at 180 uA
xrn   vdd   y_n   vss rppd w=1u l=6.2u  ; 1.67 kOhm: 0.3 V swing at 180 uA

* upper quad
xm1   y_p   a_p   left  vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; as the latch sense pair
xm2   y_n   a_n   left  vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; as the latch sense pair
xm3   y_n   a_p   right vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; as the latch sense pair
xm4   y_p   a_n   right vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; as the latch sense pair

* lower pair
xm5   left  b_p   tail  vss sg13_lv_nmos w=8u l=0.25u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u  ; as the latch clock pair
xm6   right b_n   tail  vss sg13_lv_nmos w=8u l=0.25u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u  ; as the latch clock pair

* tail
xm7   tail  nbias vss   vss sg13_lv_nmos w=4u l=0.5u ng=1 m=9 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 9 bias units, 180 uA

* wire loads
c1    left  vss 1f
c2    right vss 1f
c3    tail  vss 1f
.ends cml_xor
