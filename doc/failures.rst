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

Whole-macro runs stopped by "timestep too small"
------------------------------------------------

With the project-wide ``reltol=1e-4`` and a TMAX of 200 ps, 100 ns of the macro bench took 53 s at tt,
so the 2.15 us run would have taken about 19 minutes. At ``reltol=1e-3`` the run took half the points,
but it stopped with "timestep too small" at times between 21 ns and 813 ns that moved with every change
of stop time, tolerances or bench drivers. ``rshunt``, a raised ``gmin``, looser ``abstol`` and
``vntol``, a larger ``itl4``, first-order integration and a stronger CLK driver each moved the stop and
none removed it. The node that ngspice named was always the first internal node of the netlist, so the
bench drivers were moved after the macro in the deck, and the named node moved into the header.
Replacing the header's eleven NMOS decap gates (drain, source and bulk on VSS) by linear capacitors
cleared a stop at 31 ns. The decap is now three MIM capacitors of 18 by 18 um (1.47 pF against 1.4 pF
of gates), which sit above the periphery in the upper metals and also take the gates' tunnelling
current off VDDP. At ``reltol=1e-3`` the run still stopped at 835 ns, so the whole-macro benches keep
``reltol=1e-4``. A ``trtol`` of 20 took the run from 2700 to 2000 points per 250 ns and passed at tt,
but stopped at 794 ns at ss_cold. Runs that added ``rshunt``, a raised ``gmin`` or ``reltol=5e-5`` to
it, or that set ``trtol`` to 10 or 40, stopped between 172 ns and 794 ns. With ngspice's own ``trtol`` and the KLU solver (below), the macro bench ran
through at ss_cold in 10.3 minutes, and the benches now use those settings.

Every transient ran twice
-------------------------

The whole-macro decks hold a ``.tran`` card and a control block that runs it. In batch mode ngspice
ran the card once more after the control block ended, which doubled every run and left a second set of
measures. The first ``.meas param`` of the power bench then read "failed" on the second pass. Each
control block now ends with ``quit``, and the power figure is computed in the control block.

Slow solver in the settled power-down state
-------------------------------------------

The first-write bench, which releases PD from the settled power-down state 5 ns before a write, ran out
of its 20 minutes at tt. Over its first 40 ns it spent 67 ms an iteration against 13 ms in the other
wake bench, with the same devices and about as many iterations, which points at the factorization of
the default Sparse solver rather than at the device models. With ``.options klu`` the same 40 ns took 12 s against
86 s. Every bench now uses KLU, which the project avoids only for ``.noise``, and no bench runs one.

Power-down operating point at -20 C
-----------------------------------

At ss_cold and sf_cold the operating point with PD high does not converge. Gmin stepping, source
stepping and the transient fallback all fail, with KLU or Sparse, a raised ``itl1``, more gmin and
source steps, ``abstol=1e-15``, ``rshunt=1e15``, a raised ``gmin`` and a ``.nodeset`` of VDDP. At that
temperature the collapsed periphery is held only by femtoampere leakage. The standby, wake and
first-write benches started from that point and gave no figure there.

The first cut claimed that the macro bench, which enters power-down from the awake state, covered
power-down and wake-up at those corners. That claim was wrong: in its 1 us asleep VDDP barely
discharges at -20 C, so its wake_cycles and bits_lost there say nothing about waking a collapsed
periphery. The wake and first-write benches now start at every corner from the fully collapsed state
(VDDP and all 16 bitlines at 0 V with the cells and the power-down latch set by ``.ic``) and skip the
operating point with ``uic``. That is the hardest state to recover from and needs no settled point. Below
0 C the standby bench takes the same collapsed start and says so in its output (``collapsed_start =
1``). Its figure there is an upper bound, because the header and the access devices leak most with VDDP
and the bitlines at 0 V.

VDDP recovery slower than planned
---------------------------------

The header bench, which releases PD with VDDP and 16 bitlines at 0 V, gave 3.6 ns to 90% at ss_cold
against the plan's 3 ns, with the header lengthened to 0.14 um for its leakage and the 1.47 pF MIM decap.
The decap plates were cut from 18 to 14 um square (0.89 pF). Recovery is now 2.8 ns at ss_cold and
the droop when eight bitlines are restored from 0 V is 65 mV there (99 mV at ff_hot).

