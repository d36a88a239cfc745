* vco_start -- ring start-up from the supply ramp, band code 4
* ============================================================================
* vco_start.sp  --  ring start-up from the supply ramp
* ============================================================================
.include cells/ilot_vco.spice

* supply ramp, 1 ns from zero
vsup  vsup  0 pwl(0 0 0.1n 0 1.1n {vdd})
rsup  vsup  vdd 1
ibias vdd   ibias pwl(0 0 0.1n 0 1.1n 20u)

* control voltage at the filter pin, held by the filter
vctl  vsrc  0 dc {vctrl}
rctl  vsrc  vctrl 1k
cctl  vctrl 0 3p

* band code 4 through 1 kOhm
rb2   vdd band2 1k
rb1   0   band1 1k
rb0   0   band0 1k

xvco  vdd 0 vctrl band2 band1 band0 out_p out_n ibias ilot_vco

* clock buffer input stand-in
xl1   vtl out_p vtl 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xl2   vtl out_n vtl 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
cl1   out_p 0 10f
cl2   out_n 0 10f
rtl   vdd vtl 20k
rtl2  vtl 0 20k

.option method=gear reltol=1e-4
.save v(out_p) v(out_n)
.control
set num_threads=1
tran 2p 30n
let vd = v(out_p)-v(out_n)
meas tran vmax max vd from=25n to=30n
meas tran vmin min vd from=25n to=30n
let amp = (vmax - vmin) / 2
set ampval = $&amp
linearize vd
let amp = $ampval
let t = time
let n = length(t)
let lim = 0.9*amp
let tstart = 999
let tlow = 0
let state = 0
let crossings = 0
let i = 1
while i < n-1
  if vd[i] > vd[i-1]
    if vd[i] >= vd[i+1]
      if vd[i] < lim
        let tlow = t[i]
        let tstart = 999
      else
        if tstart > 998
          let tstart = t[i]
        end
      end
    end
  end
  if t[i] >= 25n
    if vd[i] > 0.05
      if state < 0
        let crossings = crossings + 1
      end
      let state = 1
    end
    if vd[i] < -0.05
      if state > 0
        let crossings = crossings + 1
      end
      let state = -1
    end
  end
  let i = i + 1
end

* A latched ring holds a large static difference, so a start also needs
* at least three whole periods in the last 5 ns.
if amp < 0.1
  let tstart = 999
end
if crossings < 6
  let tstart = 999
end
let start_ns = (tstart-0.1n)*1e9
echo "amp_v = $&amp"
echo "tail_crossings = $&crossings"
echo "start_ns = $&start_ns"
.endc
.end
