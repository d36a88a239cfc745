* vco_headroom -- stage saturation margins at the ring's crossing point
* ============================================================================
* vco_headroom.sp  --  VCO stage saturation margins at ss_cold
* ============================================================================
.include cells/ilot_vco.spice

vdd   vdd   0 dc {vdd}
ibias vdd   ibias dc 20u
vctl  vctrl 0 dc 0.75
rb2   vdd band2 1k
rb1   0   band1 1k
rb0   0   band0 1k

* The operating point is the ring's balanced state, so every input sits at the output
* common mode, which is the lowest tail voltage of the cycle.
xvco  vdd 0 vctrl band2 band1 band0 out_p out_n ibias ilot_vco

xl1   vtl out_p vtl 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xl2   vtl out_n vtl 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
cl1   out_p 0 10f
cl2   out_n 0 10f
vtl   vtl   0 dc 0.45

.control
set num_threads=1
foreach vc 0.35 0.75
  alter vctl dc = $vc
  op
  let mv = $vc*1000
  let m_tail  = @n.xvco.xs1.xm7.nsg13_lv_nmos[vds]-@n.xvco.xs1.xm7.nsg13_lv_nmos[vdss]
  let m_latch = @n.xvco.xs1.xm8.nsg13_lv_nmos[vds]-@n.xvco.xs1.xm8.nsg13_lv_nmos[vdss]
  let m_pair  = @n.xvco.xs1.xm1.nsg13_lv_nmos[vds]-@n.xvco.xs1.xm1.nsg13_lv_nmos[vdss]
  let m_hyst  = @n.xvco.xs1.xm3.nsg13_lv_nmos[vds]-@n.xvco.xs1.xm3.nsg13_lv_nmos[vdss]
  let m_vin   = @n.xvco.xvi.xm5.nsg13_lv_nmos[vds]-@n.xvco.xvi.xm5.nsg13_lv_nmos[vdss]
  let m_sum   = @n.xvco.xvi.xm14.nsg13_lv_pmos[vds]-@n.xvco.xvi.xm14.nsg13_lv_pmos[vdss]
  let m_ref   = @n.xvco.xvi.xm4.nsg13_lv_pmos[vds]-@n.xvco.xvi.xm4.nsg13_lv_pmos[vdss]
  let m_copy  = @n.xvco.xvi.xm16.nsg13_lv_nmos[vds]-@n.xvco.xvi.xm16.nsg13_lv_nmos[vdss]
  let i_tail  = @n.xvco.xs1.xm7.nsg13_lv_nmos[ids]*1e6
  let i_latch = @n.xvco.xs1.xm8.nsg13_lv_nmos[ids]*1e6
  let v_tail  = v(xvco.xs1.tail)
  let v_cm    = v(out_p)
  echo "tail_margin_$&mv = $&m_tail"
  echo "latch_tail_margin_$&mv = $&m_latch"
  echo "pair_margin_$&mv = $&m_pair"
  echo "hyst_pair_margin_$&mv = $&m_hyst"
  echo "vi_input_margin_$&mv = $&m_vin"
  echo "vi_sum_mirror_margin_$&mv = $&m_sum"
  echo "vi_ref_mirror_margin_$&mv = $&m_ref"
  echo "vi_copy_margin_$&mv = $&m_copy"
  echo "tail_ua_$&mv = $&i_tail"
  echo "latch_tail_ua_$&mv = $&i_latch"
  echo "tail_v_$&mv = $&v_tail"
  echo "out_cm_v_$&mv = $&v_cm"
end
.endc
.end
