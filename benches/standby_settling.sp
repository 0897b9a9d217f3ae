tisram standby settling, 500 us from power-down entry
.include ../build/bench/standby.spice
.include powerdown.spice
.param vdd=1.2 vdd_array=1.2 level=1 inputs_fall=1

* power-down entry at 10 ns
vpd_source pd_source 0 pwl(0 0 10n 0 10.05n {vdd})
vret_source ret_source 0 0

* The macro starts awake with CLK low, enters power-down at 10 ns and is left for 500 us, so
* VDDP and the bitlines decay on their own. The last point is read as in the standby bench.
.control
set num_threads=1
set filetype=ascii
tran 1n 500u 0 1u
write standby_settling.raw
.endc
.end
