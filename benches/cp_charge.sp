* cp_charge  --  pump charge per Hogge UP-then-DN transition
* ============================================================================
* cp_charge.sp  --  pump charge per transition and dummy node excursion
* ============================================================================

vsup   vdd   0     dc {vdd}
ibias  vdd   ibias dc 20u

* ----------------------------------------------------------------------------
* UP and DN pulses
* ----------------------------------------------------------------------------
* Each source sets the drop below VDD (0 high, 0.3 V low) with 30 ps edges.
* Sequence: UP then DN (3.0 ns), UP alone (8.0 ns), DN alone (13.0 ns),
* four UP-DN pairs back to back (18.0 ns), 400 ps per pulse.

vupp   vdd   upps  pwl(
+ 0n 0.3  2.985n 0.3  3.015n 0  3.385n 0  3.415n 0.3  7.985n 0.3
+ 8.015n 0  8.385n 0  8.415n 0.3  17.985n 0.3  18.015n 0  18.385n 0
+ 18.415n 0.3  18.785n 0.3  18.815n 0  19.185n 0  19.215n 0.3  19.585n 0.3
+ 19.615n 0  19.985n 0  20.015n 0.3  20.385n 0.3  20.415n 0  20.785n 0
+ 20.815n 0.3 )
vupn   vdd   upns  pwl(
+ 0n 0  2.985n 0  3.015n 0.3  3.385n 0.3  3.415n 0  7.985n 0
+ 8.015n 0.3  8.385n 0.3  8.415n 0  17.985n 0  18.015n 0.3  18.385n 0.3
+ 18.415n 0  18.785n 0  18.815n 0.3  19.185n 0.3  19.215n 0  19.585n 0
+ 19.615n 0.3  19.985n 0.3  20.015n 0  20.385n 0  20.415n 0.3  20.785n 0.3
+ 20.815n 0 )
vdnp   vdd   dnps  pwl(
+ 0n 0.3  3.385n 0.3  3.415n 0  3.785n 0  3.815n 0.3  12.985n 0.3
+ 13.015n 0  13.385n 0  13.415n 0.3  18.385n 0.3  18.415n 0  18.785n 0
+ 18.815n 0.3  19.185n 0.3  19.215n 0  19.585n 0  19.615n 0.3  19.985n 0.3
+ 20.015n 0  20.385n 0  20.415n 0.3  20.785n 0.3  20.815n 0  21.185n 0
+ 21.215n 0.3 )
vdnn   vdd   dnns  pwl(
+ 0n 0  3.385n 0  3.415n 0.3  3.785n 0.3  3.815n 0  12.985n 0
+ 13.015n 0.3  13.385n 0.3  13.415n 0  18.385n 0  18.415n 0.3  18.785n 0.3
+ 18.815n 0  19.185n 0  19.215n 0.3  19.585n 0.3  19.615n 0  19.985n 0
+ 20.015n 0.3  20.385n 0.3  20.415n 0  20.785n 0  20.815n 0.3  21.185n 0.3
+ 21.215n 0 )

* 2 kOhm: the detector XOR's load resistor
rupp   upps  up_p  2k
rupn   upns  up_n  2k
rdnp   dnps  dn_p  2k
rdnn   dnns  dn_n  2k

* ----------------------------------------------------------------------------
* Pump at code 16
* ----------------------------------------------------------------------------

vbalh  balh  0     dc {vdd}
rbal4  balh  bal4  1k
rbal3  0     bal3  1k
rbal2  0     bal2  1k
rbal1  0     bal1  1k
rbal0  0     bal0  1k

* VCTRL held; i(vctl) is the current the pump pushes into vctrl
vctl   vctrl 0     dc 0.55

xcp vdd 0 up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ibias ilot_cp

.option method=gear reltol=1e-4
.save i(vctl) i(vsup) xcp.vdum

.control
set num_threads=1
foreach vc 0.35 0.55 0.75
  alter vctl dc = $vc
  tran 2p 25n 0 5p

  let iin = i(vctl)
  let qin = integ(iin)
  meas tran ibase avg iin from = 1.5n to = 2.8n
  meas tran q0 find qin at = 2.8n
  meas tran q1 find qin at = 7.8n
  meas tran q2 find qin at = 12.8n
  meas tran q3 find qin at = 17.8n
  meas tran q4 find qin at = 24.8n
  let qpair = (q1 - q0 - ibase * 5n) * 1e15
  let qup   = (q2 - q1 - ibase * 5n) * 1e15
  let qdn   = (q3 - q2 - ibase * 5n) * 1e15
  let qb2b  = (q4 - q3 - ibase * 7n) / 4 * 1e15

  let vd = xcp.vdum
  meas tran vdidle find vd at = 2.8n
  meas tran vdmax max vd from = 2.8n to = 25n
  meas tran vdmin min vd from = 2.8n to = 25n
  let exc = vdmax - vdidle
  if vdidle - vdmin > exc
    let exc = vdidle - vdmin
  end
  let exc_mv = exc * 1000
  let offs_mv = (vdidle - $vc) * 1000

  let isup = -i(vsup)
  meas tran isavg avg isup from = 2.8n to = 25n
  meas tran isidle avg isup from = 1.5n to = 2.8n
  let isavg_ua = isavg * 1e6
  let isidle_ua = isidle * 1e6

  echo "vctrl $vc: qpair_fc $&qpair qup_fc $&qup qdn_fc $&qdn qb2b_fc $&qb2b vdum_exc_mv $&exc_mv vdum_offset_mv $&offs_mv isupply_avg_ua $&isavg_ua isupply_idle_ua $&isidle_ua"
  if $vc = 0.35
    echo "qpair_035_fc = $&qpair"
    echo "qup_035_fc = $&qup"
    echo "qdn_035_fc = $&qdn"
    echo "qb2b_035_fc = $&qb2b"
    echo "vdum_exc_035_mv = $&exc_mv"
  end
  if $vc = 0.55
    echo "qpair_055_fc = $&qpair"
    echo "qup_055_fc = $&qup"
    echo "qdn_055_fc = $&qdn"
    echo "qb2b_055_fc = $&qb2b"
    echo "vdum_exc_055_mv = $&exc_mv"
    echo "isupply_avg_ua = $&isavg_ua"
    echo "isupply_idle_ua = $&isidle_ua"
  end
  if $vc = 0.75
    echo "qpair_075_fc = $&qpair"
    echo "qup_075_fc = $&qup"
    echo "qdn_075_fc = $&qdn"
    echo "qb2b_075_fc = $&qb2b"
    echo "vdum_exc_075_mv = $&exc_mv"
  end
  destroy all
end
.endc

.end
