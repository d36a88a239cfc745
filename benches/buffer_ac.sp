* buffer_ac  --  loop gain of the pump buffer
* ============================================================================
* buffer_ac.sp  --  ilot_cp_amp loop gain and phase margin
* ============================================================================

vsup   vdd   0     dc {vdd}
vin    inp   0     dc 0.55

* bias as the pump makes it: 20 uA into the reference diode, 10 uA out of
* the UP reference (a plain PMOS diode here)
ibn    vdd   nbias dc 20u
xmnb   nbias nbias 0     0    sg13_lv_nmos w=5u l=4u ng=1 m=4 ad=1.45p as=1.45p pd=10.58u ps=10.58u
ibp    pbias 0     dc 10u
xmpb   pbias pbias vdd   vdd  sg13_lv_pmos w=0.5u l=4u ng=1 m=100 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* loop broken between out and inn: DC closed through lbrk, AC driven via cinj
xamp   vdd   0     inp   inn   out   nbias pbias ilot_cp_amp
lbrk   out   inn   1k
cinj   inn   acin  1
vac    acin  0     dc 0 ac 1

* load of the dummy node: reservoir, both dummy switches on (idle pump) with
* 20 uA each from stand-ins for the cascoded UP source and DN sink, the
* cascode and switch junctions on np and ns, and the pump's wire load
xcres  out   0     cap_cmim w=55u l=55u
xmpd   out   0     nps   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmnd   out   vdd   nss   0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
iup    vdd   nps   dc 20u
idn    nss   0     dc 20u
cnps   nps   0     25f
cnss   nss   0     20f
cwout  out   0     5f

.control
set num_threads=1
let pmworst = 1000
let ugfworst = 1e12
foreach vc 0.35 0.45 0.55 0.65 0.75
  alter vin dc = $vc
  ac dec 40 1k 10g
  let tl = -v(out) / v(inn)
  let tmag = mag(tl)
  let tph = 180 / pi * cph(tl)
  meas ac ugf when tmag = 1 fall = 1
  meas ac phu find tph when tmag = 1 fall = 1
  meas ac a0 find tmag at = 1k
  let pm = 180 + phu
  let ugfm = ugf / 1e6
  let a0db = 20 * log10(a0)
  echo "vctrl $vc: ugf_mhz $&ugfm pm_deg $&pm dc_gain_db $&a0db"
  if pm < pmworst
    let pmworst = pm
  end
  if ugfm < ugfworst
    let ugfworst = ugfm
  end
end
echo "pm_deg = $&pmworst"
echo "ugf_mhz = $&ugfworst"
.endc

.end