Collapsed start not collapsed once the column was extracted
------------------------------------------------------------

With the extracted column in the macro, the wake bench at tt reported BL at 399 mV and VDDP at 85 mV
1 ns after a start that sets both to 0 V. Under ``uic`` every node without an ``.ic`` starts at 0 V,
the supplies included, so their step at the first time point coupled the floating bitlines up through
the wiring that the extraction adds beside them. With ``.ic`` on the supplies the bitlines stayed low, but
VDDP rose to 158 mV within 300 ps, because the devices' internal nodes also start at 0 V and the header
conducts until they settle. The collapsed start now sets the supplies and the PD pin by ``.ic`` and holds
VDDP at 0 V through a bench switch for the first nanosecond. At tt VDDP is then 0.1 mV and BL 0.04 mV
at 1.5 ns (wake bench, extracted column).

Macro run stopped at fs_hot with the extracted column
-----------------------------------------------------

The first CI run with eight extracted columns stopped the macro bench at fs_hot with "timestep too small"
at 794.7 ns, 4.7 ns after the CLK fall that takes PD, while the periphery collapses. The planted header
fault stopped the standby bench at sf_cold the same way at 7.0 ns, so that fault gave no figure there and
did not count as caught. Each case was repeated on a run cut short at 810 ns (the macro) or on the
whole standby bench with one option changed. A raised ``itl4``, ``reltol=5e-5``, ``abstol=1e-11``,
``gmin=1e-13``, ``rshunt=1e14``, ``vntol=1e-7``, and ideal capacitors in place of the header's MIM
decap all stopped at the same time point. ``chgtol`` of 1e-15 or 1e-16, first-order integration and a
``trtol`` of 3 or 5 all ran through. ``chgtol=1e-16`` took the macro bench past 19 minutes, and
``trtol=5`` cost 9% over the first 810 ns. The macro's configuration now sets ``trtol=5``.

Unknown inputs reported where there were none
---------------------------------------------

The behavioural macro of the logic benches reported an unknown CE, WE or A at a CLK rise with every bit
known. In Icarus 13, ``$isunknown`` on a concatenation returned 1 for ``{ce, we, a}`` at 1, 1, 0. The
model now detects an unknown by reduction, ``(^x) === 1'bx``.

Stuck Q bits alone missed a skipped compare
-------------------------------------------

A self-test that skipped the compare of the last word passed the normal run and both stuck-bit runs of
the selftest bench, because a stuck bit spoils several words. The bench also flips one bit of word 0 and
one of word 15 in the behavioural array between write and read. With those runs it catches a compare
of either nibble alone, an off-by-one word count, swapped nibbles and a pass that reset leaves set.

Asynchronous reset that never fired
-----------------------------------

The first selftest bench declared ``rst_n`` at 0 from time zero, which gives no falling edge, so the
self-test's asynchronous reset did not act before the first CLK rise and the behavioural macro saw an
unknown CE. ``rst_n`` now starts at 1 and falls at 1 ns.

Slow detailed routing of the self-test
--------------------------------------

The first flow run placed the clk pin on the right edge beside the power ring's via stack, which left one
Metal3 spacing violation that the detailed router took 20 iterations (218 of 259 CPU seconds) to clear.
The pins are now constrained to the top and bottom edges, and routing takes 14 CPU seconds with no
violation (68 CPU seconds for the whole flow).

Write margins of every shifted cell in one sweep
------------------------------------------------

The model's margin bench first placed all 49 shifted write cells in one DC sweep. When the first cell
flipped, gmin stepping solved the whole circuit again and pushed every cell near its own flip point onto
the written branch, so most shifts read the nominal flip point and the write margin's sigma came out at
8.8 mV instead of 21.4 mV. Each shift now has a sweep of its own, with the shift applied by ``alter``
between sweeps in one ngspice run.

Read-delay model 22.9% short at tt
----------------------------------

