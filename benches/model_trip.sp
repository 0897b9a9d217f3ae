model: trip point of the read inverter
.include @HEADER@
.include @NETLIST@

vddp vddp 0 @VDDP@
vdd vdd 0 {vdd}
vtrip trip_bl 0 0
xtrip trip_bl 0 0 trip_q vddp vdd 0 read_buffer
.csparam supply=@VDDP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtrip.sense)
dc vtrip 0 $&supply 1m
wrdata trip.dat v(xtrip.sense)
.endc

.end
