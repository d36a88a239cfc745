* cp_charge  --  pump charge per pulse and per Hogge transition, driven by the XORs
* ============================================================================
* cp_charge.sp  --  pump charge, switch handover and dummy node excursion
* ============================================================================

vsup   vdd   0     dc {vdd}
vsupx  vddx  0     dc {vdd}
ibias  vdd   ibias dc 20u

* ----------------------------------------------------------------------------
* Detector XORs
* ----------------------------------------------------------------------------

* tail bias as in ilot_pd
ibx    vddx  ibx   dc 20u
xmbx   ibx   ibx   0     0    sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xrbx   ibx   nbx   0     rppd w=1u l=7.5u
xcbx   nbx   0     cap_cmim w=20u l=20u

xup    vddx  0     uap   uan   ubp   ubn   up_p  up_n  nbx  cml_xor
xdn    vddx  0     dap   dan   dbp   dbn   dn_p  dn_n  nbx  cml_xor

* XOR outputs: 3 fF inside the detector and 10 fF of wire to the pump
cwup   up_p  0     13f
cwun   up_n  0     13f
cwdp   dn_p  0     13f
cwdn   dn_n  0     13f

* ----------------------------------------------------------------------------
* XOR inputs
* ----------------------------------------------------------------------------
* Each source gives the drop below VDD with 30 ps edges, through 1.67 kOhm
* as from a CML latch.  The upper inputs (Dd for UP, Q1 for DN) swing 0 to
* 0.3 V below VDD and start a pulse, the lower inputs (shifted Q1 for UP,
* shifted Q2 for DN) swing 0.1 to 0.4 V below VDD and end it.
*
* Schedule, start and XOR width in ns:
*   isolated transition     UP 2.0 (0.4), DN 2.4 (0.4)
*   UP alone                5.0 (0.4), 7.0 (0.05), 9.0 (0.1), 11.0 (0.2), 13.0 (0.3)
*   DN alone                15.0 (0.4), 17.0 (0.05), 19.0 (0.1), 21.0 (0.2), 23.0 (0.3)
*   long pulses             UP 25.0 (1.5), DN 28.0 (1.5)
*   1010 run at lock        eight transitions from 31.0, UP 0.4 then DN 0.4
*   transition off lock     UP 39.0 (0.25), DN 39.25 (0.4)
*   1010 run off lock       eight transitions from 41.0, UP 0.25 then DN 0.4

