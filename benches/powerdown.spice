* CLK low and every input but PD at level; each deck gives its own PD source
vclk_source clk_source 0 0
vce_source ce_source 0 {level * vdd}
vwe_source we_source 0 {level * vdd}
va3_source a3_source 0 {level * vdd}
va2_source a2_source 0 {level * vdd}
va1_source a1_source 0 {level * vdd}
va0_source a0_source 0 {level * vdd}
vd7_source d7_source 0 {level * vdd}
vd6_source d6_source 0 {level * vdd}
vd5_source d5_source 0 {level * vdd}
vd4_source d4_source 0 {level * vdd}
vd3_source d3_source 0 {level * vdd}
vd2_source d2_source 0 {level * vdd}
vd1_source d1_source 0 {level * vdd}
vd0_source d0_source 0 {level * vdd}

xdut clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 q7 q6 q5 q4 q3 q2 q1 q0 pd vdd vdda 0 tisram
xharness clk_source ce_source we_source a3_source a2_source a1_source a0_source
+ d7_source d6_source d5_source d4_source d3_source d2_source d1_source d0_source pd_source
+ clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 pd q7 q6 q5 q4 q3 q2 q1 q0 vbench 0 harness

* saved as cards, because reset drops the saves of a control block
.save i(vdd) i(vdda) v(vdda) v(xdut.vddp)
.save i(v.xharness.vsense_clk) i(v.xharness.vsense_ce) i(v.xharness.vsense_we) i(v.xharness.vsense_pd)
.save i(v.xharness.vsense_a3) i(v.xharness.vsense_a2) i(v.xharness.vsense_a1) i(v.xharness.vsense_a0)
.save i(v.xharness.vsense_d7) i(v.xharness.vsense_d6) i(v.xharness.vsense_d5) i(v.xharness.vsense_d4)
.save i(v.xharness.vsense_d3) i(v.xharness.vsense_d2) i(v.xharness.vsense_d1) i(v.xharness.vsense_d0)
