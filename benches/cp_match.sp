* cp_match  --  pump UP/DN current and mismatch over VCTRL
* ============================================================================
* cp_match.sp  --  pump UP/DN mismatch against VCTRL
* ============================================================================

* supply and bias
vsup   vdd   0     dc {vdd}
ibias  vdd   ibias dc 20u

* UP and DN at static upper-CML levels, each source 0 V (high) or 0.3 V
* (low) below VDD.  2 kOhm stands in for the detector XOR's load resistor.
vupp   vdd   upps  dc 0.3
vupn   vdd   upns  dc 0
vdnp   vdd   dnps  dc 0.3
vdnn   vdd   dnns  dc 0
rupp   upps  up_p  2k
rupn   upns  up_n  2k
rdnp   dnps  dn_p  2k
rdnn   dnns  dn_n  2k

* balance code, CMOS levels through 1 kOhm
vbal4  b4s   0     dc 0
vbal3  b3s   0     dc 0
vbal2  b2s   0     dc 0
vbal1  b1s   0     dc 0
vbal0  b0s   0     dc 0
rbal4  b4s   bal4  1k
rbal3  b3s   bal3  1k
rbal2  b2s   bal2  1k
rbal1  b1s   bal1  1k
rbal0  b0s   bal0  1k

* VCTRL forced; i(vctl) is the current the pump pushes into vctrl
vctl   vctrl 0     dc 0.55

xcp vdd 0 up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ibias ilot_cp

.control
set num_threads=1
option gmin=1e-15

* idle supply current, code 16
op
let vddv = v(vdd)
set vhigh = "$&vddv"
alter vbal4 dc = $vhigh
op
let isup_ua = -i(vsup) * 1e6
let ipump_ua = isup_ua - 20
echo "isupply_ua = $&isup_ua"
echo "ipump_ua = $&ipump_ua"
let vdum_off_mv = (v(xcp.vdum) - v(vctrl)) * 1000
echo "vdum_offset_mv = $&vdum_off_mv"
print v(xcp.vcp) v(xcp.vcn) v(xcp.pbias) v(ibias) v(xcp.np) v(xcp.ns) v(xcp.yref) v(xcp.zref) v(xcp.vdum)
print v(xcp.gupo) v(xcp.gupd) v(xcp.gdno) v(xcp.gdnd)

* codes 0, 16, 31: UP sweep then DN sweep each
foreach code 0 16 31
  if $code = 0
    alter vbal4 dc = 0
    alter vbal3 dc = 0
    alter vbal2 dc = 0
    alter vbal1 dc = 0
    alter vbal0 dc = 0
  end
  if $code = 16
    alter vbal4 dc = $vhigh
  end
  if $code = 31
    alter vbal3 dc = $vhigh
    alter vbal2 dc = $vhigh
    alter vbal1 dc = $vhigh
    alter vbal0 dc = $vhigh
  end
  alter vupp dc = 0
  alter vupn dc = 0.3
  alter vdnp dc = 0.3
  alter vdnn dc = 0
  dc vctl 0.35 0.75 0.01
  let iup = i(vctl)
  alter vupp dc = 0.3
  alter vupn dc = 0
  alter vdnp dc = 0
  alter vdnn dc = 0.3
  dc vctl 0.35 0.75 0.01
  let idn = -i(vctl)
end

* dc1..dc6: code 0 UP, DN, code 16 UP, DN, code 31 UP, DN
let mm0  = (dc2.iup - dc3.idn) / dc3.idn * 100
let mm16 = (dc4.iup - dc5.idn) / dc5.idn * 100
let mm31 = (dc6.iup - dc7.idn) / dc7.idn * 100
let span0  = vecmax(mm0) - vecmin(mm0)
let span16 = vecmax(mm16) - vecmin(mm16)
let span31 = vecmax(mm31) - vecmin(mm31)
let spanmax = vecmax(span0)
if span16 > spanmax
  let spanmax = span16
end
if span31 > spanmax
  let spanmax = span31
end
echo "span_c0_pct = $&span0"
echo "span_c16_pct = $&span16"
echo "span_c31_pct = $&span31"
echo "mismatch_span_pct = $&spanmax"
let iup16 = dc4.iup[20] * 1e6
let idn16 = dc5.idn[20] * 1e6
let ilsb = (dc6.iup[20] - dc2.iup[20]) / 31 * 1e9
echo "iup_c16_ua = $&iup16"
echo "idn_ua = $&idn16"
echo "ilsb_na = $&ilsb"
let mm16_55 = mm16[20]
echo "mismatch_c16_055_pct = $&mm16_55"
let vsweep = dc4.v(vctrl)
let iup16v = dc4.iup * 1e6
let idn16v = dc5.idn * 1e6
print vsweep iup16v idn16v mm16 mm0 mm31
.endc

.end
