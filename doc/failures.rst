Design failures
===============

Each failure met while the design and its benches were built, with its cause and its fix.

Clock edges merged late in the macro run
----------------------------------------

The first macro run at tt warned of non-increasing PWL time points on CLK and ran for over ten minutes.
The stimulus generator wrote times with four significant digits, so after 1 us the 50 ps edges of CLK
rounded onto the same time. The generator now writes times in picoseconds to 0.1 ps, and it refuses an
edge that does not come after the previous one.

Initial data rejected by ngspice
--------------------------------

A ``.nodeset`` line holding two nodes, the last set to ``{vdd_array}``, stopped ngspice with a syntax
error when the deck was run outside signoff. The initial data is now written one node a line.

Standby operating point with every cell at mid-supply
-----------------------------------------------------

The first standby run at tt reported 457 uA and all 128 cells lost. Gmin stepping failed, source stepping
converged, and the solution it found had both nodes of every cell near 0.53 V, because a ``.nodeset`` is
dropped once stepping starts. The bench now holds every cell with ``.ic`` through the operating point,
which converges by gmin stepping, then releases the cells in a 20 ns transient and reads its last point.
The same ``.ic`` data now starts the macro, power and wake benches. At tt the bench gives 3.2 nA with no
cell lost.

Whole-macro runs stopped by the VDDP decap
-------------------------------------------

With the project-wide ``reltol=1e-4`` and a TMAX of 200 ps, 100 ns of the macro bench took 53 s at tt,
so the 2.15 us run would have taken about 19 minutes. At ``reltol=1e-3`` the run took half the points,
but it stopped with "timestep too small" at times between 21 ns and 813 ns that moved with every change
of stop time, tolerances or bench drivers. ``rshunt``, a raised ``gmin``, looser ``abstol`` and
``vntol``, a larger ``itl4``, first-order integration and a stronger CLK driver each moved the stop and
none removed it. The node that ngspice named was always the first internal node of the netlist, so
the bench drivers were moved after the macro in the deck, and the named node moved into the header.
Replacing the header's eleven NMOS decap gates (drain, source and bulk on VSS) by linear capacitors
cleared the stop in a run that had failed at 31 ns. The decap is now three MIM capacitors of 18 by 18 um
(1.47 pF against 1.4 pF of gates), which sit above the periphery in the upper metals and also remove the
gates' tunnelling current from VDDP. The whole-macro transients run at ``reltol=1e-3`` with a TMAX of
500 ps.
