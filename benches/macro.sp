tisram macro bench
.include ../build/bench/macro.spice
.include dut.spice
.param vdd=1.2 vdd_array=1.2

xthresholds vtn vtp vdd 0 thresholds

* TMAX 500 ps: at 2 ns the run took 5% fewer iterations with the same figures, but stopped with
* "timestep too small" at ff_hot while the periphery collapses
.tran 20p {tstop} 0 500p

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vtn) v(vtp)
save v(xdut.pchb) v(xdut.le) v(xdut.wen) v(xdut.vssa)
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run

* highest word line, point by point
let wlmax = v(xdut.wl0)
let wlmax = 0.5 * (wlmax + v(xdut.wl1) + abs(wlmax - v(xdut.wl1)))
let wlmax = 0.5 * (wlmax + v(xdut.wl2) + abs(wlmax - v(xdut.wl2)))
let wlmax = 0.5 * (wlmax + v(xdut.wl3) + abs(wlmax - v(xdut.wl3)))
let wlmax = 0.5 * (wlmax + v(xdut.wl4) + abs(wlmax - v(xdut.wl4)))
let wlmax = 0.5 * (wlmax + v(xdut.wl5) + abs(wlmax - v(xdut.wl5)))
let wlmax = 0.5 * (wlmax + v(xdut.wl6) + abs(wlmax - v(xdut.wl6)))
let wlmax = 0.5 * (wlmax + v(xdut.wl7) + abs(wlmax - v(xdut.wl7)))
let wlmax = 0.5 * (wlmax + v(xdut.wl8) + abs(wlmax - v(xdut.wl8)))
let wlmax = 0.5 * (wlmax + v(xdut.wl9) + abs(wlmax - v(xdut.wl9)))
let wlmax = 0.5 * (wlmax + v(xdut.wl10) + abs(wlmax - v(xdut.wl10)))
let wlmax = 0.5 * (wlmax + v(xdut.wl11) + abs(wlmax - v(xdut.wl11)))
let wlmax = 0.5 * (wlmax + v(xdut.wl12) + abs(wlmax - v(xdut.wl12)))
let wlmax = 0.5 * (wlmax + v(xdut.wl13) + abs(wlmax - v(xdut.wl13)))
let wlmax = 0.5 * (wlmax + v(xdut.wl14) + abs(wlmax - v(xdut.wl14)))
let wlmax = 0.5 * (wlmax + v(xdut.wl15) + abs(wlmax - v(xdut.wl15)))

set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.pchb) v(xdut.le) v(xdut.wen) wlmax v(vtn) v(vtp) v(xdut.vssa)
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
