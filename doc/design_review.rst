Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading of the plan
and the specification added five cases (R1 to R5). Each finding is listed with its failing case, the fix in
the design and the bench or test that covers it. Bench rows run at every corner unless a row says otherwise.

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
     - wake bench from the settled power-down state (project rows wake_cycles_settled, bits_lost_settled).
   * - 4
     - The standby figure included bench cells and was read before VDDP had settled.
     - high
     - VDD and VDDA have their own sources and the bench cells a third. The figure is the operating point
       with PD high and every cell held by .ic, followed by a short transient with the cells released and
       checked for their data.
     - standby bench (pd_current, project row standby_cells). The 500 us transient at ff_hot runs outside
       CI (``make records``) and ended at 181.7 nA, equal to the operating point. At ss_cold and sf_cold
       the operating point does not converge, and those rows are pending.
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
     - wake bench, release 0.5 ns after a CLK rise (wake_cycles_settled, bits_lost_settled).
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
