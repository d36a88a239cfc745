* ============================================================================
* ilot_front.spice  --  bias, detector, pump and output buffers joined
* ============================================================================
* The trim and model decks drive this level with a clock source in place of
* the ring, so that what they characterise is the core's own netlist.
.subckt ilot_front vdd vss din_p din_n vck_p vck_n rdata_p rdata_n rclk_p rclk_n iref vctrl ib_vco
+ bal4 bal3 bal2 bal1 bal0

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xbias  vdd vss iref ib_pd ib_cp ib_vco  ilot_bias

* ---------------------------------------------------------------------------
* Detector and pump
* ---------------------------------------------------------------------------
xpd    vdd vss din_p din_n vck_p vck_n q1_p q1_n ck_p ck_n up_p up_n dn_p dn_n nbias ib_pd  ilot_pd
xcp    vdd vss up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ib_cp  ilot_cp

* ---------------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------------
xrdata vdd vss q1_p q1_n rdata_p rdata_n nbias  cml_buf
xrclk  vdd vss ck_p ck_n rclk_p rclk_n nbias  cml_buf

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cw_vck_p  vck_p  vss 8f
cw_vck_n  vck_n  vss 8f
cw_up_p   up_p   vss 10f
cw_up_n   up_n   vss 10f
cw_dn_p   dn_p   vss 10f
cw_dn_n   dn_n   vss 10f
cw_q1_p   q1_p   vss 6f
cw_q1_n   q1_n   vss 6f
cw_ck_p   ck_p   vss 6f
cw_ck_n   ck_n   vss 6f
cw_vctrl  vctrl  vss 15f
cw_nbias  nbias  vss 10f
.ends ilot_front
