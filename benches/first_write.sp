tisram wake bench, PD released 5 ns before the first write
.include ../build/bench/first_write.spice
.include wakeup.spice
.end
