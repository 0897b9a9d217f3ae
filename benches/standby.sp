tisram standby bench
.include ../spice/tisram.spice
.include harness.spice
.include ../build/bench/standby.spice
.include powerdown.spice
.param vdd=1.2 vdd_array=1.2 level=1

* macro supplies apart from the bench supply, so that no bench cell is counted
vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

* power-down from the start
vpd_source pd_source 0 {vdd}

* The settled power-down state is the operating point with every cell held by .ic, which
* converges where a .nodeset falls back to mid-supply cells. A short transient then lets the
* cells go, and the last point is read.
.control
set num_threads=1
set filetype=ascii
tran 100p 20n 0 1n
write standby_high.raw
alterparam level=0
reset
tran 100p 20n 0 1n
write standby_low.raw
.endc
.end
