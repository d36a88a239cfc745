pd_phase Hogge detector widths against data phase
* ============================================================================
* pd_phase.sp  --  UP and DN widths with the data phase stepped
* ============================================================================
.include cells/ilot_pd.spice

.param dphase = 0
.param dhi    = {vdd}
.param dlo    = {vdd-0.3}
.param ckdrop = 0.2
.param ckamp  = 0.3
.param ckhi   = {vdd-ckdrop+ckamp/2}
.param cklo   = {vdd-ckdrop-ckamp/2}

* supply and bias
vsup  vdd   0 dc {vdd}
vbuf  vddo  0 dc {vdd}
ibias vdd   ibias dc 20u

* ring VCO stand-in, 1.25 GHz, 400 Ohm source, 80 ps edges
vckp  ckp_s 0 pulse({cklo} {ckhi} 0.2n 80p 80p 320p 800p)
vckn  ckn_s 0 pulse({ckhi} {cklo} 0.2n 80p 80p 320p 800p)
rckp  ckp_s vck_p 400
rckn  ckn_s vck_n 400

* limiting amplifier stand-in, 50 Ohm source, 30 ps edges, PRBS7 bits 93 to 120
vdp   dinp_s 0 pwl(
+ 0.000n {dhi} 3.585n {dhi} 3.615n {dlo} 4.385n {dlo} 4.415n {dhi} 5.185n {dhi}
+ 5.215n {dlo} 6.785n {dlo} 6.815n {dhi} 7.585n {dhi} 7.615n {dlo} 8.385n {dlo}
+ 8.415n {dhi} 10.785n {dhi} 10.815n {dlo} 11.585n {dlo} 11.615n {dhi} 13.985n {dhi}
+ 14.015n {dlo} 15.585n {dlo} 15.615n {dhi} 17.185n {dhi} 17.215n {dlo} 18.785n {dlo}
+ 18.815n {dhi} 19.585n {dhi} 19.615n {dlo} 20.385n {dlo} 20.415n {dhi} 21.185n {dhi}
+ 21.215n {dlo} 21.985n {dlo} 22.015n {dhi} 22.785n {dhi} 22.815n {dlo} 23.585n {dlo}
+ 23.615n {dhi}
+ ) td={dphase}
vdn   dinn_s 0 pwl(
+ 0.000n {dlo} 3.585n {dlo} 3.615n {dhi} 4.385n {dhi} 4.415n {dlo} 5.185n {dlo}
+ 5.215n {dhi} 6.785n {dhi} 6.815n {dlo} 7.585n {dlo} 7.615n {dhi} 8.385n {dhi}
+ 8.415n {dlo} 10.785n {dlo} 10.815n {dhi} 11.585n {dhi} 11.615n {dlo} 13.985n {dlo}
+ 14.015n {dhi} 15.585n {dhi} 15.615n {dlo} 17.185n {dlo} 17.215n {dhi} 18.785n {dhi}
+ 18.815n {dlo} 19.585n {dlo} 19.615n {dhi} 20.385n {dhi} 20.415n {dlo} 21.185n {dlo}
+ 21.215n {dhi} 21.985n {dhi} 22.015n {dlo} 22.785n {dlo} 22.815n {dhi} 23.585n {dhi}
+ 23.615n {dlo}
+ ) td={dphase}
rdp   dinp_s din_p 50
rdn   dinn_s din_n 50

* detector
xdut  vdd 0 din_p din_n vck_p vck_n q1_p q1_n ck_p ck_n up_p up_n dn_p dn_n nbias ibias ilot_pd

* RDATA and RCLK buffers on their own supply, each loaded by a CML input and 50 fF
xrdat vddo 0 q1_p q1_n rd_p rd_n nbias cml_buf
xrclk vddo 0 ck_p ck_n rc_p rc_n nbias cml_buf
xrdl  vddo 0 rd_p rd_n rdl_p rdl_n nbias cml_buf
xrcl  vddo 0 rc_p rc_n rcl_p rcl_n nbias cml_buf
crdp  rd_p  0 50f
crdn  rd_n  0 50f
crcp  rc_p  0 50f
crcn  rc_n  0 50f
rrdl  vddo rdl_p 1k
rrdn  vddo rdl_n 1k
rrcl  vddo rcl_p 1k
rrcn  vddo rcl_n 1k

* charge pump driver stand-in on UP and DN
xupp  upd   up_p  0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xupn  upd   up_n  0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdnp  dnd   dn_p  0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdnn  dnd   dn_n  0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
vupd  upd   0 dc 0.4
vdnd  dnd   0 dc 0.4
cupp  up_p  0 5f
cupn  up_n  0 5f
cdnp  dn_p  0 5f
cdnn  dn_n  0 5f

.option method=gear reltol=1e-4
.save v(xdut.dbuf_p) v(xdut.dbuf_n) v(xdut.ckl_p) v(xdut.ckl_n) v(q1_p) v(q1_n)
.save v(xdut.q2_p) v(xdut.q2_n) v(xdut.dd_p) v(xdut.dd_n) v(up_p) v(up_n) v(dn_p) v(dn_n)
.save v(xdut.q1l_p) v(xdut.q1l_n) v(xdut.q2l_p) v(xdut.q2l_n) i(vsup)
.save v(ck_p) v(nbias) v(vdd)

* phase sweep, one file a phase for pd_phase.py
* pd_phase.py reads the phase list from this foreach line and takes the files in its order.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 0
foreach dp 0 50p 100p 150p 200p 250p 300p 350p 400p 450p 500p 550p 600p 650p 700p 750p
  alterparam dphase = $dp
  reset
  tran 2p 24.8n 0 4p
  wrdata pd_phase_{$&step}.txt v(xdut.dbuf_p)-v(xdut.dbuf_n) v(xdut.ckl_p)-v(xdut.ckl_n) v(q1_p)-v(q1_n) v(xdut.q2_p)-v(xdut.q2_n) v(xdut.dd_p)-v(xdut.dd_n) v(up_p)-v(up_n) v(dn_p)-v(dn_n) v(xdut.q1l_p)-v(xdut.q1l_n) v(xdut.q2l_p)-v(xdut.q2l_n) i(vsup)
  wrdata pd_levels_{$&step}.txt v(xdut.dbuf_p) v(xdut.ckl_p) v(q1_p) v(ck_p) v(up_p) v(dn_p) v(xdut.q1l_p) v(nbias)
  let step = step + 1
  destroy all
end
.endc
.end
