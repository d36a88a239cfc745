* ============================================================================
* ilot_cp.spice  --  current-steering charge pump with balance DAC
* ============================================================================

.subckt ilot_cp vdd vss up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ibias

* ----------------------------------------------------------------------------
* Reference and cascode levels
* ----------------------------------------------------------------------------

* reference diode, four fingers of 5u/4u like the DN sink
xmn_ref    ibias   ibias   vss     vss  sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* Decoupling of the source gates.  ibias takes 1.35 pF, because the DN
* pair's source steps reach it through the sink and moved it 70 uV in a
* 1010 run with 0.6 pF.
xc_ibias   ibias   vss     cap_cmim w=30u l=30u
xc_pbias   vdd     pbias   cap_cmim w=20u l=20u

* Cascode gate levels.  vcn is one cascode Vgs above 0.22 V and vcp one
* below VDD - 0.22 V, so the sources and the mirror references all work
* at 0.22 V of drain headroom whatever VCTRL is.
xr_vcp     vdd     ytop    vss  rppd w=0.5u l=21u
* cascode replica at half current, half width
xmp_vcp    vcp     vcp     ytop    vdd  sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmn_vcp    vcp     ibias   vss     vss  sg13_lv_nmos w=10u l=4u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmp_vcn    vcn     vcp     ytop    vdd  sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
* cascode replica at half current, half width
xmn_vcn    vcn     vcn     xbot    vss  sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xr_vcn     xbot    vss     vss  rppd w=0.5u l=46u
* The cascodes' overlap capacitance kicks these gates at every switch edge,
* by 0.15 mV through a 1010 run with 0.6 pF.  vcp gets 3.8 pF and vcn two
* plates of it, because the extracted pump moves vcn twice as far.
xc_vcp     vdd     vcp     cap_cmim w=50u l=50u
xc_vcn     vcn     vss     cap_cmim w=50u l=50u
xc_vcnb    vcn     vss     cap_cmim w=50u l=50u

* ----------------------------------------------------------------------------
* UP reference, 10 uA
* ----------------------------------------------------------------------------

* two fingers, half the DN sink
xmn_upr    zref    ibias   vss     vss  sg13_lv_nmos w=10u l=4u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* holds zref at the DN sink's drain level
xmn_upc    pbias   vcn     zref    vss  sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* holds yref at the UP source's drain level
xmp_refc   pbias   vcp     yref    vdd  sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
* 100 fingers of 0.1 uA
xmp_ref    yref    pbias   vdd     vdd  sg13_lv_pmos w=50u l=4u ng=100 ad=9.5p as=9.65p pd=88u ps=89.6u

* ----------------------------------------------------------------------------
* UP source and balance DAC
* ----------------------------------------------------------------------------

* 184 fingers: 18.4 uA, long L for low output conductance
xmp_up     nu      pbias   vdd     vdd  sg13_lv_pmos w=92u l=4u ng=184 ad=17.48p as=17.63p pd=161.9u ps=163.5u

* DAC bits, 0.1 uA a finger
xmp_bit4   db4     pbias   vdd     vdd  sg13_lv_pmos w=8u l=4u ng=16 ad=1.52p as=1.67p pd=14.08u ps=15.68u
xmp_bit3   db3     pbias   vdd     vdd  sg13_lv_pmos w=4u l=4u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xmp_bit2   db2     pbias   vdd     vdd  sg13_lv_pmos w=2u l=4u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xmp_bit1   db1     pbias   vdd     vdd  sg13_lv_pmos w=1u l=4u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xmp_bit0   db0     pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* off finger sharing bit 0's drain, so the array is built of drain-sharing pairs
xmp_bit0d  db0     vdd     vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* bit switches, drop under 1 mV at 1.6 uA
xmp_sw4    nu      sel4    db4     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_sw3    nu      sel3    db3     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_sw2    nu      sel2    db2     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_sw1    nu      sel1    db1     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_sw0    nu      sel0    db0     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* code inverters
xmp_inv4   sel4    bal4    vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_inv4   sel4    bal4    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_inv3   sel3    bal3    vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_inv3   sel3    bal3    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_inv2   sel2    bal2    vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_inv2   sel2    bal2    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_inv1   sel1    bal1    vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_inv1   sel1    bal1    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_inv0   sel0    bal0    vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_inv0   sel0    bal0    vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* Drive bias leg
* ----------------------------------------------------------------------------