The first cut of the model took I_read with the word line and BL at VDD, C_BL between VDD and V_trip,
and V_trip on VDD, and came out 22.9% short of the read deck at tt. Traced against the deck's own
crossings, the bitline term was 0.22 ns against 0.35 ns. During the access VDDP sags by about 55 mV, so
the word line tops out near 1.13 V and the read inverter trips lower, BL starts about 30 mV above VDD
after the precharge and word line edges couple onto it, the cell's current falls as BL falls, and the
word line takes about 0.1 ns from its threshold to its top while the cell draws little. The model now
takes VDDP and BL at the word line's threshold crossing, the trip point on that VDDP, C_BL from that BL
level to the trip point, I_read with the word line at VDDP and BL halfway through its swing, and the
time for the cell's current, following the word line's rise, to remove that charge. The error is 4.0% at
tt and at most 10.0% (fs_hot).

Singular-matrix warning taken as a failure
------------------------------------------

The model's log check first treated ngspice's "singular matrix" warning as fatal, and ``make curves``
stopped at tt, 1.08 V, 27 and 85 C, where ngspice had solved the operating point by gmin stepping. The
check now accepts the warning. A failed operating point is still refused by the transient fallback check
and by the checks on the data.

Verilator library named ".so"
-----------------------------

``ngspice vlnggen`` names the library after a ``.v`` source, so with SystemVerilog sources alone it wrote
a hidden file called ``.so``, and it exits 0 when the Verilator build fails. The Makefile builds in a
scratch folder, checks that the library is there and renames it.

Time step control lowered by the XSPICE devices
-----------------------------------------------

With the d_cosim and bridge instances in the co-simulation deck, ngspice set ``trtol`` to 1 for the whole
circuit, which gave 67% more time points over the first 100 ns than the configured 5. The deck's control
block sets ``xtrtol`` to the configured ``trtol``, which ngspice then keeps.

Comparison taken as output redirection
--------------------------------------

In ngspice's control language ``let x = a > b`` writes a file named ``b`` instead of comparing. The
co-simulation deck compares with ``gt`` and ``and``.

PD hold taken from two corners
------------------------------

The PD hold of -0.05 ns came from the PD window bench at ss_cold and ff_hot alone. Run at tt, sf_cold
and fs_hot for the datasheet, a PD rise 0.05 ns before the CLK rise of a write left a word with some
bits written and some not at sf_cold. The hold is now 0.05 ns, the PD window target runs at every
corner, and the PD path is unchanged because the window still lies inside the other inputs'.

VSSA lifted by the collapsed start
----------------------------------

The first retention run at ss_cold started the macro from the collapsed periphery with VSSA at the clamp
level of 273 mV, and VSSA was at 391 mV after one picosecond, 524 mV at 0.1 ns and 423 mV at the end.
Under ``uic`` the devices' internal nodes start at 0 V and settle in the first 100 ps, and VSSA, whose
only paths to VSS are the clamp and the footer, both off, keeps the charge that they move. The
retention benches now hold VSSA at its start for the first nanosecond through the same bench switch
that holds VDDP at 0 V, and RET's pin starts high as PD's does. VSSA then stays within 1 mV of its start.

Save cards in an unused branch
------------------------------

The retention decks solve the array alone in a first stage and the macro in a second, chosen by an
``.if`` on a parameter. ngspice takes every ``.save`` card whatever branch it stands in, so the first
stage saved only the macro's nodes, which did not exist, and its operating point stopped with "no data
saved". The array's include file now saves the clamp level and its supply current too.

Standby operating point lost with the footer
--------------------------------------------

The first CI run with the footer stopped the standby bench at tt: with the inputs high, the operating
point of the macro in plain power-down failed gmin and source stepping and was reached only through
ngspice's transient fallback, which the bench refuses, so pd_current had no figure there and the header
fault could not be judged. The footer's gate and VSSA were free nodes of that operating point. The
standby stimulus now holds them by ``.ic`` at the levels that the operating point takes (the footer's
gate at VDD, VSSA at VSS), and the operating point converges at every corner.

Array operating point without its cells held
--------------------------------------------

The footer's sweeps and the retention margin first solved the array, the footer and the clamp with a
plain operating point. ngspice's ``op`` ignores ``.ic``, and with ``.nodeset`` alone some cells fell to
mid-supply once gmin stepping started, which gives a crowbar current and a wrong clamp level. The
array's decks now take the operating point of a short transient, which holds each cell's high node at
its ``.ic``, and guess VSSA and the footer's gate by ``.nodeset``, which spares the gmin stepping.

