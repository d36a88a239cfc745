* ============================================================================
* ilot_cp.spice  --  current-steering charge pump with balance DAC
* ============================================================================

.subckt ilot_cp vdd vss up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ibias

* ----------------------------------------------------------------------------
* Reference and cascode levels
* ----------------------------------------------------------------------------

* reference diode, four units of 5u/4u like the DN sink
xmn_ref    ibias   ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=4 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* Cascode gate levels.  vcn is one cascode Vgs above 0.22 V and vcp one
* below VDD - 0.22 V, so the sources and the mirror references all work
* at 0.22 V of drain headroom whatever VCTRL is.
xr_vcp     vdd     ytop    vss  rppd w=0.5u l=21u
* cascode replica at half current, half width
xmp_vcp    vcp     vcp     ytop    vdd  sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmn_vcp    vcp     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xmp_vcn    vcn     vcp     ytop    vdd  sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
* cascode replica at half current, half width
xmn_vcn    vcn     vcn     xbot    vss  sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xr_vcn     xbot    vss     vss  rppd w=0.5u l=46u
* decoupling of the cascode gates
xc_vcp     vdd     vcp     cap_cmim w=20u l=20u
xc_vcn     vcn     vss     cap_cmim w=20u l=20u

* ----------------------------------------------------------------------------
* UP reference, 10 uA
* ----------------------------------------------------------------------------

* two units, half the DN sink
xmn_upr    zref    ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* holds zref at the DN sink's drain level
xmn_upc    pbias   vcn     zref    vss  sg13_lv_nmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* holds yref at the UP source's drain level
xmp_refc   pbias   vcp     yref    vdd  sg13_lv_pmos w=8u l=0.2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
* 100 units of 0.1 uA
xmp_ref    yref    pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=100 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ----------------------------------------------------------------------------
* UP source and balance DAC
* ----------------------------------------------------------------------------

* 184 units: 18.4 uA, long L for low output conductance
xmp_up     nu      pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=184 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* DAC bits, unit 0.1 uA
xmp_bit4   db4     pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=16 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_bit3   db3     pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=8 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_bit2   db2     pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=4 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_bit1   db1     pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=2 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_bit0   db0     pbias   vdd     vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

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
* DN sink
* ----------------------------------------------------------------------------

* four units like the reference diode, long L: low output conductance
xmn_dn     nd      ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=4 ad=1.45p as=1.45p pd=10.58u ps=10.58u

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

* ----------------------------------------------------------------------------
* Dummy branch
* ----------------------------------------------------------------------------

xamp       vdd     vss     vctrl   vdum    vdum   ibias  pbias  ilot_cp_amp
* 4.5 pF: 8 fC per pulse moves vdum by under 2 mV
xc_res     vdum    vss     cap_cmim w=55u l=55u

* ----------------------------------------------------------------------------
* UP driver
* ----------------------------------------------------------------------------

* The converters swing from about 0.4 V to VDD.  The inverters restore
* full swing.
* converter ua: high while UP.  30 uA tail for edge speed; narrow input
* devices with a large Vgs keep the tail node, and so the low level, down.
xmn_uat     tua     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=6 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xmn_uap     mua     up_p    tua     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_uan     oua     up_n    tua     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_uam     mua     mua     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmp_uao     oua     mua     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* bleed keeps the mirror awake, so the falling output edge is fast
xmn_uak     mua     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* converter ub: high while UP is low
xmn_ubt     tub     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=6 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xmn_ubp     mub     up_n    tub     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_ubn     oub     up_p    tub     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_ubm     mub     mub     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmp_ubo     oub     mub     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* bleed keeps the mirror awake, so the falling output edge is fast
xmn_ubk     mub     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* Every switch turns on from a rising converter edge, which is the fast
* one, so each pair makes before it breaks.  The UP chains have three
* stages against two in the DN chains, and a pure delay moves no charge.
* gupo low while UP
xmp_ua1    iua     oua     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* weak NMOS: threshold near 0.7 V, above the converter's slow low level
xmn_ua1    iua     oua     vss     vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_ua2    jua     iua     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmn_ua2    jua     iua     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_ua3    gupo    jua     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_ua3    gupo    jua     vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* gupd high while UP
xmp_ub1    iub     oub     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_ub1    iub     oub     vss     vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_ub2    jub     iub     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmn_ub2    jub     iub     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_ub3    gupd    jub     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_ub3    gupd    jub     vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* ----------------------------------------------------------------------------
* DN driver
* ----------------------------------------------------------------------------

* converter da: high while DN
xmn_dat     tda     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=6 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xmn_dap     mda     dn_p    tda     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_dan     oda     dn_n    tda     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_dam     mda     mda     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmp_dao     oda     mda     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* bleed keeps the mirror awake, so the falling output edge is fast
xmn_dak     mda     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* converter db: high while DN is low
xmn_dbt     tdb     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 m=6 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xmn_dbp     mdb     dn_n    tdb     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmn_dbn     odb     dn_p    tdb     vss  sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_dbm     mdb     mdb     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmp_dbo     odb     mdb     vdd     vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* bleed keeps the mirror awake, so the falling output edge is fast
xmn_dbk     mdb     ibias   vss     vss  sg13_lv_nmos w=5u l=4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* gdno high while DN
xmp_da1    ida     oda     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_da1    ida     oda     vss     vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_da2    gdno    ida     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_da2    gdno    ida     vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* gdnd low while DN
xmp_db1    idb     odb     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_db1    idb     odb     vss     vss  sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmp_db2    gdnd    idb     vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn_db2    gdnd    idb     vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_ibias   ibias   vss     5f
cw_pbias   pbias   vss     5f
cw_vcp     vcp     vss     3f
cw_vcn     vcn     vss     3f
cw_ytop    ytop    vss     2f
cw_xbot    xbot    vss     2f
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
cw_iua     iua     vss     1f
cw_iub     iub     vss     1f
cw_ida     ida     vss     1f
cw_idb     idb     vss     1f
cw_jua     jua     vss     1f
cw_jub     jub     vss     1f
cw_tua     tua     vss     2f
cw_mua     mua     vss     1f
cw_oua     oua     vss     2f
cw_tub     tub     vss     2f
cw_mub     mub     vss     1f
cw_oub     oub     vss     2f
cw_tda     tda     vss     2f
cw_mda     mda     vss     1f
cw_oda     oda     vss     2f
cw_tdb     tdb     vss     2f
cw_mdb     mdb     vss     1f
cw_odb     odb     vss     2f

.ends ilot_cp
