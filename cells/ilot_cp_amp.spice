* ============================================================================
* ilot_cp_amp.spice  --  rail-to-rail OTA for the pump dummy branch
* ============================================================================

.subckt ilot_cp_amp vdd vss inp inn out nbias pbias

* NMOS input pair
* three units of the reference, 15 uA
xmn_tail  tn     nbias  vss    vss  sg13_lv_nmos w=5u l=4u ng=1 m=3 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* wide, weak inversion: low Vgs for the low end; L of 2u for gain
xmn_inp   dn1    inp    tn     vss  sg13_lv_nmos w=20u l=2u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u
xmn_inn   out    inn    tn     vss  sg13_lv_nmos w=20u l=2u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u
* long L for gain, wide for a low Vgs at the ends of the range
xmp_lda   dn1    dn1    vdd    vdd  sg13_lv_pmos w=16u l=4u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u
xmp_ldb   out    dn1    vdd    vdd  sg13_lv_pmos w=16u l=4u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u

* PMOS input pair
* 120 units of the UP reference, 12 uA
xmp_tail  tp     pbias  vdd    vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=120 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* wide for the high end of the range at 1.08 V; L of 2u for gain
xmp_inp   dp1    inp    tp     vdd  sg13_lv_pmos w=40u l=2u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u
xmp_inn   out    inn    tp     vdd  sg13_lv_pmos w=40u l=2u ng=1 ad=11.6p as=11.6p pd=80.58u ps=80.58u
* long L for gain, wide for a low Vgs at the ends of the range
xmn_lda   dp1    dp1    vss    vss  sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmn_ldb   out    dp1    vss    vss  sg13_lv_nmos w=8u l=4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* wire loads
cw_tn     tn     vss    2f
cw_tp     tp     vss    2f
cw_dn1    dn1    vss    2f
cw_dp1    dp1    vss    2f
cw_out    out    vss    5f

.ends ilot_cp_amp
