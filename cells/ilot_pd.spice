* ============================================================================
* ilot_pd.spice  --  Hogge phase detector with retiming flip-flop
* ============================================================================
.subckt ilot_pd vdd vss din_p din_n vck_p vck_n q1_p q1_n ck_p ck_n up_p up_n dn_p dn_n nbias ibias

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmb   ibias ibias vss   vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; one tail unit at 20 uA

* The filter sits outside the diode so that it adds no pole inside the loop.
xrb   ibias nbias vss   rppd w=1u l=7.5u         ; 2 kOhm, with the cmim keeps tail kickback off the shared line
xcb   nbias vss   cap_cmim w=20u l=20u           ; about 0.6 pF

* ----------------------------------------------------------------------------
* Input and clock buffers
* ----------------------------------------------------------------------------
xdbuf vdd vss din_p din_n dbuf_p dbuf_n nbias cml_buf
xcbuf vdd vss vck_p vck_n ck_p ck_n nbias cml_buf

* two shifters in parallel drive the five clock pairs
xcsh1 vdd vss ck_p ck_n ckl_p ckl_n nbias cml_shift
xcsh2 vdd vss ck_p ck_n ckl_p ckl_n nbias cml_shift

* ----------------------------------------------------------------------------
* Retiming flip-flop FF1, samples at the rising crossing of ckl
* ----------------------------------------------------------------------------
xff1m vdd vss dbuf_p dbuf_n ckl_n ckl_p m1_p m1_n nbias cml_latch
xff1s vdd vss m1_p m1_n ckl_p ckl_n q1_p q1_n nbias cml_latch

* ----------------------------------------------------------------------------
* Replica latch, held transparent
* ----------------------------------------------------------------------------
* Its clock pins sit on the rails, so the sense pair always carries the tail.
xrep  vdd vss dbuf_p dbuf_n vdd vss dd_p dd_n nbias cml_latch

* Dummy gates load Dd like Q1, which also drives FF2, its shifter and the RDATA
* buffer, so the replica delay tracks the clock-to-Q delay of FF1.
xdd1  vss dd_p vss vss sg13_lv_nmos w=12.2u l=0.5u ng=1 ad=3.54p as=3.54p pd=24.98u ps=24.98u  ; matches the extra load on Q1
xdd2  vss dd_n vss vss sg13_lv_nmos w=12.2u l=0.5u ng=1 ad=3.54p as=3.54p pd=24.98u ps=24.98u  ; matches the extra load on Q1

* ----------------------------------------------------------------------------
* FF2, samples Q1 at the falling crossing of ckl
* ----------------------------------------------------------------------------
xff2m vdd vss q1_p q1_n ckl_p ckl_n m2_p m2_n nbias cml_latch
xff2s vdd vss m2_p m2_n ckl_n ckl_p q2_p q2_n nbias cml_latch

* same for Q2, so FF2 is as slow as FF1
xdq1  vss q2_p vss vss sg13_lv_nmos w=7.6u l=0.5u ng=1 ad=2.2p as=2.2p pd=15.78u ps=15.78u  ; matches the extra load on Q1
xdq2  vss q2_n vss vss sg13_lv_nmos w=7.6u l=0.5u ng=1 ad=2.2p as=2.2p pd=15.78u ps=15.78u  ; matches the extra load on Q1

* ----------------------------------------------------------------------------
* XOR gates
* ----------------------------------------------------------------------------
* The shifted flip-flop output goes to the lower input of both gates, so both
* pulses end one shifter delay late and the delay cancels in UP minus DN.
xq1sh vdd vss q1_p q1_n q1l_p q1l_n nbias cml_shift
xq2sh vdd vss q2_p q2_n q2l_p q2l_n nbias cml_shift
xup   vdd vss dd_p dd_n q1l_p q1l_n up_p up_n nbias cml_xor
xdn   vdd vss q1_p q1_n q2l_p q2l_n dn_p dn_n nbias cml_xor

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1   dbuf_p vss 4f
cw2   dbuf_n vss 4f
cw3   ckl_p  vss 5f
cw4   ckl_n  vss 5f
cw5   ck_p   vss 3f
cw6   ck_n   vss 3f
cw7   m1_p   vss 2f
cw8   m1_n   vss 2f
cw9   q1_p   vss 4f
cw10  q1_n   vss 4f
cw11  m2_p   vss 2f
cw12  m2_n   vss 2f
cw13  q2_p   vss 2f
cw14  q2_n   vss 2f
cw15  dd_p   vss 2f
cw16  dd_n   vss 2f
cw17  q1l_p  vss 2f
cw18  q1l_n  vss 2f
cw19  q2l_p  vss 2f
cw20  q2l_n  vss 2f
cw21  up_p   vss 3f
cw22  up_n   vss 3f
cw23  dn_p   vss 3f
cw24  dn_n   vss 3f
cw25  nbias  vss 5f
cw26  ibias  vss 2f
.ends ilot_pd
