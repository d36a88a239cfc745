* preset_hold  --  pump bias lines and filter after power-up, VCTRL preset
* ============================================================================
* preset_hold.sp  --  slow lines of the core after a supply ramp
* ============================================================================
.include cells/ilot_pd.spice
.include cells/ilot_front.spice

* supply through the package and reference, 1 ns ramps from zero
vsup  vsupply 0 dc {vdd} pwl(0 0 0.1n 0 1.1n {vdd})
rsup  vsupply vdd 0.5
iref  vdd iref dc 20u pwl(0 0 0.1n 0 1.1n 20u)

* core without its ring, whose input diode loads the bias
xfront vdd 0 din_p din_n vck_p vck_n rdata_p rdata_n rclk_p rclk_n iref vctrl ib_vco
+      bal4 bal3 bal2 bal1 bal0 ilot_front
xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xlf   vctrl 0 ilot_lf
cpin  vctrl 0 4p

* idle data, 50 Ohm per side
vdinp sdp 0 dc {vdd-0.3} pwl(0 0 0.1n 0 1.1n {vdd-0.3})
vdinn sdn 0 dc {vdd} pwl(0 0 0.1n 0 1.1n {vdd})
rdinp sdp din_p 50
rdinn sdn din_n 50
cdinp din_p 0 50f
cdinn din_n 0 50f

* Clock held at the ring's levels.  The bias lines do not follow the clock,
* and a running one would hold the step near 10 ps for microseconds.
vckp  sckp 0 dc {vdd-0.05} pwl(0 0 0.1n 0 1.1n {vdd-0.05})
vckn  sckn 0 dc {vdd-0.35} pwl(0 0 0.1n 0 1.1n {vdd-0.35})
rckp  sckp vck_p 400
rckn  sckn vck_n 400

* output loads, a CML input and 50 fF a side
ilb   vdd lbias dc 20u pwl(0 0 0.1n 0 1.1n 20u)
xlbd  lbias lbias 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xlrd  vdd 0 rdata_p rdata_n lrd_p lrd_n lbias cml_buf
xlrc  vdd 0 rclk_p rclk_n lrc_p lrc_n lbias cml_buf
clrd1 rdata_p 0 50f
clrd2 rdata_n 0 50f
clrc1 rclk_p 0 50f
clrc2 rclk_n 0 50f

* balance code 16 through 1 kOhm
rbal4 bal4 vdd 1k
rbal3 bal3 0 1k
rbal2 bal2 0 1k
rbal1 bal1 0 1k
rbal0 bal0 0 1k

* preset through the tester line
vforce force 0 dc {vctrl} pwl(0 0 0.1n 0 1.1n {vctrl})
rforce force vctrl 20

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* ----------------------------------------------------------------------------
* Operating point, where the loop bench starts
* ----------------------------------------------------------------------------
op
let op_ibias = v(xfront.ib_cp)
let op_pbias = v(xfront.xcp.pbias)
let op_vcp   = v(xfront.xcp.vcp)
let op_vcn   = v(xfront.xcp.vcn)
let op_nbdrv = v(xfront.xcp.nbdrv)
let op_vdum  = v(xfront.xcp.vdum)
let op_nz    = v(xlf.nz)
echo "op_ibias_v = $&op_ibias"
echo "op_pbias_v = $&op_pbias"
echo "op_vcp_v = $&op_vcp"
echo "op_vcn_v = $&op_vcn"
echo "op_nbdrv_v = $&op_nbdrv"
echo "op_vdum_v = $&op_vdum"
echo "op_nz_v = $&op_nz"
set op_ibias = "$&op_ibias"
set op_pbias = "$&op_pbias"
set op_vcp   = "$&op_vcp"
set op_vcn   = "$&op_vcn"
set op_nbdrv = "$&op_nbdrv"
set op_vdum  = "$&op_vdum"
set op_nz    = "$&op_nz"

* ----------------------------------------------------------------------------
* Start from the supply ramp
* ----------------------------------------------------------------------------
* Each line is written as its distance from the operating point, for
* preset_hold.py.
save xfront.ib_cp xfront.xcp.pbias xfront.xcp.vcp xfront.xcp.vcn xfront.xcp.nbdrv xfront.xcp.vdum xlf.nz
tran 1n 12u 0 2n
let ibias = v(xfront.ib_cp) - $op_ibias
let pbias = v(xfront.xcp.pbias) - $op_pbias
let vcp   = v(xfront.xcp.vcp) - $op_vcp
let vcn   = v(xfront.xcp.vcn) - $op_vcn
let nbdrv = v(xfront.xcp.nbdrv) - $op_nbdrv
let vdum  = v(xfront.xcp.vdum) - $op_vdum
let nz    = v(xlf.nz) - $op_nz
wrdata preset_hold.txt ibias pbias vcp vcn nbdrv vdum nz
.endc
.end