vuap   vddx  suap  pwl(
+ 0.000n 0.3 1.985n 0.3 2.015n 0 4.985n 0 5.015n 0.3 6.985n 0.3 7.015n 0
+ 8.985n 0 9.015n 0.3 10.985n 0.3 11.015n 0 12.985n 0 13.015n 0.3 24.985n 0.3
+ 25.015n 0 30.985n 0 31.015n 0.3 31.785n 0.3 31.815n 0 32.585n 0 32.615n 0.3
+ 33.385n 0.3 33.415n 0 34.185n 0 34.215n 0.3 34.985n 0.3 35.015n 0 35.785n 0
+ 35.815n 0.3 36.585n 0.3 36.615n 0 38.985n 0 39.015n 0.3 40.985n 0.3
+ 41.015n 0 41.785n 0 41.815n 0.3 42.585n 0.3 42.615n 0 43.385n 0 43.415n 0.3
+ 44.185n 0.3 44.215n 0 44.985n 0 45.015n 0.3 45.785n 0.3 45.815n 0 46.585n 0
+ 46.615n 0.3 )
vuan   vddx  suan  pwl(
+ 0.000n 0 1.985n 0 2.015n 0.3 4.985n 0.3 5.015n 0 6.985n 0 7.015n 0.3
+ 8.985n 0.3 9.015n 0 10.985n 0 11.015n 0.3 12.985n 0.3 13.015n 0 24.985n 0
+ 25.015n 0.3 30.985n 0.3 31.015n 0 31.785n 0 31.815n 0.3 32.585n 0.3
+ 32.615n 0 33.385n 0 33.415n 0.3 34.185n 0.3 34.215n 0 34.985n 0 35.015n 0.3
+ 35.785n 0.3 35.815n 0 36.585n 0 36.615n 0.3 38.985n 0.3 39.015n 0 40.985n 0
+ 41.015n 0.3 41.785n 0.3 41.815n 0 42.585n 0 42.615n 0.3 43.385n 0.3
+ 43.415n 0 44.185n 0 44.215n 0.3 44.985n 0.3 45.015n 0 45.785n 0 45.815n 0.3
+ 46.585n 0.3 46.615n 0 )
vubp   vddx  subp  pwl(
+ 0.000n 0.4 2.385n 0.4 2.415n 0.1 5.385n 0.1 5.415n 0.4 7.035n 0.4 7.065n 0.1
+ 9.085n 0.1 9.115n 0.4 11.185n 0.4 11.215n 0.1 13.285n 0.1 13.315n 0.4
+ 26.485n 0.4 26.515n 0.1 31.385n 0.1 31.415n 0.4 32.185n 0.4 32.215n 0.1
+ 32.985n 0.1 33.015n 0.4 33.785n 0.4 33.815n 0.1 34.585n 0.1 34.615n 0.4
+ 35.385n 0.4 35.415n 0.1 36.185n 0.1 36.215n 0.4 36.985n 0.4 37.015n 0.1
+ 39.235n 0.1 39.265n 0.4 41.235n 0.4 41.265n 0.1 42.035n 0.1 42.065n 0.4
+ 42.835n 0.4 42.865n 0.1 43.635n 0.1 43.665n 0.4 44.435n 0.4 44.465n 0.1
+ 45.235n 0.1 45.265n 0.4 46.035n 0.4 46.065n 0.1 46.835n 0.1 46.865n 0.4 )
vubn   vddx  subn  pwl(
+ 0.000n 0.1 2.385n 0.1 2.415n 0.4 5.385n 0.4 5.415n 0.1 7.035n 0.1 7.065n 0.4
+ 9.085n 0.4 9.115n 0.1 11.185n 0.1 11.215n 0.4 13.285n 0.4 13.315n 0.1
+ 26.485n 0.1 26.515n 0.4 31.385n 0.4 31.415n 0.1 32.185n 0.1 32.215n 0.4
+ 32.985n 0.4 33.015n 0.1 33.785n 0.1 33.815n 0.4 34.585n 0.4 34.615n 0.1
+ 35.385n 0.1 35.415n 0.4 36.185n 0.4 36.215n 0.1 36.985n 0.1 37.015n 0.4
+ 39.235n 0.4 39.265n 0.1 41.235n 0.1 41.265n 0.4 42.035n 0.4 42.065n 0.1
+ 42.835n 0.1 42.865n 0.4 43.635n 0.4 43.665n 0.1 44.435n 0.1 44.465n 0.4
+ 45.235n 0.4 45.265n 0.1 46.035n 0.1 46.065n 0.4 46.835n 0.4 46.865n 0.1 )
vdap   vddx  sdap  pwl(
+ 0.000n 0.3 2.385n 0.3 2.415n 0 14.985n 0 15.015n 0.3 16.985n 0.3 17.015n 0
+ 18.985n 0 19.015n 0.3 20.985n 0.3 21.015n 0 22.985n 0 23.015n 0.3
+ 27.985n 0.3 28.015n 0 31.385n 0 31.415n 0.3 32.185n 0.3 32.215n 0 32.985n 0
+ 33.015n 0.3 33.785n 0.3 33.815n 0 34.585n 0 34.615n 0.3 35.385n 0.3
+ 35.415n 0 36.185n 0 36.215n 0.3 36.985n 0.3 37.015n 0 39.235n 0 39.265n 0.3
+ 41.235n 0.3 41.265n 0 42.035n 0 42.065n 0.3 42.835n 0.3 42.865n 0 43.635n 0
+ 43.665n 0.3 44.435n 0.3 44.465n 0 45.235n 0 45.265n 0.3 46.035n 0.3
+ 46.065n 0 46.835n 0 46.865n 0.3 )
vdan   vddx  sdan  pwl(
+ 0.000n 0 2.385n 0 2.415n 0.3 14.985n 0.3 15.015n 0 16.985n 0 17.015n 0.3
+ 18.985n 0.3 19.015n 0 20.985n 0 21.015n 0.3 22.985n 0.3 23.015n 0 27.985n 0
+ 28.015n 0.3 31.385n 0.3 31.415n 0 32.185n 0 32.215n 0.3 32.985n 0.3
+ 33.015n 0 33.785n 0 33.815n 0.3 34.585n 0.3 34.615n 0 35.385n 0 35.415n 0.3
+ 36.185n 0.3 36.215n 0 36.985n 0 37.015n 0.3 39.235n 0.3 39.265n 0 41.235n 0
+ 41.265n 0.3 42.035n 0.3 42.065n 0 42.835n 0 42.865n 0.3 43.635n 0.3
+ 43.665n 0 44.435n 0 44.465n 0.3 45.235n 0.3 45.265n 0 46.035n 0 46.065n 0.3
+ 46.835n 0.3 46.865n 0 )
vdbp   vddx  sdbp  pwl(
+ 0.000n 0.4 2.785n 0.4 2.815n 0.1 15.385n 0.1 15.415n 0.4 17.035n 0.4
+ 17.065n 0.1 19.085n 0.1 19.115n 0.4 21.185n 0.4 21.215n 0.1 23.285n 0.1
+ 23.315n 0.4 29.485n 0.4 29.515n 0.1 31.785n 0.1 31.815n 0.4 32.585n 0.4
+ 32.615n 0.1 33.385n 0.1 33.415n 0.4 34.185n 0.4 34.215n 0.1 34.985n 0.1
+ 35.015n 0.4 35.785n 0.4 35.815n 0.1 36.585n 0.1 36.615n 0.4 37.385n 0.4
+ 37.415n 0.1 39.635n 0.1 39.665n 0.4 41.635n 0.4 41.665n 0.1 42.435n 0.1
+ 42.465n 0.4 43.235n 0.4 43.265n 0.1 44.035n 0.1 44.065n 0.4 44.835n 0.4
+ 44.865n 0.1 45.635n 0.1 45.665n 0.4 46.435n 0.4 46.465n 0.1 47.235n 0.1
+ 47.265n 0.4 )
vdbn   vddx  sdbn  pwl(
+ 0.000n 0.1 2.785n 0.1 2.815n 0.4 15.385n 0.4 15.415n 0.1 17.035n 0.1
+ 17.065n 0.4 19.085n 0.4 19.115n 0.1 21.185n 0.1 21.215n 0.4 23.285n 0.4
+ 23.315n 0.1 29.485n 0.1 29.515n 0.4 31.785n 0.4 31.815n 0.1 32.585n 0.1
+ 32.615n 0.4 33.385n 0.4 33.415n 0.1 34.185n 0.1 34.215n 0.4 34.985n 0.4
+ 35.015n 0.1 35.785n 0.1 35.815n 0.4 36.585n 0.4 36.615n 0.1 37.385n 0.1
+ 37.415n 0.4 39.635n 0.4 39.665n 0.1 41.635n 0.1 41.665n 0.4 42.435n 0.4
+ 42.465n 0.1 43.235n 0.1 43.265n 0.4 44.035n 0.4 44.065n 0.1 44.835n 0.1
+ 44.865n 0.4 45.635n 0.4 45.665n 0.1 46.435n 0.1 46.465n 0.4 47.235n 0.4
+ 47.265n 0.1 )


