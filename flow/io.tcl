# Pins go on the top and bottom edges. On the left and right the ring's via stacks down to Metal1
# sit at every row, and a pin beside one left a Metal3 spacing violation that the detailed router
# took 20 iterations and most of the run's time to clear.
set_io_pin_constraint -direction input -region bottom:*
set_io_pin_constraint -direction output -region top:*
