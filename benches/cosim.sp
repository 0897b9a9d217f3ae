tisram self-test co-simulation
.include dut.spice
.include ../build/bench/cosim.spice
.param vdd=1.2 vdd_array=1.2
.param period=20n first_rise=1n
* done rises one bridge delay after the 33rd CLK fall, the last one simulated
.param last_fall={first_rise + period / 2 + 32 * period}
.param tstop={last_fall + 1n}

* clock and reset. The Verilator model starts with every input at 0, so rst_n starts high and falls
* to give the asynchronous reset its edge
vclk_source clk_source 0 pulse(0 {vdd} {first_rise} 50p 50p {period / 2 - 50p} {period})
vrst_n rst_n 0 pwl(0 {vdd} 200p {vdd} 250p 0 500p 0 550p {vdd})


* the self-test, built by Verilator
asense [clk_source rst_n q7 q6 q5 q4 q3 q2 q1 q0]
+ [clk_digital rst_n_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital] sense
aselftest [clk_digital rst_n_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital]
+ [ce_digital we_digital a3_digital a2_digital a1_digital a0_digital d7_digital d6_digital d5_digital d4_digital
+ d3_digital d2_digital d1_digital d0_digital pd_digital ret_digital done_digital pass_digital] selftest
adrive [ce_digital we_digital a3_digital a2_digital a1_digital a0_digital d7_digital d6_digital d5_digital d4_digital
+ d3_digital d2_digital d1_digital d0_digital pd_digital ret_digital]
+ [ce_source we_source a3_source a2_source a1_source a0_source d7_source d6_source d5_source d4_source
+ d3_source d2_source d1_source d0_source pd_source ret_source] drive
aflags [done_digital pass_digital] [selftest_done selftest_pass] flag

* bridge delays and edges set here, because XSPICE defaults them to 1 ns
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model selftest d_cosim simulation="$ROOT/build/cosim/selftest.so" delay=100p
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model flag dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* TMAX 2 ns, as in the macro bench: steps in the quiet half of each cycle are set by it
.tran 20p {tstop} 0 2n

.control
set num_threads=1
* keep the configured trtol, which ngspice otherwise lowers to 1 for the whole circuit
* when XSPICE devices are present
set xtrtol=$trtol
save v(selftest_done) v(selftest_pass)
run

* the bridged flags are 0 or 1 V once their edges have ended
let last = length(time) - 1
let done = v(selftest_done)[last] gt 0.5
let pass = done and (v(selftest_pass)[last] gt 0.5)
print done pass
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
