* CLK low and every input but PD and RET at level until inputs_fall, then low; each deck gives its own
* PD and RET sources
vclk_source clk_source 0 0
vce_source ce_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vwe_source we_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
va3_source a3_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
va2_source a2_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
va1_source a1_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
va0_source a0_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd7_source d7_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd6_source d6_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd5_source d5_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd4_source d4_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd3_source d3_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd2_source d2_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd1_source d1_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)
vd0_source d0_source 0 pwl(0 {level * vdd} {inputs_fall} {level * vdd} {inputs_fall + 100p} 0)

.include dut.spice

* saved as cards, because reset drops the saves of a control block
.save i(vdd) i(vdda) v(vdda) v(xdut.vddp) v(xdut.vssa)
.save i(v.xharness.vsense_clk) i(v.xharness.vsense_ce) i(v.xharness.vsense_we) i(v.xharness.vsense_pd)
.save i(v.xharness.vsense_ret)
.save i(v.xharness.vsense_a3) i(v.xharness.vsense_a2) i(v.xharness.vsense_a1) i(v.xharness.vsense_a0)
.save i(v.xharness.vsense_d7) i(v.xharness.vsense_d6) i(v.xharness.vsense_d5) i(v.xharness.vsense_d4)
.save i(v.xharness.vsense_d3) i(v.xharness.vsense_d2) i(v.xharness.vsense_d1) i(v.xharness.vsense_d0)