Retention operating point at ss, 1.08 V and 85 C
-----------------------------------------------

At that crossing the retention bench's operating point of the whole macro, with the inputs low, was
reached only through ngspice's transient fallback, which the bench refuses, so the crossing has no
retention figure. VDDP floats there on picoamperes: the runs that converged put it anywhere from 0.26 to
0.60 V. Holding the footer's gate by ``.ic`` did not help, and holding VDDP would set the figure by hand.
The case is not mended and stands in the README's crossings table. The retention-wake bench at the same
crossing keeps every bit.

Abutted columns against the wide-metal rules
--------------------------------------------

Eight copies of the drawn column placed side by side failed the kit's DRC in their periphery, though one
column alone was clean. The edge tracks of two neighbours merge into one 0.44 um wide line, which asks
0.24 um (M2.e) of the read buffer's VDD and VDDP tracks beside it, and the via on each edge track faced
its neighbour's 0.03 um apart (V1.b, V2.b). The read buffer's VDD and VDDP tracks, the bitline in the
periphery and one Metal2 pad moved by 20 nm, the right-hand edge vias moved 0.445 um off the left-hand
ones on a Metal1 tab or were left out where a full-width bar already reaches a left-hand via, and the
write driver's WEN and VSS Metal3 lines swapped places, so that its WEN stubs stay shorter than the
1 um parallel run of the wide-metal rule. One column alone still passes DRC and LVS.

Address lines shorted by Magic's contact merging
------------------------------------------------

The first LVS of the whole macro found the eight predecoder inputs and the address latches' outputs in
one net, although every Metal layer of the drawing kept them apart. The via stacks that join the
routing to the predecoder's pins stood 0.41 um apart, so their cuts were 0.22 um apart, the minimum
via space. Magic's GDS input grows each cut by 0.11 um and shrinks it back, which merges cuts 0.22 um
apart into one contact, and that contact joins the Metal layers of both stacks. The predecoder's
address tracks now lie 0.62 um apart, and no two cuts of different nets stand closer than 0.23 um.

Address latches too slow once drawn
-----------------------------------

On the first extraction of the whole macro, an address that changed 0.5 ns before the CLK rise, as the
benches drive it, was not through its latch when the latch closed, so reads and writes went to the
neighbouring word (68 wrong bits at tt). Both outputs of an address latch leave the cell, and each
drove 20 to 25 fF of wiring to the predecoder, 10 fF of it the coupling between the two, which switch
in opposite directions. Spreading the predecoder's address tracks and ordering them with each bit's
true and complement lines apart brought each line to 12 to 19 fF and the coupling to 1 fF, which was
not enough. A schematic run with the extracted wiring lumped on each net showed that the latch's input
stage and output inverter, and the predecoder's NOR2 gates, need twice their width. The input latch's
MP1, MP2 and MP3 are now 0.9 um and MN1, MN2 and MN3 0.6 um, its cell 0.75 um taller, and the
predecoder's PMOS 0.6 um and NMOS 0.3 um.

Latch hold lost at ss_cold after the resize
-------------------------------------------

With the larger input latches, the macro's function bench lost 32 bits at ss_cold: CE's latch let the
input's change 0.3 ns after the CLK rise through, CLKE fell again 1.5 ns into the cycle, and no word
line fired. LATG falls quickly at the rise, but LATGB rose 0.35 ns after it, because its load had grown
with the fourteen 0.9 um PMOS that it gates, and until then the latch's PMOS input path stayed open. On
the extraction, MP_LATGB at 2.4 um still lost 8 bits and at 3.6 um none, so the control block's LATGB
inverter now has a 3.6 um PMOS, in two fingers, and the cell grew 0.3 um in height.

Input latches closed after a wake
---------------------------------

