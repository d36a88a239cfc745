bias_op bias copies of IREF into their real loads
* ============================================================================
* bias_op.sp  --  bias copies into the detector, pump and ring
* ============================================================================
.include cells/ilot_pd.spice
.include cells/ilot_vco.spice

* supply and reference, ramped from zero in the start-up run
vsup  vdd   0    dc {vdd} pwl(0 0 0.1n 0 1.1n {vdd})
iref  vdd   iref dc 20u   pwl(0 0 0.1n 0 1.1n 20u)

* bias, each copy through its own ammeter
xbias vdd 0 iref sb_pd sb_cp sb_vco ilot_bias
vmpd  sb_pd  ib_pd  dc 0
vmcp  sb_cp  ib_cp  dc 0
vmvco sb_vco ib_vco dc 0

* detector with idle data and a held clock
vdp   sdp 0 dc {vdd}
vdn   sdn 0 dc {vdd-0.3}
rdp   sdp din_p 50
rdn   sdn din_n 50
vcp   scp 0 dc {vdd-0.05}
vcn   scn 0 dc {vdd-0.35}
rcp   scp vck_p 400
rcn   scn vck_n 400
xpd   vdd 0 din_p din_n vck_p vck_n q1_p q1_n ck_p ck_n up_p up_n dn_p dn_n nbias ib_pd ilot_pd

* pump at code 16 with VCTRL forced
rb4   vdd bal4 1k
rb3   0   bal3 1k
rb2   0   bal2 1k
rb1   0   bal1 1k
rb0   0   bal0 1k
vctl  vctrl 0 dc 0.55
xcp   vdd 0 up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ib_cp ilot_cp

* ring at band code 4
rn2   vdd band2 1k
rn1   0   band1 1k
rn0   0   band0 1k
xvco  vdd 0 vctrl band2 band1 band0 rck_p rck_n ib_vco ilot_vco

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Copies at the corner's supply
* ----------------------------------------------------------------------------
op
let vnom = v(vdd)
set vnom = "$&vnom"
let ipd_ua  = i(vmpd) * 1e6
let icp_ua  = i(vmcp) * 1e6
let ivco_ua = i(vmvco) * 1e6
let epd  = (i(vmpd) / 20u - 1) * 100
let ecp  = (i(vmcp) / 20u - 1) * 100
let evco = (i(vmvco) / 20u - 1) * 100
echo "bias_pd_ua = $&ipd_ua"
echo "bias_cp_ua = $&icp_ua"
echo "bias_vco_ua = $&ivco_ua"
echo "bias_pd_err_pct = $&epd"
echo "bias_cp_err_pct = $&ecp"
echo "bias_vco_err_pct = $&evco"
print v(iref) v(xbias.pg) v(xbias.vbn) v(xbias.vbp) v(xbias.na0) v(xbias.na1) v(ib_pd) v(ib_cp) v(ib_vco)

* ----------------------------------------------------------------------------
* Worst copy over the supply range
* ----------------------------------------------------------------------------
set worst = 0
foreach vs 1.08 1.2 1.32
  alter vsup dc = $vs
  op
  let worst = $worst
  let epd  = (i(vmpd) / 20u - 1) * 100
  let ecp  = (i(vmcp) / 20u - 1) * 100
  let evco = (i(vmvco) / 20u - 1) * 100
  let errors = vector(3)
  let errors[0] = abs(epd)
  let errors[1] = abs(ecp)
  let errors[2] = abs(evco)
  if vecmax(errors) > worst
    let worst = vecmax(errors)
  end
  set worst = "$&worst"
  echo "at $vs V the copies are off by $&epd, $&ecp and $&evco %"

  * saturation margin of the mirrors and cascodes at the bottom of the range
  if $vs = 1.08
    let margins = vector(12)
    let margins[0]  = @n.xbias.xmn0.nsg13_lv_nmos[vds] - @n.xbias.xmn0.nsg13_lv_nmos[vdss]
    let margins[1]  = @n.xbias.xmn1.nsg13_lv_nmos[vds] - @n.xbias.xmn1.nsg13_lv_nmos[vdss]
    let margins[2]  = @n.xbias.xnc0.nsg13_lv_nmos[vds] - @n.xbias.xnc0.nsg13_lv_nmos[vdss]
    let margins[3]  = @n.xbias.xnc1.nsg13_lv_nmos[vds] - @n.xbias.xnc1.nsg13_lv_nmos[vdss]
    let margins[4]  = @n.xbias.xmp0.nsg13_lv_pmos[vds] - @n.xbias.xmp0.nsg13_lv_pmos[vdss]
    let margins[5]  = @n.xbias.xmp1.nsg13_lv_pmos[vds] - @n.xbias.xmp1.nsg13_lv_pmos[vdss]
    let margins[6]  = @n.xbias.xmp2.nsg13_lv_pmos[vds] - @n.xbias.xmp2.nsg13_lv_pmos[vdss]
    let margins[7]  = @n.xbias.xmp3.nsg13_lv_pmos[vds] - @n.xbias.xmp3.nsg13_lv_pmos[vdss]
    let margins[8]  = @n.xbias.xpc0.nsg13_lv_pmos[vds] - @n.xbias.xpc0.nsg13_lv_pmos[vdss]
    let margins[9]  = @n.xbias.xpc1.nsg13_lv_pmos[vds] - @n.xbias.xpc1.nsg13_lv_pmos[vdss]
    let margins[10] = @n.xbias.xpc2.nsg13_lv_pmos[vds] - @n.xbias.xpc2.nsg13_lv_pmos[vdss]
    let margins[11] = @n.xbias.xpc3.nsg13_lv_pmos[vds] - @n.xbias.xpc3.nsg13_lv_pmos[vdss]
    let low_mv = vecmin(margins) * 1000
    echo "bias_margin_108_mv = $&low_mv"
  end
end
echo "bias_err_pct = $worst"

* ----------------------------------------------------------------------------
* Start-up from the supply ramp
* ----------------------------------------------------------------------------
* Time after the end of the ramp until every copy stays within 2% of its
* final value.
tran 0.1n 200n
let ipd  = i(vmpd)
let icp  = i(vmcp)
let ivco = i(vmvco)
meas tran fpd  avg ipd  from=180n to=200n
meas tran fcp  avg icp  from=180n to=200n
meas tran fvco avg ivco from=180n to=200n
let dpd  = abs(ipd - fpd) - 0.02 * fpd
let dcp  = abs(icp - fcp) - 0.02 * fcp
let dvco = abs(ivco - fvco) - 0.02 * fvco
meas tran tpd  when dpd=0  fall=last
meas tran tcp  when dcp=0  fall=last
meas tran tvco when dvco=0 fall=last
let start = vector(3)
let start[0] = tpd
let start[1] = tcp
let start[2] = tvco
let start_ns = (vecmax(start) - 1.1n) * 1e9
echo "bias_start_ns = $&start_ns"
.endc
.end
