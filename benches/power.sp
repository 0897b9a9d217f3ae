tisram power bench
.include ../spice/tisram.spice
.include harness.spice
.include ../build/bench/power.spice
.param vdd=1.2 vdd_array=1.2

vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

xdut clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 q7 q6 q5 q4 q3 q2 q1 q0 pd vdd vdda 0 tisram
xharness clk_source ce_source we_source a3_source a2_source a1_source a0_source
+ d7_source d6_source d5_source d4_source d3_source d2_source d1_source d0_source pd_source
+ clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 pd q7 q6 q5 q4 q3 q2 q1 q0 vbench 0 harness

.tran 20p {tstop} 0 500p

* ten cycles after the first, macro supplies only
.csparam power_from={power_from}
.csparam power_to={power_to}
.csparam supply={vdd}
.csparam array_supply={vdd_array}

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd) i(vdda)
run
meas tran charge_vdd integ i(vdd) from=$&power_from to=$&power_to
meas tran charge_vdda integ i(vdda) from=$&power_from to=$&power_to
let active_uw = -(charge_vdd * supply + charge_vdda * array_supply) / (power_to - power_from) * 1e6
print active_uw
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
