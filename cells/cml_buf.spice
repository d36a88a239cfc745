* ============================================================================
* cml_buf.spice  --  CML buffer with resistive loads
* ============================================================================
.subckt cml_buf vdd vss in_p in_n out_p out_n nbias

* loads
xrp   vdd   out_p vss rppd w=1.5u l=5.4u  ; 1.0 kOhm: 0.3 V swing at 300 uA, drives 50 fF at 1.25 GHz
xrn   vdd   out_n vss rppd w=1.5u l=5.4u  ; 1.0 kOhm: 0.3 V swing at 300 uA, drives 50 fF at 1.25 GHz

* input pair
xm1   out_n in_p  tail  vss sg13_lv_nmos w=10u l=0.3u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; L above minimum for a lower threshold: ring CM may sit at VDD - 0.3 V
xm2   out_p in_n  tail  vss sg13_lv_nmos w=10u l=0.3u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; L above minimum for a lower threshold: ring CM may sit at VDD - 0.3 V

* tail
xm3   tail  nbias vss   vss sg13_lv_nmos w=4u l=0.5u ng=1 m=15 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 15 bias units, 300 uA

* wire loads
c1    tail  vss 1f
.ends cml_buf