* The drive tails kick their gate line at every edge, so they hang on a
* copy of the reference, nbdrv, instead of ibias.
* four fingers like the reference diode: 20 uA
xmn_lgr    pdrv    ibias   vss     vss  sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* 1:1 mirror, L of 2u for matching; leaves 0.38 V on pdrv at ss_cold
xmp_lgd    pdrv    pdrv    vdd     vdd  sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmp_lgm    nbdrv   pdrv    vdd     vdd  sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* the reference diode's size, so nbdrv sits at the ibias level
xmn_lgn    nbdrv   nbdrv   vss     vss  sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* 0.6 pF takes the tails' kick
xc_nbdrv   nbdrv   vss     cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* DN sink
* ----------------------------------------------------------------------------

* four fingers like the reference diode, long L: low output conductance
xmn_dn     nd      ibias   vss     vss  sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* ----------------------------------------------------------------------------
* Cascodes and steering pairs
* ----------------------------------------------------------------------------

* twice the replica's width at twice its current, wide for a low
* Vdsat at the ends of the VCTRL range
xmp_upcas  np      vcp     nu      vdd  sg13_lv_pmos w=16u l=0.2u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u
xmn_dncas  ns      vcn     nd      vss  sg13_lv_nmos w=8u l=0.4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

* full-swing gates, triode when on
xmp_upo    vctrl   gupo    np      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmp_upd    vdum    gupd    np      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_dno    vctrl   gdno    ns      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmn_dnd    vdum    gdnd    ns      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* No source-node capacitors: the drive does not switch fully, and partly
* switched pairs would settle through them.

* ----------------------------------------------------------------------------
* Dummy branch
* ----------------------------------------------------------------------------

xamp       vdd     vss     vctrl   vdum    vdum   ibias  pbias  ilot_cp_amp
* 4.5 pF: 8 fC per pulse moves vdum by under 2 mV
xc_res     vdum    vss     cap_cmim w=55u l=55u

* ----------------------------------------------------------------------------
* UP driver
* ----------------------------------------------------------------------------

xdrv_up    vdd     vss     up_p    up_n    gupd    gupo    vdd     nbdrv  ilot_cp_drv

* ----------------------------------------------------------------------------
* DN driver
* ----------------------------------------------------------------------------

xdrv_dn    vdd     vss     dn_p    dn_n    gdno    gdnd    vss     nbdrv  ilot_cp_drv

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_ibias   ibias   vss     5f
cw_pbias   pbias   vss     5f
cw_vcp     vcp     vss     3f
cw_vcn     vcn     vss     3f
cw_ytop    ytop    vss     2f
cw_xbot    xbot    vss     2f
cw_pdrv    pdrv    vss     2f
cw_nbdrv   nbdrv   vss     5f
cw_zref    zref    vss     1f
cw_yref    yref    vss     2f
cw_nu      nu      vss     5f
cw_np      np      vss     3f
cw_nd      nd      vss     4f
cw_ns      ns      vss     3f
cw_vdum    vdum    vss     5f
cw_db4     db4     vss     2f
cw_db3     db3     vss     2f
cw_db2     db2     vss     2f
cw_db1     db1     vss     2f
cw_db0     db0     vss     2f
cw_sel4    sel4    vss     1f
cw_sel3    sel3    vss     1f
cw_sel2    sel2    vss     1f
cw_sel1    sel1    vss     1f
cw_sel0    sel0    vss     1f
cw_gupo    gupo    vss     3f
cw_gupd    gupd    vss     3f
cw_gdno    gdno    vss     3f
cw_gdnd    gdnd    vss     3f

.ends ilot_cp
