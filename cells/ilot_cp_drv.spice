* ============================================================================
* ilot_cp_drv.spice  --  CML-to-CMOS drive of one steering pair
* ============================================================================

.subckt ilot_cp_drv vdd vss in_p in_n out_p out_n lowcross nbias

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* 24 pump units, 120 uA
xmn_tail  tail   nbias  vss    vss  sg13_lv_nmos w=5u l=4u ng=1 m=24 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* narrow, so the tail sits low and the 0.3 V input swing still steers it
xmn_inp   sa     in_p   tail   vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.406p pd=3.38u ps=3.38u
xmn_inn   sb     in_n   tail   vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.406p pd=3.38u ps=3.38u

* Diode loads with a cross-coupled pair.  The side that carries the tail
* sits near the tail node, the other is pulled to VDD, so the next inverters
* see a low level under their threshold at ff_cold.  The cross-coupled pair
* is wider than the diodes to speed the rising output, which sets the 1010
* behaviour at ss.
xmp_ga    sa     sa     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmp_gb    sb     sb     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmp_la    sa     sb     vdd    vdd  sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.638p as=0.638p pd=4.98u ps=4.98u
xmp_lb    sb     sa     vdd    vdd  sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.638p as=0.638p pd=4.98u ps=4.98u

* ----------------------------------------------------------------------------
* Restoring inverters
* ----------------------------------------------------------------------------

* The input stage falls faster than it rises, and the ratio of these
* inverters sets which output moves first (a stronger pull-down lets the
* rising output lead).  The pull-down cannot grow past 0.55u, because at
* ff_cold it would then hold x and y near mid-rail against the 0.54 V low
* level.  The 1.87u pull-up keeps the PMOS pair crossing low at tt.
xmp_xa    x      sa     vdd    vdd  sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.542p as=0.542p pd=4.32u ps=4.32u
xmn_xa    x      sa     vss    vss  sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.16p as=0.16p pd=1.68u ps=1.68u
xmp_xb    y      sb     vdd    vdd  sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.542p as=0.542p pd=4.32u ps=4.32u
xmn_xb    y      sb     vss    vss  sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.16p as=0.16p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

* sized for 50 ps edges into a 2u switch gate, its wire and the latch
xmp_on    out_n  x      vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmn_on    out_n  x      vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmp_op    out_p  y      vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmn_op    out_p  y      vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* Cross-coupled inverters hold the outputs complementary.  lowcross enables
* only their NMOS half on the PMOS pair (VDD), so the falling gate leads and
* the gates cross low, and only their PMOS half on the NMOS pair (VSS), so
* the rising gate leads and the gates cross high.  Each enable is twice the
* width of the devices it serves.
xmp_hp    out_p  out_n  hp     vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmp_hn    out_n  out_p  hp     vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
xmp_he    hp     lowcross vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmn_hp    out_p  out_n  hn     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmn_hn    out_n  out_p  hn     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmn_he    hn     lowcross vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* totals extracted from the drawn drive
cw_tail   tail   vss    26f
cw_sa     sa     vss    15f
cw_sb     sb     vss    14f
cw_x      x      vss    11f
cw_y      y      vss    13f
cw_hp     hp     vss    6f
cw_hn     hn     vss    5f
cw_out_p  out_p  vss    15f
cw_out_n  out_n  vss    15f

.ends ilot_cp_drv
