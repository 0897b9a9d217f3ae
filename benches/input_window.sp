tisram input window bench, a write and a read with their inputs valid only about the CLK rise
.include ../build/bench/input_window.spice
.include dut.spice
.param vdd=1.2 vdd_array=1.2 input_setup=0.5n input_hold=0.3n

.tran 20p {tstop} 0 500p

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
set wr_singlescale
set wr_vecnames
wrdata input_window.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
