tisram wake bench, PD released just after a CLK rise
.include ../build/bench/wake.spice
.include wakeup.spice
.end
