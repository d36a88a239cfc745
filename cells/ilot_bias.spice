* ============================================================================
* ilot_bias.spice  --  cascoded copies of IREF
* ============================================================================
.subckt ilot_bias vdd vss iref ib_pd ib_cp ib_vco

* ----------------------------------------------------------------------------
* Cascode gate levels
* ----------------------------------------------------------------------------

* Both levels come from the supply through rppd rather than from IREF, so
* they are up within a few ns of the supply and the mirrors have no
* zero-current state.
xrn   vdd    vbn   vss  rppd w=0.5u l=108u                                                   $ about 60 kOhm, 8 to 12 uA
xnb   vbn    vbn   vss  vss  sg13_lv_nmos w=1u l=2.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ narrow: puts the NMOS mirror drains 0.25 to 0.3 V up
xrp   vbp    vss   vss  rppd w=0.5u l=54u                                                    $ about 30 kOhm, 8 to 12 uA
xpb   vbp    vbp   vdd  vdd  sg13_lv_pmos w=1u l=1.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ narrow: leaves the PMOS mirrors 0.3 V of Vsd

* ----------------------------------------------------------------------------
* NMOS mirror from IREF
* ----------------------------------------------------------------------------

* Low-voltage cascode: IREF sits one Vgs up, as with a plain diode, and both
* mirror drains sit at the same level whatever the PMOS side does.
xmn0  na0    iref  vss  vss  sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u      $ long L: low output conductance at 0.25 V of Vds
xnc0  iref   vbn   na0  vss  sg13_lv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u  $ wide: stays saturated inside one Vgs at IREF
xmn1  na1    iref  vss  vss  sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u      $ 1:1 with xmn0
xnc1  pg     vbn   na1  vss  sg13_lv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u  $ same as xnc0, so na1 tracks na0

* ----------------------------------------------------------------------------
* PMOS distribution
* ----------------------------------------------------------------------------

* Each copy has its own cascode, so it gives the same current into a
* detector, pump or ring diode as the reference does into its own drain.
xmp0  pc0    pg    vdd  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ wide: low Vsg keeps pg up for xnc1 at ss_cold
xpc0  pg     vbp   pc0  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ short L: small gate load on vbp for a fast start
xmp1  pc1    pg    vdd  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ 20 uA to the detector
xpc1  ib_pd  vbp   pc1  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ same as xpc0
xmp2  pc2    pg    vdd  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ 20 uA to the pump
xpc2  ib_cp  vbp   pc2  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ same as xpc0
xmp3  pc3    pg    vdd  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ 20 uA to the ring
xpc3  ib_vco vbp   pc3  vdd  sg13_lv_pmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ same as xpc0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1   iref   vss  5f
cw2   pg     vss  5f
cw3   vbn    vss  5f
cw4   vbp    vss  5f
cw5   ib_pd  vss  20f
cw6   ib_cp  vss  20f
cw7   ib_vco vss  20f
.ends ilot_bias
