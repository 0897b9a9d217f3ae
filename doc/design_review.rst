Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading of the plan
and the specification added five cases (R1 to R5). After the first cut, a review of the design as built
added findings 11 to 19, of which 16 to 18 concern the model, and three cases of its own (R6 to R8). A third
review covered retention and the drawn macro (findings 20 to 24), and a review of the built specification
added six cases (R9 to R14). Drawing the whole macro added three cases (R15 to R17), a crossing
of the drawn macro one more (R18), and the model's read deck one (R19).
Each finding is listed with its failing case, the fix in the design and the bench or test that covers it. Bench rows run at every corner unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inputs held only around the clock edges, so a flip-flop launching on either edge breaks setup or hold
       and the old word line fires onto the new address.
     - high
     - Input latches on CE, WE, A and D, open exactly while precharge is on and closed at CLK rise.
     - macro bench, inputs switching at the setup and hold edges and to the complement in between
       (function, function_tt).
   * - 2
     - CE and WE high during power-down fire a word line against a clamp sized for leakage, and the cell is
       written.
     - high
     - CLKE, and with it WEN and LE, is gated by the always-on PDB, and every word line has an always-on
       clamp.
     - macro bench: three write attempts with PD high, then bits_lost. The peak word line is printed as
       pd_wl_peak_mv (project row pd_word_line, at most 100 mV).
   * - 3
     - After a long sleep VDDP and the bitlines are near ground, and an access right after release flips the
       selected cell.
     - high
     - PD must fall 5 ns before a CLK rise, and the header and precharge recover VDDP in that time.
     - wake bench from the fully collapsed power-down state (project rows wake_cycles_collapsed,
       bits_lost_collapsed).
   * - 4
     - The standby figure included bench cells and was read before VDDP had settled.
     - high
     - VDD and VDDA have their own sources and the bench cells a third. The figure is the operating point
       with PD high and every cell held by .ic, followed by a short transient with the cells released and
       checked for their data.
     - standby bench (pd_current, project row standby_cells). The 500 us transient at ff_hot runs outside
       CI (``make records``) and ended at 181.7 nA, equal to the operating point. Below 0 C the operating
       point does not converge, and the bench takes the collapsed start of finding 13.
   * - 5
     - The power-down budget left out the Q drivers.
     - high
     - Q is a NOR2 on VDD with the power-down signal as its second input, sized from a leakage sweep.
     - standby bench, and the per-leaf leakage at ff_hot (``make records``) recorded in the README against
       idd_na.
   * - 6
     - The CPU budget did not close, and ngspice's default TMAX is the print step.
     - medium
     - Every transient sets TMAX, CLK stops while asleep, standby is an operating point.
     - one full signoff run with CPU time per bench and corner, recorded in the README.
   * - 7
     - Q glitches while the latch is open on a precharged bitline, so a first-crossing measure reports a
       fraction of the access time.
     - medium
     - Read access is the last half-supply crossing of any Q bit between CLK rise and fall. Reads alternate
       between complementary words.
     - unit tests of the measurement (glitching, steady and late bits), and reads_timed against reads_total
       in the macro bench's output.
   * - 8
     - The precharge races were never printed.
     - medium
     - The macro bench prints both margins at device thresholds, worst over every cycle.
     - project rows pch_off_margin (at least 0 ps) and pch_on_margin (at least 100 ps).
   * - 9
     - The mismatch rows moved vdd but not vdd_array, which overstates the read margin.
     - medium
     - The cell is fed from vdd_array and its word line and bitlines from vdd, both 1.08 V in those rows.
     - the bitcell deck prints vdd_cell and vdd_wl.
   * - 10
     - The stretch read margin was computed but never compared with 40 mV.
     - low
     - The results table marks rsnm_4sigma_mv met or unmet against 40 mV.
     - unit test of that step at mean 110 mV, sigma 18 mV (unmet) and mean 200 mV, sigma 25 mV (met).
   * - R1
     - PD released while CLK is high opens a word line onto discharged bitlines, with the input latches
       holding what they powered up with.
     - high
     - Power-down is latched on the always-on side while CLK is low, so a release takes effect only once CLK
       is low, with precharge on.
     - wake bench, release 0.5 ns after a CLK rise (wake_cycles_collapsed, bits_lost_collapsed).
   * - R2
     - Input pins at the supply in power-down feed the collapsed periphery through a transmission-gate latch.
     - high
     - Input pins reach transistor gates only. The power-down figure counts the current into VDD, VDDA and
       every input pin, and takes the worse of inputs high and low.
     - standby bench (pd_current).
   * - R3
     - PD launched by the CLK rise of the last write cuts the write short.
     - high
     - The same power-down latch lets PD act only once CLK is low, after the word line has fallen.
     - macro bench: PD rises 0.5 ns after the CLK rise of a write, and that word is the first read after
       wake-up (wake_cycles, bits_lost).
   * - R4
     - The function row could not see Q changing after the sample, a write disturbing Q, or a cycle with CE
       low writing.
     - medium
     - The macro bench checks Q at CLK fall and just before the next rise, and adds a read, a write of other
       data and a cycle with CE low and WE high, then reads both words.
     - macro bench (function, function_tt).
   * - R5
     - With a wake-up hold-off the first write after sleep would be dropped silently.
     - medium
     - No hold-off is built. The first cycle that the PD rule permits may access, and the wake bench writes
       in it.
     - wake bench, write in the first permitted cycle read back (project row first_write).
   * - 11
     - With the clock stopped high after a read, a PD rise is never taken: the header stays on, the word
       line stays high and Q is not forced low.
     - medium
     - The port rules say that the clock stops low and that PD acts from the next CLK fall. "PD may rise
       at any time" is withdrawn.
     - stopped_high bench at ff_hot: CLK stopped high for 40 ns after a read, PD raised, then CLK falls.
       PD was taken 700 ps after the fall, Q went low and no bit was lost (project rows
       stopped_pd_taken, stopped_bits_lost, stopped_q_low).
   * - 12
     - A PD rise a few hundred ps before the CLK rise of a write could cut CLKE, the word line and WEN into
       a runt, so each bit flips or not according to its mismatch.
     - high
     - PD is a synchronous input with a setup of 0.3 ns and a hold of 0.05 ns about the CLK rise, given
       in the datasheet. The window lies inside the other inputs', so the PD path is unchanged. The drawn
       macro keeps the hold but has no such setup, so PD rises after the last access's CLK fall.
     - ``make pd-window`` (outside CI), PD stepped in 50 ps about the rise: from 0.6 ns before to 0.1 ns
       after at ss_cold and ff_hot, where every step left the old word or the new one, and from 0.4 ns
       before to 0.05 ns after at tt, sf_cold and fs_hot. At sf_cold a PD rise 0.05 ns before the CLK
       rise left a mixed word, so the hold first stated as -0.05 ns became 0.05 ns.
   * - 13
     - At -20 C the power-down operating point does not converge, so standby, wake and first write had no
       figure there, and the macro bench's 1 us asleep barely discharges VDDP, so its wake figures there
       say nothing about a collapsed periphery.
     - high
     - The wake and first-write benches start from the fully collapsed state at every corner (VDDP and the
       16 bitlines at 0 V by ``.ic`` with the cells, then ``uic``). Below 0 C the standby bench takes the
       same start and prints ``collapsed_start = 1``, and its figure there is an upper bound.
     - wake, first_write and standby benches at every corner (wake_cycles_collapsed,
       bits_lost_collapsed, first_write, bits_lost_first_write, pd_current, standby_cells), each met
       at every corner. The power-down current from the collapsed start is 8.7 nA at ss_cold and
       12.6 nA at sf_cold. The claim in the Design failures document was corrected.
   * - 14
     - The CPU budget would not close once the column, co-simulation, model and faults were added.
     - high
     - Every new bench was timed at one corner before it joined CI, and the README keeps the table of runs.
     - the closing note's CPU and wall time of ``.ci/run`` in a fresh clone.
   * - 15
     - A falling BLB or a neighbouring column's bitline couples onto the floating BL that the read senses.
     - high
     - BL and BLB each run between supply lines on Metal2, and the column's outer tracks are supplies.
     - column bench on the extracted column: the read-one margin, held to at least 100 mV by a project
       row, is 497 mV at its worst corner (sf_cold).
   * - 16
     - The model's delay terms meet at seams that do not line up, and its bitline capacitance leaves out
       the devices, so a pass within 15% could be cancellation.
     - medium
     - The bitline term starts at the word line's threshold crossing, taken in the macro's first read
       with the level of VDDP and of BL at that moment, because VDDP sags by about 55 mV under the
       access. The cell's current follows the word line's rise from there (its current against the word
       line at BL halfway to the trip point, a DC sweep), and must remove C_BL times the swing to the
       trip point of the inverter on that VDDP. C_BL is the charge drawn from BL of the extracted column
       with all its devices between those two levels. The read-out is timed from the trip point, with a
       BL ramp of I_read / C_BL into the Q load.
     - model bench (model_agreement) at every corner, each term printed beside the read deck's own
       crossings: 4.0% at tt, 3.3% at ss_cold, 4.0% at ff_hot, 2.1% at sf_cold and 10.0% at fs_hot,
       the model short at each, and each term within 9% of its crossing. At fs_hot the deck's worst read
       is a 1, whose Q rises 65 ps after the slowest 0, a path the model leaves out. Unit tests of the
       equations with known answers.
   * - 17
     - A bitcell fault caught by rsnm reruns only the bitcell bench, so no model figure is shown to move.
     - medium
     - The model's margins are a DC-only command bench (model_margins) with project rows on its read
       margin (at least 50 mV) and write margin (at least 200 mV) at mean minus 3 sigma. The bitcell
       fault has a second entry, pull_up_short_model, against the write row, because the short pull-ups
       raise the read margin.
     - the faults check. With the fault the model's write margin at sf_cold falls from 331.9 to
       185.3 mV.
   * - 18
     - A sigma from threshold mismatch alone leaves every device's spread low.
     - medium
     - Each of the six devices is shifted by plus and minus one sigma of delvto, factuo, dw and dl in
       turn (the kit's values, scaled by area as its mismatch library scales them) in the bitcell bench's
       own DC decks. The sensitivities add in quadrature for each lobe of the butterfly, and the smaller
       lobe's mean and sigma follow from the two lobes' joint spread.
     - goal model_sigma_ratio, the model's worst sigma over the bitcell bench's worst, within 0.8 to
       1.2. The model gives 10.7 to 10.9 mV at the five corners against 10.7 mV from 100 samples
       (ff_hot), and 92.5 mV at mean minus 3 sigma at ff_hot against 93.3 mV.
   * - 19
     - The drawn leaves carried estimated wire loads, which LVS refuses.
     - low
     - The wire loads were removed from the bitcell, the only drawn leaf that had them.
     - the column configuration's lvs.
   * - R6
     - The header leaked 32.2 nA at ff_hot against the plan's 30 nA.
     - low
     - The header PMOS is 0.14 um long instead of 0.13 um. The decap was then cut from 1.47 to 0.89 pF to
       keep VDDP's recovery within the plan's 3 ns.
     - leakage record (``make records``): the header leaks 22.8 nA at ff_hot. Header bench: recovery
       2.8 ns at ss_cold.
   * - R7
     - The leaf figures of the first cut (VDDP recovery, droop, inrush, the read path) came from scratch
       benches that were not kept, run with the old NMOS decap.
     - medium
     - Each block has its shortest bench in ``benches/``: header (recovery from 0 V, inrush, droop),
       decoder (CLKE to word line), control (precharge races and the PD latch) and column.
     - ``make crossings`` and the README's tables, each figure with its run.
   * - R8
     - The two wake decks differed only in their title and include, every whole-macro deck repeated the
       supply, macro and harness lines, and two readers parsed the same tables.
     - low
     - Shared includes (``benches/dut.spice``, ``benches/wakeup.spice``) and one table reader.
     - the unit tests and every whole-macro bench.
   * - 20
     - The retention margin deck solves 790 devices at every point of a 1 mV butterfly, 70 to 80 CPU
       minutes for 100 samples at five corners.
     - high
     - Each sample solves the array, the footer and the clamp once, then the butterfly of a half-cell pair
       apart from the array at the VSSA that the array gave in the same sample, in 5 mV steps.
     - retention_margin bench, timed at ff_hot before it joined CI: 4.1 to 4.3 CPU minutes a corner (4.2 to 4.9 in CI runs),
       over the plan's 3, because each sample still builds the 790-device netlist with its own mismatch
       models (1.3 s). Listed in ``signoff/pending``; the figure is in the README's table of runs.
   * - 21
     - The footer that meets the read bump leaks more than the retention budget allows, and its gate
       tunnelling is in no budget.
     - medium
     - The footer was sized first (24 um, 13.7 mV in a read at ff_hot in the sweep), then the clamp
       (0.3 by 0.13 um, narrow rather than long). The footer's off current turned out far below the plan's
       1.8 nA per um, and its gate tunnels 8.2 nA at ff_hot in plain power-down.
     - ``make footer-sweep`` (the sweep tables are in the datasheet), the macro bench's highest VSSA in a
       read (vssa_read_rise), retention_current and pd_current at every corner.
   * - 22
     - The row drivers were planned at 1.87 um a row against the drawn column's 1.66 um.
     - low
     - The column's redraw for VSSA keeps its 1.66 um row pitch, mirrored pairs and 1.2 um tie row. The macro
       script takes the rows from the column script (``row_origins``) and draws the row drivers in two
       columns of 3.32 um slots, each slot holding a mirrored pair, with the tie gap repeated.
     - the macro's DRC and LVS (``signoff/macro.toml``), and its function bench on the extraction.
   * - 23
     - At -20 C VSSA reaches the clamp level only after milliseconds, so a short transient never sees it.
     - low
     - The retention benches first solve the array, the footer and the clamp alone and start the macro from
       that VSSA, and again from 0 V. Below 0 C the macro starts from the collapsed periphery with VSSA
       held at its start for the first nanosecond (the Design failures document gives the reason).
     - retention and retention_wake at every corner and at the seven crossings.
   * - 24
     - The model's clock term, VDDP and V_BL came from the first nanosecond of the macro's first read, so a
       third of model_agreement compared the macro with itself, and the read-1 path at fs_hot was missing.
     - medium
     - A deck of the header, footer, control, input latches and decoder on eight extracted columns gives
       CLK to the word line at Vtn, CLK to LE, VDDP and V_BL. A read-buffer deck gives LE to Q for a read
       1, and the model takes the slower of the read-0 and read-1 paths.
     - model bench (model_agreement) at every corner, each term printed beside the read deck's crossings.
   * - R9
     - The model's clock term came from the macro it is compared with (finding 24).
     - medium
     - As finding 24.
     - model bench at every corner.
   * - R10
     - The README opened with material that had moved to the datasheet.
     - low
     - The README opens with the design, its block diagram and a short table of the specification's rows.
     - reading the README.
   * - R11
     - ``make curves`` and ``make doc/column.png`` import matplotlib, which nothing installed.
     - low
     - ``setup.sh`` installs make, g++ and the Python packages of ``requirements.txt``, matplotlib among
       them, and ``.ci/run`` calls it.
     - ``.ci/run`` in a fresh clone with an empty HOME.
   * - R12
     - The header bench loaded VDDP with an estimate of the bitlines.
     - low
     - It loads VDDP with eight columns, extracted where the column has its layout.
     - header bench at the five corners and the seven crossings, in the datasheet and the README.
   * - R13
     - stopped_high read every word back, 3.3 CPU minutes at ff_hot.
     - low
     - It reads one word after the sleep and checks every cell's nodes at the end.
     - stopped_high at ff_hot (stopped_bits_lost), 0.5 CPU minutes in the CI run of commit 2f65043.
   * - R14
     - The stimulus writer lived in the measuring package, as its largest file.
     - low
     - It moved to a package of its own, ``stimulus``, with its tests. The stimulus files came out identical
       but for the generator named on their first line.
     - the unit tests, and a comparison of every stimulus file before and after the move.
   * - R15
     - Eight drawn columns side by side failed the wide-metal space and the via space in their periphery,
       though one column alone was clean.
     - medium
     - The read buffer's long VDD and VDDP tracks keep 0.24 um from the merged edge tracks, the right-hand
       edge vias sit off the left-hand ones, and the write driver's WEN stubs stay short (the Design failures
       document gives the details).
     - the macro's DRC, and the column's DRC and LVS alone.
   * - R16
     - The model's access deck took the leaves without wire loads once they were drawn, while the drawn
       macro's routing adds 10 to 40 fF to CLKE, LE, PCHB, WEN, PDC, the latches' clocks and the address
       lines.
     - medium
     - The access deck takes each routed net's capacitance from the macro's extraction, less what the
       columns' own extraction already holds, as a lumped load on that net (``wire_loads``).
     - model bench (model_agreement) at every corner, and the model's unit tests.
   * - R17
     - Drawn, the address latches and the predecoder were too slow for the 0.5 ns setup, and the larger
       latches then loaded LATGB so that the 0.3 ns hold failed at ss_cold.
     - high
     - The latch's input stage and output inverter and the predecoder's gates have twice their width, and
       the control block's LATGB inverter is 3.6 um. The address latch still resolved the wrong way at
       ss_cold in a wake-up read with 0.5 ns of setup, so the inputs' setup is 1.0 ns.
     - the macro bench (function, function_tt, which count the wake-up reads after the first correct
       one) and the macro's function bench at every corner.
   * - R18
     - At ss, 1.08 V, 85 C with slow passives, a first write after a collapsed release hit word 15, since
       the address latches opened late.
     - high
     - Delay chain, precharge and LATG resized to follow VDDP.
     - first_write_hot_slow (crossings).
   * - R19
     - Held against words 0 and 15, the model fell 15.2% short of the macro's read access at ss_cold.
     - medium
     - Access deck with the address lines' coupling, reading word 5; read deck words 5 and 10.
     - model_agreement, goal model_macro_error_pct.
