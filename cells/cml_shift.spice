* ============================================================================
* cml_shift.spice  --  CML buffer shifting the common mode down 0.1 V
* ============================================================================
.subckt cml_shift vdd vss in_p in_n out_p out_n nbias

* loads
xrp   vdd   out_p vss rppd w=1u l=7.8u  ; 2.1 kOhm: 0.5 V swing at 240 uA, common mode VDD - 0.25 V
xrn   vdd   out_n vss rppd w=1u l=7.8u  ; 2.1 kOhm: 0.5 V swing at 240 uA, common mode VDD - 0.25 V

* input pair
xm1   out_n in_p  tail  vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; upper-level input leaves headroom, so minimum L
xm2   out_p in_n  tail  vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; upper-level input leaves headroom, so minimum L

* tail
xm3   tail  nbias vss   vss sg13_lv_nmos w=4u l=0.5u ng=1 m=12 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 12 bias units, 240 uA

* wire loads
c2    tail  vss 1f
.ends cml_shift
