* ============================================================================
* vco_stage.spice  --  ring VCO delay stage with steered hysteresis
* ============================================================================
.subckt vco_stage vdd vss in_p in_n out_p out_n ntail nlat

* input pair
xm1  out_n in_p  tail  vss sg13_lv_nmos w=24u l=0.3u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u  ; L 0.3u lowers Vt by 0.1 V, wide for low Vgs: tail headroom at ss_cold
xm2  out_p in_n  tail  vss sg13_lv_nmos w=24u l=0.3u ng=1 ad=6.96p as=6.96p pd=48.58u ps=48.58u  ; as xm1

* hysteresis pair
* Its tail takes what the control current leaves of the fixed total, so the
* swing stays constant while the delay tunes.
xm3  out_n out_p latch vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; small: slows the stage, too weak to latch the ring at the lowest band
xm4  out_p out_n latch vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; as xm3

* loads
xr1  vdd   out_n vss rppd w=1u l=2.6u  ; about 750 Ohm: 0.33 V swing at 0.45 mA, high level at VDD
xr2  vdd   out_p vss rppd w=1u l=2.6u  ; as xr1
xm5  out_n out_p vdd   vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; small gain boost near the crossing, off at full swing
xm6  out_p out_n vdd   vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; as xm5
xc1  out_n vss   cap_cmim w=3.9u l=3.9u  ; about 23 fF: 100 ps stage delay at VCTRL 0.55 V
xc2  out_p vss   cap_cmim w=3.9u l=3.9u  ; as xc1

* tails
xm7  tail  ntail vss   vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u  ; 10x the V-to-I diode, wide for low Vdsat at VCTRL 0.75 V
xm8  latch nlat  vss   vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=5.8p as=5.8p pd=40.58u ps=40.58u  ; as xm7

* wire loads
cw1  out_p vss 3f
cw2  out_n vss 3f
cw3  tail  vss 2f
cw4  latch vss 2f
.ends vco_stage
