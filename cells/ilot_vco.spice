* ============================================================================
* ilot_vco.spice  --  four-stage ring VCO with V-to-I
* ============================================================================
.subckt ilot_vco vdd vss vctrl band2 band1 band0 out_p out_n ibias

xvi  vdd vss vctrl band2 band1 band0 ntail nlat ibias ilot_vi

* ring, one inversion by the crossed return
xs1  vdd vss out_p out_n s1_p s1_n ntail nlat vco_stage
xs2  vdd vss s1_p  s1_n  s2_p s2_n ntail nlat vco_stage
xs3  vdd vss s2_p  s2_n  s3_p s3_n ntail nlat vco_stage
xs4  vdd vss s3_p  s3_n  out_n out_p ntail nlat vco_stage

* wire loads
cw1  ntail vss 10f
cw2  nlat  vss 10f
cw3  s1_p  vss 2f
cw4  s1_n  vss 2f
cw5  s2_p  vss 2f
cw6  s2_n  vss 2f
cw7  s3_p  vss 2f
cw8  s3_n  vss 2f
cw9  out_p vss 3f
cw10 out_n vss 3f
.ends ilot_vco
