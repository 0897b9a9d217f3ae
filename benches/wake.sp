tisram wake bench
.include ../spice/tisram.spice
.include harness.spice
.include ../build/bench/wake.spice
.param vdd=1.2 vdd_array=1.2

vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

* release at the port rule's limit, then a write in the first cycle
xedge edge_clk edge_ce edge_we edge_a3 edge_a2 edge_a1 edge_a0 edge_d7 edge_d6 edge_d5 edge_d4 edge_d3 edge_d2 edge_d1 edge_d0
+ edge_q7 edge_q6 edge_q5 edge_q4 edge_q3 edge_q2 edge_q1 edge_q0 edge_pd vdd vdda 0 tisram

* release just after a CLK rise, then reads
xlate late_clk late_ce late_we late_a3 late_a2 late_a1 late_a0 late_d7 late_d6 late_d5 late_d4 late_d3 late_d2 late_d1 late_d0
+ late_q7 late_q6 late_q5 late_q4 late_q3 late_q2 late_q1 late_q0 late_pd vdd vdda 0 tisram

* bench drivers after the macros
xharness_edge edge_clk_source edge_ce_source edge_we_source edge_a3_source edge_a2_source edge_a1_source edge_a0_source
+ edge_d7_source edge_d6_source edge_d5_source edge_d4_source edge_d3_source edge_d2_source edge_d1_source edge_d0_source edge_pd_source
+ edge_clk edge_ce edge_we edge_a3 edge_a2 edge_a1 edge_a0 edge_d7 edge_d6 edge_d5 edge_d4 edge_d3 edge_d2 edge_d1 edge_d0 edge_pd
+ edge_q7 edge_q6 edge_q5 edge_q4 edge_q3 edge_q2 edge_q1 edge_q0 vbench 0 harness
xharness_late late_clk_source late_ce_source late_we_source late_a3_source late_a2_source late_a1_source late_a0_source
+ late_d7_source late_d6_source late_d5_source late_d4_source late_d3_source late_d2_source late_d1_source late_d0_source late_pd_source
+ late_clk late_ce late_we late_a3 late_a2 late_a1 late_a0 late_d7 late_d6 late_d5 late_d4 late_d3 late_d2 late_d1 late_d0 late_pd
+ late_q7 late_q6 late_q5 late_q4 late_q3 late_q2 late_q1 late_q0 vbench 0 harness

* both start from the settled power-down state, the operating point with PD high
* Default reltol here, because 1e-4 doubles the points of the whole-macro run. At that reltol
* the run stopped with 'timestep too small' unless gmin was raised to 10 pS and the bench
* drivers were placed after the macro in the deck, which changes the solver's ordering.
.options reltol=1e-3 gmin=1e-11
.tran 20p {tstop} 0 500p
.meas tran vddp_asleep find v(xedge.vddp) at=1n
.meas tran bitline_asleep find v(xedge.xcolumn0.bl) at=1n

.control
set num_threads=1
save v(edge_clk) v(edge_q0) v(edge_q1) v(edge_q2) v(edge_q3) v(edge_q4) v(edge_q5) v(edge_q6) v(edge_q7)
save v(late_clk) v(late_q0) v(late_q1) v(late_q2) v(late_q3) v(late_q4) v(late_q5) v(late_q6) v(late_q7)
save v(xedge.vddp) v(xedge.xcolumn0.bl)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(edge_clk) v(edge_q0) v(edge_q1) v(edge_q2) v(edge_q3) v(edge_q4) v(edge_q5) v(edge_q6) v(edge_q7) v(late_clk) v(late_q0) v(late_q1) v(late_q2) v(late_q3) v(late_q4) v(late_q5) v(late_q6) v(late_q7)
.endc
.end