ruap   suap  uap   1.67k
ruan   suan  uan   1.67k
rubp   subp  ubp   1.67k
rubn   subn  ubn   1.67k
rdap   sdap  dap   1.67k
rdan   sdan  dan   1.67k
rdbp   sdbp  dbp   1.67k
rdbn   sdbn  dbn   1.67k
cuap   uap   0     4f
cuan   uan   0     4f
cubp   ubp   0     4f
cubn   ubn   0     4f
cdap   dap   0     4f
cdan   dan   0     4f
cdbp   dbp   0     4f
cdbn   dbn   0     4f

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

xcp    vdd   0     up_p  up_n  dn_p  dn_n  bal4  bal3  bal2  bal1  bal0  vctrl ibias ilot_cp

.option method=gear reltol=1e-4
.save i(vctl) i(vsup) up_p up_n dn_p dn_n xcp.vdum xcp.np xcp.ns
.save ibias xcp.pbias xcp.vcp xcp.vcn xcp.gupo xcp.gupd xcp.gdno xcp.gdnd

.control
set num_threads=1

* ----------------------------------------------------------------------------
* One transient per VCTRL, plots tran1 to tran3
* ----------------------------------------------------------------------------
foreach vc 0.35 0.55 0.75
  if $vc = 0.35
    set tag = "035"
  end
  if $vc = 0.55
    set tag = "055"
  end
  if $vc = 0.75
    set tag = "075"
  end
  alter vctl dc = $vc
  tran 2p 49n 0 5p

  let iin = i(vctl)
  let qin = integ(iin)
  let vxu = v(up_p) - v(up_n)
  let vxd = v(dn_p) - v(dn_n)
  let vnp = v(xcp.np)
  let vns = v(xcp.ns)
  meas tran ibase avg iin from=1.5n to=1.9n

  * pump currents from the long pulses
  meas tran iup avg iin from=25.8n to=26.4n
  meas tran idnn avg iin from=28.8n to=29.4n
  let idn = -idnn

  * pulse widths at the XOR outputs and charge per pulse
  compose su values 5n 7n 9n 11n 13n
  compose sd values 15n 17n 19n 21n 23n
  compose sw values 0.4n 0.05n 0.1n 0.2n 0.3n
  let wu = vector(5)
  let qu = vector(5)
  let wd = vector(5)
  let qd = vector(5)
  let tru = vector(5)
  let tfu = vector(5)
  let trd = vector(5)
  let tfd = vector(5)
  foreach k 0 1 2 3 4
    let ta = su[$k] - 0.1n
    let tb = su[$k] + 0.3n
    meas tran txr when vxu=0 rise=1 from=$&ta to=$&tb
    let ta = txr + 0.01n
    let tb = su[$k] + sw[$k] + 0.3n
    meas tran txf when vxu=0 fall=1 from=$&ta to=$&tb
    let tru[$k] = txr
    let tfu[$k] = txf
    let wu[$k] = txf - txr
    let ta = su[$k] - 0.2n
    let tb = su[$k] + sw[$k] + 1.2n
    meas tran qa find qin at=$&ta
    meas tran qb find qin at=$&tb
    let qu[$k] = qb - qa - ibase * (tb - ta)

    let ta = sd[$k] - 0.1n
    let tb = sd[$k] + 0.3n
    meas tran txr when vxd=0 rise=1 from=$&ta to=$&tb
    let ta = txr + 0.01n
    let tb = sd[$k] + sw[$k] + 0.3n
    meas tran txf when vxd=0 fall=1 from=$&ta to=$&tb
    let trd[$k] = txr
    let tfd[$k] = txf
    let wd[$k] = txf - txr
    let ta = sd[$k] - 0.2n
    let tb = sd[$k] + sw[$k] + 1.2n
    meas tran qa find qin at=$&ta
    meas tran qb find qin at=$&tb
    let qd[$k] = -(qb - qa - ibase * (tb - ta))
  end

  * straight-line fit of charge against width, 50 to 400 ps
  let mw = mean(wu)
  let mq = mean(qu)
  let slu = (mean(wu * qu) - mw * mq) / (mean(wu * wu) - mw * mw)
  let ofu = (mw - mq / slu) * 1e12
  let rsu = vecmax(abs(qu - slu * (wu - ofu * 1e-12))) / (iup * 0.4n) * 100
  let rtu = slu / iup
  let mw = mean(wd)
  let mq = mean(qd)
  let sld = (mean(wd * qd) - mw * mq) / (mean(wd * wd) - mw * mw)
  let ofd = (mw - mq / sld) * 1e12
  let rsd = vecmax(abs(qd - sld * (wd - ofd * 1e-12))) / (idn * 0.4n) * 100
  let rtd = sld / idn
  let gap = abs(ofu - ofd)
  let rsw = rsu
  if rsd > rsw
    let rsw = rsd
  end

  * idle switch: current deficit over the second half of a 400 ps pulse,
  * isolated and at the fourth and eighth pulse of the 1010 run
  compose lu values 4.9n 33.3n 36.5n
  compose ld values 14.9n 33.7n 36.9n
  let lku = vector(3)
  let lkd = vector(3)
  let ihu = iup / 2
  let ihd = -idn / 2
  foreach k 0 1 2
    let ta = lu[$k]
    let tb = lu[$k] + 0.7n
    meas tran ton when iin=$&ihu rise=1 from=$&ta to=$&tb
    let ta = ton + 0.2n
    let tb = ton + 0.35n
    meas tran ipl avg iin from=$&ta to=$&tb
    let lku[$k] = (iup - ipl) / iup * 100
    let ta = ld[$k]
    let tb = ld[$k] + 0.7n
    meas tran ton when iin=$&ihd fall=1 from=$&ta to=$&tb
    let ta = ton + 0.2n
    let tb = ton + 0.35n
    meas tran ipl avg iin from=$&ta to=$&tb
    let lkd[$k] = (idn + ipl) / idn * 100
  end
  let lk = vecmax(abs(lku))
  if vecmax(abs(lkd)) > lk
    let lk = vecmax(abs(lkd))
  end

  * source node movement over 320 ps from each edge, isolated 400 ps pulse
  * and fourth pulse of the 1010 run
  meas tran txr when vxu=0 rise=1 from=33.3n to=33.7n
  meas tran txf when vxu=0 fall=1 from=33.7n to=34.1n
  let eu = vector(4)
  let eu[0] = tru[0]
  let eu[1] = tfu[0]
  let eu[2] = txr
  let eu[3] = txf
  meas tran txr when vxd=0 rise=1 from=33.7n to=34.1n
  meas tran txf when vxd=0 fall=1 from=34.1n to=34.5n
  let ed = vector(4)
  let ed[0] = trd[0]
  let ed[1] = tfd[0]
  let ed[2] = txr
  let ed[3] = txf
  let stu = vector(4)
  let std = vector(4)
  foreach k 0 1 2 3
    let ta = eu[$k] - 0.02n
    let tb = eu[$k] + 0.3n
    meas tran vhi max vnp from=$&ta to=$&tb
    meas tran vlo min vnp from=$&ta to=$&tb
    let stu[$k] = (vhi - vlo) * 1000
    let ta = ed[$k] - 0.02n
    let tb = ed[$k] + 0.3n
    meas tran vhi max vns from=$&ta to=$&tb
    meas tran vlo min vns from=$&ta to=$&tb
    let std[$k] = (vhi - vlo) * 1000
  end
  let spu = vecmax(stu)
  let spd = vecmax(std)

  * Gate crossing of each pair and its delay from the XOR crossing, at the
  * isolated 400 ps pulse and the fourth pulse of the 1010 run, each edge.
  * The PMOS pair must cross low and the NMOS pair high.  The window takes
  * the first crossing within 0.6 ns, which is this edge's while the drive's
  * delay stays under 0.4 ns.
  let vgu = v(xcp.gupo) - v(xcp.gupd)
  let vgd = v(xcp.gdno) - v(xcp.gdnd)
  let cxu = vector(4)
  let cxd = vector(4)
  let dlu = vector(4)
  let dld = vector(4)
  foreach k 0 1 2 3
    let ta = eu[$k]
    let tb = eu[$k] + 0.6n
    meas tran tc when vgu=0 cross=1 from=$&ta to=$&tb
    meas tran vc find v(xcp.gupo) at=$&tc
    let cxu[$k] = vc
    let dlu[$k] = (tc - eu[$k]) * 1e12
    let ta = ed[$k]
    let tb = ed[$k] + 0.6n
    meas tran tc when vgd=0 cross=1 from=$&ta to=$&tb
    meas tran vc find v(xcp.gdno) at=$&tc
    let cxd[$k] = vc
    let dld[$k] = (tc - ed[$k]) * 1e12
  end
  let cxup = vecmax(cxu)
  let cxdn = vecmin(cxd)
  let dlmax = vecmax(dlu)
  if vecmax(dld) > dlmax
    let dlmax = vecmax(dld)
  end
  let dlgap = abs(mean(dlu) - mean(dld))

  * bias lines against their level before the 1010 run: the largest
  * excursion over it, glitches included, and the shift of their mean over
  * its last two periods
  let mvb = vector(4)
  let shb = vector(4)
  let kb = 0
  foreach node ibias xcp.pbias xcp.vcp xcp.vcn
    let vb = v($node)
    meas tran vref find vb at=30.9n
    meas tran vhi max vb from=31n to=38n
    meas tran vlo min vb from=31n to=38n
    meas tran vmid avg vb from=34.2n to=37.4n
    let mvb[kb] = vhi - vref
    if vref - vlo > mvb[kb]
      let mvb[kb] = vref - vlo
    end
    let mvb[kb] = mvb[kb] * 1e6
    let shb[kb] = abs(vmid - vref) * 1e6
    let kb = kb + 1
  end
  let mvbias = vecmax(mvb)
  let shbias = vecmax(shb)

  * Hogge transitions: isolated against inside a 1010 run, at lock
  * (UP 400 ps) and off lock (UP 250 ps), four run periods in steady state
  meas tran qa find qin at=1.8n
  meas tran qb find qin at=4.6n
  let qpair = qb - qa - ibase * 2.8n
  meas tran qa find qin at=32.55n
  meas tran qb find qin at=35.75n
  let qrun = (qb - qa - ibase * 3.2n) / 4
  meas tran qa find qin at=38.8n
  meas tran qb find qin at=40.9n
  let qpoff = qb - qa - ibase * 2.1n
  meas tran qa find qin at=42.55n
  meas tran qb find qin at=45.75n
  let qroff = (qb - qa - ibase * 3.2n) / 4
  let rrl = abs(qrun - qpair) / qu[0] * 100
  let rro = abs(qroff - qpoff) / qu[0] * 100
  let rr = rrl
  if rro > rr
    let rr = rro
  end
  meas tran txr when vxu=0 rise=1 from=38.9n to=39.3n
  meas tran txf when vxu=0 fall=1 from=39.1n to=39.5n
  let sph = (qpair - qpoff) / (wu[0] - (txf - txr)) / iup

  * dummy node
  let vd = v(xcp.vdum)
  meas tran vdidle find vd at=1.9n
  meas tran vdmax max vd from=1.9n to=49n
  meas tran vdmin min vd from=1.9n to=49n
  let exc = vdmax - vdidle
  if vdidle - vdmin > exc
    let exc = vdidle - vdmin
  end
  let exc_mv = exc * 1000
  let offs_mv = (vdidle - $vc) * 1000

  * pump supply, idle and over the sequence
  let isup = -i(vsup)
  meas tran isidle avg isup from=1.5n to=1.9n
  meas tran isavg avg isup from=1.9n to=49n
  let isavg_ua = isavg * 1e6
  let isidle_ua = isidle * 1e6

  let qpair_fc = qpair * 1e15
  let qup_fc = qu[0] * 1e15
  let qdn_fc = -qd[0] * 1e15
  let qb2b_fc = qrun * 1e15
  let iup_ua = iup * 1e6
  let idn_ua = idn * 1e6
  echo "vctrl $vc: iup_ua $&iup_ua idn_ua $&idn_ua qpair_fc $&qpair_fc qup_fc $&qup_fc qdn_fc $&qdn_fc qb2b_fc $&qb2b_fc"
  echo "vctrl $vc: offset_up_ps $&ofu offset_dn_ps $&ofd slope_up $&rtu slope_dn $&rtd phase_slope $&sph fit_residual_pct $&rsw"
  echo "vctrl $vc: leak_up_pct $&lku leak_dn_pct $&lkd"
  echo "vctrl $vc: np_step_mv $&stu ns_step_mv $&std run_lock_pct $&rrl run_off_pct $&rro"
  echo "vctrl $vc: up_cross_v $&cxu dn_cross_v $&cxd"
  echo "vctrl $vc: up_delay_ps $&dlu dn_delay_ps $&dld"
  echo "vctrl $vc: bias_move_uv ibias pbias vcp vcn $&mvb"
  echo "vctrl $vc: bias_shift_uv ibias pbias vcp vcn $&shb"
  echo "vctrl $vc: vdum_exc_mv $&exc_mv vdum_offset_mv $&offs_mv isupply_avg_ua $&isavg_ua isupply_idle_ua $&isidle_ua"
  echo "qpair_{$tag}_fc = $&qpair_fc"
  echo "qup_{$tag}_fc = $&qup_fc"
  echo "qdn_{$tag}_fc = $&qdn_fc"
  echo "qb2b_{$tag}_fc = $&qb2b_fc"
  echo "vdum_exc_{$tag}_mv = $&exc_mv"
  echo "q_offset_up_{$tag}_ps = $&ofu"
  echo "q_offset_dn_{$tag}_ps = $&ofd"
  echo "vs_up_step_{$tag}_mv = $&spu"
  echo "vs_dn_step_{$tag}_mv = $&spd"
