* ============================================================================
* ilot_bias.spice  --  bias current distribution from IREF
* ============================================================================
.subckt ilot_bias vdd vss iref ib_pd ib_cp ib_vco

* reference diode
xmn0  iref   iref  vss  vss  sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ L of 1 um: matching, small gate load for a fast start
xmn1  pg     iref  vss  vss  sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 1:1 into the PMOS diode

* PMOS distribution
xmp0  pg     pg    vdd  vdd  sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ about 0.5 V of Vsg, leaves 0.6 V at ss_cold
xmp1  ib_pd  pg    vdd  vdd  sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ 20 uA to the detector
xmp2  ib_cp  pg    vdd  vdd  sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ 20 uA to the pump
xmp3  ib_vco pg    vdd  vdd  sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ 20 uA to the ring

* wire loads
cw1   iref   vss  5f
cw2   pg     vss  5f
cw3   ib_pd  vss  20f
cw4   ib_cp  vss  20f
cw5   ib_vco vss  20f
.ends ilot_bias
