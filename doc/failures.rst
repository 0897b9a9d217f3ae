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

Macro run too slow at reltol 1e-4
---------------------------------

With the project-wide ``reltol=1e-4`` and a TMAX of 200 ps, 100 ns of the macro bench took 53 s at tt, so
the 2.15 us run would have taken about 19 minutes. The whole-macro transients (macro, power and wake) now
run at ``reltol=1e-3`` with a TMAX of 500 ps, which halves the time points.

Timestep too small in a bench buffer
------------------------------------

At ``reltol=1e-3`` the macro run stopped at 171 ns with "timestep too small" on the internal node of the
kit buffer that drives CLK, just as precharge recharged eight written columns. The stop moved with the
stop time of the run and was not cured by ``rshunt``. Loosening ``abstol`` to 100 pA and ``vntol`` to
10 uV in the whole-macro transients cleared it. No current figure of those benches is near 100 pA, and
the standby bench keeps the project's tolerances.
