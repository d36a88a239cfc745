* ============================================================================
* ilot_core.spice  --  clock and data recovery core, all blocks joined
* ============================================================================
.subckt ilot_core vdd vss din_p din_n rdata_p rdata_n rclk_p rclk_n iref vctrl
+ bal4 bal3 bal2 bal1 bal0 band2 band1 band0

* ---------------------------------------------------------------------------
* Bias, detector, pump and buffers
* ---------------------------------------------------------------------------
xfront vdd vss din_p din_n vck_p vck_n rdata_p rdata_n rclk_p rclk_n iref vctrl ib_vco
+      bal4 bal3 bal2 bal1 bal0  ilot_front

* ---------------------------------------------------------------------------
* Filter and ring
* ---------------------------------------------------------------------------
xlf    vctrl vss  ilot_lf
xvco   vdd vss vctrl band2 band1 band0 vck_p vck_n ib_vco  ilot_vco
.ends ilot_core
