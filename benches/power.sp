tisram power bench
.include ../build/bench/power.spice
.include dut.spice
.param vdd=1.2 vdd_array=1.2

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
