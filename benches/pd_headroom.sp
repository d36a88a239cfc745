pd_headroom tail headroom of cml_latch and cml_xor
* ============================================================================
* pd_headroom.sp  --  tail Vds minus Vdsat of latch and XOR
* ============================================================================

* supply and bias
vsup  vdd  0 dc {vdd}
ibias vdd  nbias dc 20u
xmb   nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* input levels, upper CML (hi, lo, crossing) and lower CML
vuh   uh   0 dc {vdd}
vul   ul   0 dc {vdd-0.3}
vux   ux   0 dc {vdd-0.15}
vlh   lh   0 dc {vdd-0.1}
vll   ll   0 dc {vdd-0.4}
vlx   lx   0 dc {vdd-0.25}

* latch cases: clock high with D at 1 and 0, clock crossing, clock low holding
xl1   vdd 0 uh ul lh ll l1p l1n nbias cml_latch
xl2   vdd 0 ul uh lh ll l2p l2n nbias cml_latch
xl3   vdd 0 uh ul lx lx l3p l3n nbias cml_latch
xl4   vdd 0 ul uh ll lh l4p l4n nbias cml_latch
xl5   vdd 0 ux ux lx lx l5p l5n nbias cml_latch
.nodeset v(l3p)={vdd} v(l3n)={vdd-0.3} v(l4p)={vdd} v(l4n)={vdd-0.3}

* XOR cases: every input state, lower input crossing, both crossing
xx1   vdd 0 uh ul lh ll x1p x1n nbias cml_xor
xx2   vdd 0 uh ul ll lh x2p x2n nbias cml_xor
xx3   vdd 0 ul uh lh ll x3p x3n nbias cml_xor
xx4   vdd 0 uh ul lx lx x4p x4n nbias cml_xor
xx5   vdd 0 ux ux lx lx x5p x5n nbias cml_xor
xx6   vdd 0 ux ux lh ll x6p x6n nbias cml_xor

* buffer cases: clock input at the lowest ring level, crossing and switched, data input crossing
vch   ch   0 dc {vdd-0.175}
vcl   cl   0 dc {vdd-0.425}
vcx   cx   0 dc {vdd-0.3}
xb1   vdd 0 cx cx b1p b1n nbias cml_buf
xb2   vdd 0 ch cl b2p b2n nbias cml_buf
xb3   vdd 0 ux ux b3p b3n nbias cml_buf

* shifter cases: crossing and switched
xs1   vdd 0 ux ux s1p s1n nbias cml_shift
xs2   vdd 0 uh ul s2p s2n nbias cml_shift

.control
set num_threads=1
op
let margin = @n.xl1.xm7.nsg13_lv_nmos[vds] - @n.xl1.xm7.nsg13_lv_nmos[vdss]
echo "latch_ckhigh_d1_margin = $&margin"
let margin = @n.xl2.xm7.nsg13_lv_nmos[vds] - @n.xl2.xm7.nsg13_lv_nmos[vdss]
echo "latch_ckhigh_d0_margin = $&margin"
let margin = @n.xl3.xm7.nsg13_lv_nmos[vds] - @n.xl3.xm7.nsg13_lv_nmos[vdss]
echo "latch_ckcross_margin = $&margin"
let margin = @n.xl4.xm7.nsg13_lv_nmos[vds] - @n.xl4.xm7.nsg13_lv_nmos[vdss]
echo "latch_cklow_hold_margin = $&margin"
let margin = @n.xl5.xm7.nsg13_lv_nmos[vds] - @n.xl5.xm7.nsg13_lv_nmos[vdss]
echo "latch_all_cross_margin = $&margin"
let margin = @n.xx1.xm7.nsg13_lv_nmos[vds] - @n.xx1.xm7.nsg13_lv_nmos[vdss]
echo "xor_a1_b1_margin = $&margin"
let margin = @n.xx2.xm7.nsg13_lv_nmos[vds] - @n.xx2.xm7.nsg13_lv_nmos[vdss]
echo "xor_a1_b0_margin = $&margin"
let margin = @n.xx3.xm7.nsg13_lv_nmos[vds] - @n.xx3.xm7.nsg13_lv_nmos[vdss]
echo "xor_a0_b1_margin = $&margin"
let margin = @n.xx4.xm7.nsg13_lv_nmos[vds] - @n.xx4.xm7.nsg13_lv_nmos[vdss]
echo "xor_a1_bcross_margin = $&margin"
let margin = @n.xx5.xm7.nsg13_lv_nmos[vds] - @n.xx5.xm7.nsg13_lv_nmos[vdss]
echo "xor_all_cross_margin = $&margin"
let margin = @n.xx6.xm7.nsg13_lv_nmos[vds] - @n.xx6.xm7.nsg13_lv_nmos[vdss]
echo "xor_across_b1_margin = $&margin"
let margin = @n.xb1.xm3.nsg13_lv_nmos[vds] - @n.xb1.xm3.nsg13_lv_nmos[vdss]
echo "buf_lowcm_cross_margin = $&margin"
let margin = @n.xb2.xm3.nsg13_lv_nmos[vds] - @n.xb2.xm3.nsg13_lv_nmos[vdss]
echo "buf_lowcm_switched_margin = $&margin"
let margin = @n.xb3.xm3.nsg13_lv_nmos[vds] - @n.xb3.xm3.nsg13_lv_nmos[vdss]
echo "buf_cross_margin = $&margin"
let margin = @n.xs1.xm3.nsg13_lv_nmos[vds] - @n.xs1.xm3.nsg13_lv_nmos[vdss]
echo "shift_cross_margin = $&margin"
let margin = @n.xs2.xm3.nsg13_lv_nmos[vds] - @n.xs2.xm3.nsg13_lv_nmos[vdss]
echo "shift_switched_margin = $&margin"
let cm = (v(s2p) + v(s2n)) / 2
echo "shift_output_cm = $&cm"
let vds = @n.xl3.xm7.nsg13_lv_nmos[vds]
echo "latch_ckcross_vds = $&vds"
let vdss = @n.xl3.xm7.nsg13_lv_nmos[vdss]
echo "latch_ckcross_vdsat = $&vdss"
let id = @n.xl1.xm7.nsg13_lv_nmos[ids]
echo "latch_tail_current = $&id"
let vnb = v(nbias)
echo "nbias = $&vnb"
let swing = v(l1p) - v(l1n)
echo "latch_swing = $&swing"
let swing = v(x1n) - v(x1p)
echo "xor_swing = $&swing"
.endc
.end