The CI run of 2af55c3 lost the first write after power-down at ss_cold (8 wrong bits, 12 bits lost)
and read no correct word after a retention wake at ss_cold and fs_hot, on the extraction. After the
periphery has collapsed, LATG must rise to open the fourteen input latches before the first cycle
samples them, and its pull-up was two 0.3 um PMOS in series charging about 35 fF of gates and wiring.
At ss_cold the latches were still closed at the first CLK rise, so they held the words of the collapsed
state. MP_LATG_CLK and MP_LATG_PCHB are now 0.9 um, in the same cell; on copies of that run's netlists
the first write at ss_cold and the retention wake at ss_cold and fs_hot then pass.
The same CI run stopped the macro bench at fs_hot with "timestep too small" at 1.778 us, on the
write driver's node of column 4; with the new LATG pull-up the bench at fs_hot runs through and passes
(11.6 CPU minutes), but the stop moves with any change of the netlist, as the first entry above says.

CI run over its CPU budget with the drawn macro
-----------------------------------------------

The CI run of 2af55c3, the first with every whole-macro bench on the extraction, took 191 CPU minutes
against the 180 that the project allows, 68 of them in the macro bench's five corners and 32 in the
co-simulation's. ngspice's ``rusage`` on the macro bench at tt (720 s alone) puts 86% of the time in
loading the 1415 devices' models, at 3.8 Newton iterations a time point, with 18566 points accepted and
5540 rejected, and about 280 points in each 20 ns cycle, most of them within a nanosecond of a clock
or input edge. The locked rows fix what the bench runs (every word written and read back, 1 us asleep),
so the attempts went to the solver. ``reltol=1e-3`` on that bench stopped with "timestep too small" at
334 ns at ss_cold and also at sf_cold, as in the first entry above. ``trtol=7`` took 8% of the iterations
off at tt, ss_cold and fs_hot with the figures within 0.3%, but is the setting that stopped the macro
bench at fs_hot before, and stays out. A TMAX of 2 ns in place of 500 ps took 5% of the iterations off
with every figure within 0.02% at the same three corners, but in the CI run of 19d6a97 it stopped the
macro bench at ff_hot with "timestep too small" at 855 ns, 114 ns into the sleep, where the same netlist
runs through at 500 ps. The macro bench keeps 500 ps; the function and co-simulation benches, which
passed at every corner with 2 ns in that run, keep 2 ns. That run took 182 CPU minutes with the macro
bench at ff_hot cut short. The run of 89a6837, with the macro bench at 500 ps at every corner, took
207 CPU minutes and 35.1 minutes of wall time, the macro bench 15.1 to 15.3 minutes a corner while eight
runs shared the cores. With the three configurations side by side, as the plan says where the wall time
passes 30 minutes, and the inputs' setup at 1.0 ns, the run of b0beb37 took 197 CPU minutes and 31.0
minutes of wall time, but the macro bench then took 17.4 to 18.6 minutes of wall time a corner, since
up to 24 runs shared the 8 cores at the start. In the run of f41b935, with the same code but for the
measurement's arrangement, the macro bench at tt was still running at its time-out of 20 minutes, and
its rows had no figure. The column's and the macro's configurations now run side by side on half the
cores each, and the design's configuration after them alone, so that the macro bench's five runs share
the cores only with the design's other benches, as in the run of 89a6837. The run of 7468a27 then took
190 CPU minutes and 32.2 minutes of wall time, with the macro bench at 13.4 to 14.1 minutes a corner.
The CPU budget stands in the pending list.

Planted header fault with no figure at fs_hot
---------------------------------------------

