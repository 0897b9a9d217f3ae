tisram function bench
.include ../build/bench/function.spice
.include dut.spice
.param vdd=1.2 vdd_array=1.2

* TMAX 2 ns, as in the macro bench: steps in the quiet half of each cycle are set by it
.tran 20p {tstop} 0 2n

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
set wr_singlescale
set wr_vecnames
wrdata function.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