end

* ----------------------------------------------------------------------------
* Worst over VCTRL
* ----------------------------------------------------------------------------
let across = vector(3)
foreach name lk spu spd gap rsw rr cxup mvbias shbias dlmax dlgap
  let across[0] = tran1.{$name}
  let across[1] = tran2.{$name}
  let across[2] = tran3.{$name}
  let w_{$name} = vecmax(across)
end
let sl = vector(6)
let sl[0] = tran1.rtu
let sl[1] = tran2.rtu
let sl[2] = tran3.rtu
let sl[3] = tran1.rtd
let sl[4] = tran2.rtd
let sl[5] = tran3.rtd
let slmin = vecmin(sl)
let slmax = vecmax(sl)
let leak = w_lk
let vsu = w_spu
let vsd = w_spd
let gapw = w_gap
let rsw = w_rsw
let rrw = w_rr
let ofu = tran2.ofu
let ofd = tran2.ofd
let isavg_ua = tran2.isavg_ua
let isidle_ua = tran2.isidle_ua
echo "idle_leak_pct = $&leak"
echo "vs_up_step_mv = $&vsu"
echo "vs_dn_step_mv = $&vsd"
echo "q_offset_up_ps = $&ofu"
echo "q_offset_dn_ps = $&ofd"
echo "q_offset_gap_ps = $&gapw"
echo "q_fit_residual_pct = $&rsw"
echo "q_slope_min_ratio = $&slmin"
echo "q_slope_max_ratio = $&slmax"
echo "run1010_ratio_pct = $&rrw"
let across[0] = tran1.cxdn
let across[1] = tran2.cxdn
let across[2] = tran3.cxdn
let cxdmin = vecmin(across)
let cxumax = w_cxup
let mvbias = w_mvbias
echo "up_cross_max_v = $&cxumax"
echo "dn_cross_min_v = $&cxdmin"
echo "bias_move_max_uv = $&mvbias"
let shbias = w_shbias
echo "bias_shift_max_uv = $&shbias"
let dlmax = w_dlmax
let dlgap = w_dlgap
echo "drive_delay_max_ps = $&dlmax"
echo "drive_delay_gap_ps = $&dlgap"
echo "isupply_avg_ua = $&isavg_ua"
echo "isupply_idle_ua = $&isidle_ua"
rusage time
.endc

.end
