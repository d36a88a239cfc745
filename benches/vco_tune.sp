* vco_tune -- ring frequency against VCTRL for one band code
* ============================================================================
* vco_tune.sp  --  ring frequency and gain against VCTRL
* ============================================================================
.param band=4
.include cells/ilot_vco.spice

* supply and bias
vdd   vdd   0 dc {vdd}
ibias vdd   ibias dc 20u

* control voltage through the filter pin stand-in
vctl  vsrc  0 dc 0.55
rctl  vsrc  vctrl 1k
cctl  vctrl 0 3p

* band code through 1 kOhm
vb2   b2s 0 dc {vdd*floor(band/4)}
vb1   b1s 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
vb0   b0s 0 dc {vdd*(band-2*floor(band/2))}
rb2   b2s band2 1k
rb1   b1s band1 1k
rb0   b0s band0 1k

xvco  vdd 0 vctrl band2 band1 band0 out_p out_n ibias ilot_vco

* clock buffer input stand-in
xl1   vtl out_p vtl 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xl2   vtl out_n vtl 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
cl1   out_p 0 10f
cl2   out_n 0 10f
vtl   vtl   0 dc 0.45

* start kick, once after the operating point
ikick out_p 0 pulse(0 200u 0.1n 20p 20p 100p)

.option method=gear reltol=1e-4
.save v(out_p) v(out_n) i(vdd)
.control
set num_threads=1
let fl = vector(9)
let k = 0
foreach vc 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75
  alter vctl dc = $vc
  tran 2p 16n
  meas tran t1 when v(out_p)=v(out_n) rise=1 td=5n
  meas tran t2 when v(out_p)=v(out_n) rise=7 td=5n
  let f = 6/(t2-t1)/1e9
  let fl[k] = f
  let mv = $vc*1000
  echo "f_ghz_$&mv = $&f"
  if k = 4
    meas tran idd avg i(vdd) from=t1 to=t2
    meas tran vhi max v(out_p) from=t1 to=t2
    meas tran vlo min v(out_p) from=t1 to=t2
    let idd_ma = -idd*1000
    let swing = vhi-vlo
    let vcm = (vhi+vlo)/2
    echo "idd_ma = $&idd_ma"
    echo "vout_high = $&vhi"
    echo "swing_v = $&swing"
    echo "vcm_v = $&vcm"
  end
  let t1 = 0
  let t2 = 0
  let k = k + 1
end
let kvco = (fl[5]-fl[3])/0.1
let kmin = (fl[1]-fl[0])/0.05
let j = 1
while j < 8
  let kk = (fl[j+1]-fl[j])/0.05
  if kk < kmin
    let kmin = kk
  end
  let j = j + 1
end
echo "kvco_ghz_per_v = $&kvco"
echo "kvco_min_ghz_per_v = $&kmin"
.endc
.end
