tisram retention wake bench, PD released with RET high 5 ns before a write
.param vdd=1.2 vdd_array=1.2 stage=0 vssa_start=0

* Stage 0 is the array, the footer and the clamp alone, whose operating point gives the clamp level.
* The macro then starts in retention from that level with VDDP and the bitlines collapsed (uic).
.if (stage == 0)
.include clamp_level.spice
.else
.include ../build/bench/retention_wake.spice
.include ../build/bench/collapsed_retention.spice
.include dut.spice
.tran 20p {tstop} 0 500p uic
.endif

.control
set num_threads=1
* a transient's operating point holds the cells' high nodes by their .ic
tran 10p 1n 0 20p
let last = length(time) - 1
let vssa_clamp_mv = v(replica_vssa)[last] * 1e3
print vssa_clamp_mv
let clamp = v(replica_vssa)[last]
alterparam stage=1
alterparam vssa_start=$&clamp
reset
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.vssa) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata retention_wake.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.vssa)

* every cell at the last point, saved by the stimulus file's .save cards
let last = length(time) - 1
print v(vdda)[last] v(xdut.vssa)[last] > cells.txt
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7
    print v(xdut.xcolumn{$bit}_xcell{$row}_q)[last] v(xdut.xcolumn{$bit}_xcell{$row}_qb)[last] >> cells.txt
  end
end
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
