tisram PD window bench, PD rising near the CLK rise of a write
.include ../build/bench/pd_window.spice
.include dut.spice
.param vdd=1.2 vdd_array=1.2 pd_offset=0

.tran 20p {tstop} 0 500p

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.wl5)
run
set wr_singlescale
set wr_vecnames
wrdata pd_window.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.wl5)
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
