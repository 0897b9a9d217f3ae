tisram stopped-clock bench, PD raised while CLK is stopped high after a read
.include ../build/bench/stopped_high.spice
.include dut.spice
.param vdd=1.2 vdd_array=1.2

.tran 20p {tstop} 0 500p

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.pdc) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata stopped_high.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.pdc)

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
.end
