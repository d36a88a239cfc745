* ============================================================================
* cml_latch.spice  --  CML D latch with resistive loads
* ============================================================================
.subckt cml_latch vdd vss d_p d_n ck_p ck_n q_p q_n nbias

* loads
xrp   vdd   q_p   vss rppd w=1u l=6.2u  ; 1.67 kOhm: 0.3 V swing at 180 uA
xrn   vdd   q_n   vss rppd w=1u l=6.2u  ; 1.67 kOhm: 0.3 V swing at 180 uA

* sense pair
xm1   q_n   d_p   sense vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; wide: low Vgs keeps the clock pair out of deep triode at 1.08 V
xm2   q_p   d_n   sense vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; wide: low Vgs keeps the clock pair out of deep triode at 1.08 V

* hold pair
xm3   q_n   q_p   hold  vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; as the sense pair, same headroom while holding
xm4   q_p   q_n   hold  vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; as the sense pair, same headroom while holding

* clock pair
xm5   sense ck_p  tail  vss sg13_lv_nmos w=8u l=0.25u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u  ; L above minimum: lower threshold leaves tail headroom at the lower level
xm6   hold  ck_n  tail  vss sg13_lv_nmos w=8u l=0.25u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u  ; L above minimum: lower threshold leaves tail headroom at the lower level

* tail
xm7   tail  nbias vss   vss sg13_lv_nmos w=4u l=0.5u ng=1 m=9 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 9 bias units, 180 uA

* wire loads
c1    sense vss 1f
c2    hold  vss 1f
c3    tail  vss 1f
.ends cml_latch