Once the header fault was planted in the drawing as well as the schematic, the CI run of 19d6a97 gave
541, 439 and 15496 nA of power-down current at ss_cold, ff_hot and sf_cold, far over 250 nA, but did not
count the fault as caught: at fs_hot, with the inputs low, the faulted macro's settled operating point,
with VDDP held part way up by the half-on header, failed by gmin stepping, source stepping and ngspice's
transient fallback, and a run with no figure is an error. The first repair, in commit b8d8259, let the
bench's control block take the collapsed start for an input level whose settled point had failed. It
gave 29.1 uA at fs_hot by hand, but the CI run of that commit still counted no figure there, since the
sign-off voids any run whose log holds an ngspice error, whatever the deck does after it; and 29.1 uA
was the collapsed start's own transient, not the faulted macro's state. The bench now reaches the
inputs-low state from the inputs-high one in a single transient: it starts from the settled operating
point with the inputs high, which converges for the faulted macro too, lets the inputs fall at 20 ns and
runs on to 500 us, by when VDDP has settled again behind its decap. On the good macro at fs_hot that
run ends at the settled operating point's figures with the inputs low (47.476 nA from the supplies and
VDDP at 120.26 mV, against 47.477 nA and 120.26 mV), and 20 ns after the fall it would still have read
5% low. On the faulted
netlist of that run it gives 93.7 nA at fs_hot, where the diode-connected header holds VDDP at 882 mV,
and 439.3 nA at ff_hot, over the limit, with no ngspice error. Below 0 C the bench keeps its two
collapsed starts of 20 ns, one for each input level: a single 500 us run from the collapsed start
stopped the faulted macro at ss_cold with "timestep too small" 63 ns after the inputs' fall, and the
measurement, which had read that run's last point as if it were the end, now refuses a run that
stopped short. With the two starts the faulted macro gives 541.4 nA at ss_cold.

Wrong word read after a wake at ss_cold
---------------------------------------

In the CI run of 89a6837 the macro bench at ss_cold read word 7 in place of word 6 in the third
wake-up cycle, and no row saw it: the bench counted the wake-up cycles up to the first correct read
and judged no read after it until the final reads. A run of the same netlist with the latch nodes
saved showed why. The bench drives each input to the complement of the next value between the hold
and the setup edges, so A0 fell at its pin only about 0.4 ns before the CLK rise. The A0 latch's QB
then rose through its two 0.9 um PMOS in series into 19 fF of wiring and the predecoder's gates, was
at 0.72 V when LATG closed the latch, and the latch took 2.5 to 3.5 ns to resolve, once the right way
and once the wrong way. Every read's word line waited for it, which also set the read access of
2.92 ns at ss_cold. On copies of that netlist, address latches of twice the width read every word
right (worst read 2.66 ns), while all fourteen latches at 1.5 or 2 times the width lost the hold of
WE and CE and read no word right, because their gates load LATG and LATGB. The fourteen latches share
one drawn cell whose rails run through the latch row, so wider address latches alone need a cell of
their own on the same rails. The inputs' setup is now 1.0 ns, in the benches, the datasheet and the
self-test's flow constraints. On the same netlist at ss_cold every read was then right (a run by hand
to 1.83 us), and in the CI run of b0beb37 every read is right at every corner, with read access at
2.17 ns at ss_cold and the wake-up reads at up to 2.25 ns. The macro bench now also counts a wrong bit
in any wake-up read after the first correct one as an error of the function row. The wake, first-write
and retention-wake benches still judge only their first correct read and the cells at the end; in
that run their later reads were all right, by the macro bench's wake-up check run on their tables
outside CI.

First write after a release at ss, 1.08 V, 85 C
------------------------------------------------

At ss devices with the slow corner's passives, 1.08 V and 85 C, the first write after a release 5 ns
before the CLK rise, from the fully collapsed state, went to word 15 in place of word 3 on the whole
drawn macro's extraction (8 wrong bits read, 12 bits lost, crossings configuration). The five corners
passed, because VDDP recovers faster there. The address latches come up holding ones, since each
storage node starts at 0 V and the output inverter follows VDDP, and they stay closed until LATG rises.
LATG waits for PCHB to fall, and the delay chain that keeps precharge off after a CLK fall came up as if
CLK had just fallen: its long devices lagged VDDP, clock_delayed rose to 0.37 V, and PCHB followed VDDP
to 0.5 V until 3.9 ns after the release. LATG then rose through two 0.9 um PMOS in series and LATGB fell
through a 0.3 um NMOS, so the latches' PMOS inputs opened only about 0.5 ns before the rise, and A2 and
A3 were still high when they closed.

