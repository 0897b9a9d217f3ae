* the macro, its own supplies, and the bench drivers and Q loads on the bench supply
.include ../spice/tisram.spice
.include harness.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

xdut clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 q7 q6 q5 q4 q3 q2 q1 q0 pd ret vdd vdda 0 tisram
xharness clk_source ce_source we_source a3_source a2_source a1_source a0_source
+ d7_source d6_source d5_source d4_source d3_source d2_source d1_source d0_source pd_source ret_source
+ clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 pd ret q7 q6 q5 q4 q3 q2 q1 q0 vbench 0 harness
