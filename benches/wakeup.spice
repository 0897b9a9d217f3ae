* PD is high from the start, and the periphery starts fully collapsed, the state after a long sleep
* at any temperature and the hardest one to recover from. The transient skips the operating point
* (uic), which does not converge at -20 C, and starts from the cells' and the PD path's .ic with
* every other node of the periphery, VDDP and the bitlines at 0 V.
.include ../build/bench/collapsed.spice
.include dut.spice
.param vdd=1.2 vdd_array=1.2

.tran 20p {tstop} 0 500p uic
.meas tran vddp_asleep find v(xdut.vddp) at=2n
.meas tran bitline_asleep find v(xdut.xcolumn0_bl) at=2n

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.vddp) v(xdut.xcolumn0_bl) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* every cell at the last point, saved by the stimulus file's .save cards
let last = length(time) - 1
print v(vdda)[last] > cells.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7
    print v(xdut.xcolumn{$bit}_xcell{$row}_q)[last] v(xdut.xcolumn{$bit}_xcell{$row}_qb)[last] >> cells.txt
  end
end
* quit, or batch mode runs the .tran card a second time
quit
.endc