Copies of that run's netlist, each with one more change, showed where the time went. Holding
clock_delayed low from the header's gate did nothing, because the header's gate falls before VDDP
starts to rise. A PMOS gated by delay1 in series with clock_delayed's pull-up and a weak pull-up alone
each took 0.25 ns off, and the weak pull-up needs no new device in the control block's full second row.
The last stage's PMOS is now 0.15 by 0.45 um, the precharge NOR's PMOS pair 0.8 um, MP_DELAY1 0.3 um,
LATG's PMOS pair 1.8 um and MN_LATGB 1 um, and the second row's gap between its last two groups shrank
from 0.61 to 0.21 um to take the longer device. The wider LATG pull-up then slowed LATG's fall at the
CLK rise, because it fights MN_LATG_CLK until CLK is near the rail, and the macro's function bench lost
20 bits at ss_cold: CE's change 0.3 ns after the rise reached CE_L and cut the word line short.
MN_LATG_CLK is now 1 um, the most that the control block's third row holds, and at ss_cold LATG falls
through half supply 237 ps and LATGB rises through it 409 ps after the CLK rise, against 243 and 427 ps
before these changes. On the drawn macro at the failing crossing LATG now crosses half supply 1.55 ns
before the CLK rise and the address lines settle 0.45 ns before it, the CLK pin rising 5.08 ns after the
PD pin's fall. On copies of the crossings run with the release moved, only word line 3 fired, 0.60 ns
after the CLK rise with the release 5 ns ahead, 0.71 ns after it with 4.5 ns, and 1.38 ns after it with
4.0 ns, where the address lines settled only after the rise (commit 446258e). The case stays as two rows
of the crossings configuration.

Read-delay model short of the macro's slowest read
--------------------------------------------------

The model's read access at ss_cold was 1.827 ns against the macro bench's read access of 2.154 ns there,
15.2% short, though the model bench printed 3.5% (runs at commit 446258e). The model's clock term came
from a read of word 0, and its read deck read words 0 and 15. Those addresses change at the setup point
from 1111 to 0000 and back, so every address line moves the same way as its neighbours on the address
tracks. The macro's slowest reads, words 5, 13 and 2, move neighbouring lines in opposite directions,
and the extraction has 4 to 6.5 fF between neighbours, against 15 to 19 fF on each line. In a read of
word 2 on the whole extraction A0's latch output crossed half supply at the CLK rise in place of 0.35 ns
before it, and the word line rose 0.29 ns later than in the model's access deck read of the same word,
which carried all the wiring as capacitance to VSS. The access deck now keeps the capacitance between
two routed nets outside the columns between them, and reads word 5, whose address bits alternate, so
that every line moves against its neighbours. The read deck reads words 5, 10 and 5. At ss_cold the
model gives 2.136 ns, 0.8% short of the macro bench's read access and 7.3% long against its own read
deck, whose slowest read is 1.992 ns (model bench by hand at commit 34212e7). The model is also held
against the macro bench's read access by a goal of the project.

Planted header fault with no figure at sf_cold after the control block's resize
--------------------------------------------------------------------------------

The first CI run after the control block was resized for the wake at ss, 1.08 V, 85 C (commit 1d78c8a)
passed every row but did not count the planted header fault as caught: the faulted macro's collapsed
start at sf_cold, in the standby bench, stopped with "timestep too small" at 18.5 ns of its 20 ns, and a
run with no figure voids the row. Copies of that run's deck ran through with a time step of at most
500 ps or 200 ps and stopped again at 2 ns. The collapsed starts below 0 C now step at most 500 ps.
The faulted macro then gives 16.2 uA at sf_cold and 679 nA at ss_cold, and the good macro 9.65 and
15.64 nA, against 9.20 and 15.41 nA at 1 ns: those figures are the 20 ns point of a decaying
transient, which the time step moves by a few percent, and they bound the settled state from above.

Macro bench past its time-out on a slower machine
-------------------------------------------------

The macro bench ran 13.4 to 14.1 minutes a corner in the CI run of 7468a27, under its time-out of 20
minutes. On the machine of this work's runs, runs of it by hand at ss_cold, ff_hot and ss_hot_wcs with
other benches beside them were still going at 20 minutes and gave no figure. 200 ns of its deck took 213
and 216 CPU seconds on the extraction before and after the control block's resize, so the netlist was not
the cause. The time-out is now 40 minutes, and in the CI run of 4b11a43 the bench took 29.3 to 31.2
minutes a corner, over the plan's 15 minutes for one run, which stands in the pending list.
