tisram
======

tisram is a 16-word by 8-bit single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv devices
only, for 1.08 to 1.32 V and -20 to 85 C. It buffers the samples of a wearable ECG patch that sleeps
between beats. It reads within 5 ns of the clock edge at 50 MHz and keeps its data in power-down, where
a PMOS header switches the periphery off while the array stays on its own supply.

Every figure below names its source. "Extracted" is a whole-macro bench with eight copies of the drawn
column's extracted netlist (capacitance only) and the rest of the macro from its schematics, or a bench
of the extracted column alone. "Schematic" is a bench of schematic leaves only, and "model" is the
Python read-delay and margin model. Unless a table says otherwise, the figures come from the CI run of
commit 74f9e1e (``.ci/run`` in a fresh clone).

Block diagram
-------------

::

          CE WE A[3:0] D[7:0]      CLK                         PD
           |  |    |      |         |                           |
     +-----v--v----v------v---------v-----+      +--------------v-------------+
     | input latches, open while          |      | PD latch (takes effect     |
     | precharge is on                    |<-----|  only while CLK is low)    |
     | control: CLKE, WEN, LE, PCHB       | PDB  | weak header gate driver    |
     |  (precharge off fast, on slow)     |      | word-line clamp gate PDC   |
     +-----+-----------------------+------+      +--------------+-------------+
           | A, CLKE               | PCHB WEN LE D              |
     +-----v--------------+  +-----v------------------------+   |   VDD
     | 2 x 2-to-4 predec. |  | 8 columns                    |   |    |
     | 16 NAND3 + WL drv. |->|  precharge and equalizer     |   +--> header PMOS --> VDDP
     | always-on clamps   |WL|  16 bitcells on BL/BLB, VDDA |        (periphery supply)
     +--------------------+  |  NMOS write driver           |
                             |  read inverter, latch, NOR2  |--> Q[7:0] (on VDD, low in PD)
                             +------------------------------+

The periphery runs on VDDP behind the header. The array runs on VDDA. The PD latch, the header's gate
driver, the word-line clamps and the Q stage run on VDD and stay on in power-down.

Ports
-----

=========== ========= ======== ==============================================================
Port        Direction Supply   Function
=========== ========= ======== ==============================================================
CLK         in        VDDP     Precharge while low, access while high
CE          in        VDDP     Chip enable. With CE low no word line fires and Q holds
WE          in        VDDP     1 writes D, 0 reads onto Q
A3..A0      in        VDDP     Word address
D7..D0      in        VDDP     Write data
Q7..Q0      out       VDD      Read data, held through CLK low and through writes, low in power-down
PD          in        VDD      Power-down. The periphery is switched off and the array keeps its data
VDD         supply             Always-on supply: header, PD latch, word-line clamps, Q stage
VDDA        supply             Array supply, tied to VDD in this release
VSS         ground
=========== ========= ======== ==============================================================

The bus bits are separate pins, because ngspice's control language cannot name a node that holds
brackets.

Operation
---------

While CLK is low the precharge holds BL and BLB of every column at VDDP, and the input latches on CE,
WE, A and D are open. At the CLK rise the latches close, precharge turns off, and with CE high the
selected word line rises. A read discharges one bitline of each column, a skewed inverter on BL
switches before BL reaches half supply, and a latch passes the result to Q, which may glitch before it
settles. A write pulls BL or BLB to ground through the NMOS write driver, and Q keeps the last word
read. When CLK falls the output latch closes and the word line and the write driver turn off before the
precharge turns back on. With CE low no word line fires and Q holds.

PD passes a latch on VDD that is open while CLK is low, so PD acts only from a CLK fall. In power-down
the header turns off, every word line is clamped low, CLKE, WEN and LE are forced low, and Q is driven
low. VDDP and the bitlines then decay through leakage, and the cells keep their data on VDDA. CE, WE,
A and D may toggle during power-down and are ignored.

PD must fall at least 5 ns before the CLK rise of the first access, and that cycle may already write.
The header and the precharge restore a fully collapsed VDDP and its bitlines in that time, so no wake-up
cycle is lost. The clock must stop low, as a clock gate leaves it. With the clock stopped high a PD rise
is not taken until CLK falls, and until then the header stays on and Q is not forced low.

Timing
------

Read access is the time from the CLK pin's rise through half supply to the last half-supply crossing of
any Q pin before the CLK fall, glitches included, over every read of the macro bench that moves Q. Each
Q pin is loaded by 10 fF of wire and one sg13g2_inv_1. The benches drive every input through an sg13g2_buf_1 on a bench supply of
its own.

========= =========== ============= =============== =========================
Corner    Read access VDDP recovery Wake-up         Supply, temperature
========= =========== ============= =============== =========================
tt        0.90 ns     1.83 ns       1 cycle         1.20 V, 27 C
ss_cold   1.57 ns     2.80 ns       1 cycle         1.08 V, -20 C
ff_hot    0.62 ns     1.31 ns       1 cycle         1.32 V, 85 C
sf_cold   1.18 ns     2.05 ns       1 cycle         1.08 V, -20 C
fs_hot    1.21 ns     2.43 ns       1 cycle         1.08 V, 85 C
========= =========== ============= =============== =========================

Read access is extracted (macro bench). VDDP recovery is the time from the PD fall to VDDP at 90% with
VDDP and 16 bitlines starting at 0 V (header bench, schematic, run on the benches of commit ee05ec2).
Wake-up counts cycles from the PD release to the first correct read, after 1 us asleep (macro bench)
and from the fully collapsed state (wake bench), both extracted.

Inputs
~~~~~~

CE, WE, A and D must be stable from 0.5 ns before to 0.3 ns after each CLK rise. Every bench runs
with these edges and drives the complement of the next value in between. PD has a setup of 0.3 ns and
a hold of 0.05 ns about the CLK rise of an access. A PD rise at least 0.3 ns before the rise drops that
cycle with its word line held low, and a PD rise at least 0.05 ns after the rise lets the cycle complete.
Inside that window the cycle may be dropped, completed, or, at sf_cold, leave a word with some bits
written and some not.

The window was characterised at every corner, outside CI, at the driver's input, which leads the pin by
one sg13g2_buf_1 (about 0.1 ns):

========= ========================= ========================== ============================
Corner    CE, WE, A, D: setup, hold PD: last dropping offset   PD: first completing offset
========= ========================= ========================== ============================
tt        0.1 ns, 0.1 ns            -0.10 ns                   -0.05 ns
ss_cold   0.1 ns, 0.1 ns            -0.15 ns                   -0.10 ns
ff_hot    0.1 ns, 0.1 ns            -0.10 ns                   -0.05 ns
sf_cold   0.1 ns, 0.1 ns            -0.10 ns                   0 ns
fs_hot    0.1 ns, 0.1 ns            -0.15 ns                   -0.10 ns
========= ========================= ========================== ============================

The inputs' columns come from ``make input-window`` (extracted, on the benches of commit 459f78c): the
inputs of a write and of the read that follows hold their values only from the setup before to the
hold after the rise, with the complement outside, stepped from 0 to 0.4 ns in 0.1 ns steps with the
other limit at 0.5 or 0.3 ns. At 0 ns either limit leaves a wrong word at every corner, and from 0.1 ns
on the word and the complementary word read back correctly. The PD columns come from the PD window bench
(extracted), which raises PD in 50 ps steps about the CLK rise of a write and reads the word back. An
offset is the PD rise less the CLK rise. ss_cold and ff_hot ran from -0.6 to 0.1 ns at commit 44a9c86
(``make pd-window``), and tt, sf_cold and fs_hot from -0.4 to 0.05 ns on the benches of commit ee05ec2.
At sf_cold an offset of -0.05 ns left a mixed word, which sets the hold of 0.05 ns.

Power
-----

Active power is 39.9 uW at tt (1.2 V, 27 C, 50 MHz), over eleven cycles that alternate a write of a
word's complement with a read of the complementary address, counted from VDD and VDDA (power bench,
extracted). The specification's limit is 80 uW.

========= ================== =========================== ==================
Corner    Power-down current Inrush, eight bitlines       VDDP droop
========= ================== =========================== ==================
tt        3.2 nA             1.31 mA                     82 mV
ss_cold   8.7 nA             0.82 mA                     65 mV
ff_hot    175.1 nA           1.84 mA                     98 mV
sf_cold   12.6 nA            1.08 mA                     72 mV
fs_hot    45.9 nA            0.87 mA                     71 mV
========= ================== =========================== ==================

The power-down current counts VDD, VDDA and every input pin, inputs high or low, whichever is worse
(standby bench, extracted). The specification's limit is 250 nA at ff_hot. At tt, ff_hot and fs_hot it is
the settled state with PD high. At ss_cold and sf_cold that operating point does not converge, and the
figure comes from the fully collapsed state (VDDP and the bitlines at 0 V), which bounds it from above,
because the header and the access devices leak most there. A 500 us run from power-down entry at ff_hot
ends at the same 175.1 nA (``make records`` at commit 08ab53f, extracted). Inrush and droop are taken when
the precharge restores eight bitlines from 0 V with the header on (header bench, schematic, with an
estimate of the bitlines' load, run on the benches of commit ee05ec2).

Margins
-------

The margins are taken on one bitcell at 1.08 V on both supplies, on the schematic. The read noise
margin is the side of the largest square in the smaller lobe of the butterfly with the word line on and
both bitlines at the supply. The write margin is the highest BL voltage that still flips the cell with
the word line on and BLB at the supply.

========= ============================ ============================ ============== ==============
Corner    Read margin, mean -          Write margin, mean -         Read margin    Read margin
          3 sigma, samples / model     3 sigma, samples / model     mean           sigma
========= ============================ ============================ ============== ==============
tt        151.1 / 149.6 mV             412.1 / 407.3 mV             182.3 mV       10.40 mV
ss_cold   196.0 / 194.2 mV             325.8 / 321.4 mV             227.4 mV       10.46 mV
ff_hot    93.3 / 92.5 mV               497.5 / 492.0 mV             125.5 mV       10.72 mV
sf_cold   188.1 / 186.1 mV             336.2 / 331.9 mV             219.6 mV       10.50 mV
fs_hot    105.1 / 104.3 mV             491.3 / 485.6 mV             136.7 mV       10.53 mV
========= ============================ ============================ ============== ==============

The 100 samples are fixed-seed mismatch runs of the bitcell bench. The specification's limits are 50 mV
and 200 mV at mean minus 3 sigma. The read margin at mean minus 4 sigma, the worst mean less four times
the worst sigma, is 82.6 mV against the stretch row's 40 mV. The model's figures come from the margin
bench described below. Its worst read-margin sigma is 10.93 mV, 1.02 times the samples' 10.72 mV.

The plots below are drawn by ``make curves`` (the model's code of commit ab8f7ea): the read noise margin
of the bitcell bench's 100 samples at tt, the nominal butterfly at tt, and the model's margins at tt
over supply and temperature beside the 100-sample figures at the five corners, all on the schematic.

.. image:: rsnm_histogram.png
   :alt: read noise margin of the 100 samples at tt and 1.08 V

.. image:: butterfly.png
   :alt: butterfly curve of the nominal cell at tt and 1.08 V

.. image:: margins.png
   :alt: read and write margin at mean minus 3 sigma against supply and temperature

Read-access model
-----------------

The model gives read access at one corner as

   t_access = t_CLK-Vtn + C_BL (V_BL - V_trip) / I_read + t_trip-Q

t_CLK-Vtn is the time from the CLK rise to the selected word line at the NMOS threshold, where the cell
starts to discharge BL. V_BL is the level of BL at that moment, a little above VDD because the precharge
and word-line edges couple onto it, and V_trip is the read inverter's switching point on VDDP as it
stands then, some 55 mV below VDD at tt. C_BL is the charge drawn from BL of the extracted column, with
all its devices, while BL is pulled from V_BL to V_trip, divided by that swing. I_read is the cell's
current into BL with the word line at that VDDP and BL halfway through its swing. The bitline term is
the time for that current, following the word line's rise from its threshold, to remove the charge, so
the equation's fraction is its limit for a word line that rises at once. t_trip-Q is the time from BL
crossing V_trip to Q at half supply, driven by a BL ramp of I_read / C_BL into the Q load.

The model bench simulates each term at the corner that it is given: the cell's read current, the
inverter's trip point, C_BL and the read-out on the extracted column. The clock term, VDDP and V_BL come
from the first nanosecond of the macro's first read. It then runs a three-cycle read deck of the macro
with the same load and definition of read access as the macro bench, and prints the model against it.

========= ============ =========== ======= ===================================
Corner    Model        Read deck   Error   Terms: clock, bitline, read-out
========= ============ =========== ======= ===================================
tt        0.865 ns     0.901 ns    4.0%    -3%, -3%, -6%
ss_cold   1.517 ns     1.569 ns    3.3%    -6%, 0%, -5%
ff_hot    0.597 ns     0.622 ns    4.0%    -2%, -4%, -7%
sf_cold   1.155 ns     1.180 ns    2.1%    -3%, -1%, -3%
fs_hot    1.084 ns     1.204 ns    10.0%   -5%, -2%, -8%
========= ============ =========== ======= ===================================

Each term is given as its distance from the deck's own crossing times. The simulated parameters were:

========= ========= ========= ========== ========== ==========
Corner    C_BL      I_read    V_trip     VDDP       V_BL
========= ========= ========= ========== ========== ==========
tt        19.1 fF   42.6 uA   612 mV     1145 mV    1233 mV
ss_cold   19.6 fF   23.5 uA   546 mV     1037 mV    1115 mV
ff_hot    19.2 fF   61.2 uA   687 mV     1255 mV    1350 mV
sf_cold   19.5 fF   27.7 uA   584 mV     1035 mV    1114 mV
fs_hot    19.4 fF   34.1 uA   518 mV     1031 mV    1108 mV
========= ========= ========= ========== ========== ==========

The specification's limit is 15%. At fs_hot the deck's slowest read is a 1, whose Q rises about 65 ps
after the slowest 0 once the latch opens, a path that the model does not hold. The slowest 0 of the
deck there is 1.139 ns.

The margin model takes the mean of the read and write margins from the nominal butterfly and write sweep,
and their sigma from plus and minus one sigma runs of each of the cell's six devices in each of the kit's
four mismatch parameters (threshold, mobility factor, width and length offsets), combined in quadrature.
The read margin is the smaller of two lobes, so each lobe gets its own sensitivities, and the smaller
one's mean and sigma follow from the two lobes' joint normal spread.

Outside CI, ``make curves`` runs the model's terms and margins at tt over 1.08, 1.2 and 1.32 V and -20,
27 and 85 C, and the read deck and the 100-sample bitcell bench at the five corners. The plot below shows
the model's read access at tt (model, with the extracted column in C_BL and the read-out) beside the read
deck's at the five corners (extracted), from that target's run on the code of commit ab8f7ea.

.. image:: read_access.png
   :alt: read access from the model against supply and temperature, with the read deck at the corners

Self-test
---------

``rtl/selftest.sv`` is synthesisable SystemVerilog on VDD. After reset it writes every word with its
address in the low nibble and the complement in the high one, reads every word back and compares, then
raises done, and pass if every word matched. It launches the macro's inputs on the falling clock edge,
which gives them half a cycle of setup and hold, samples Q on the next falling edge, and holds PD low.
done rises at the 33rd falling edge after reset.

=========== ========= ==========================================================
Port        Direction Function
=========== ========= ==========================================================
clk         in        The macro's CLK
rst_n       in        Asynchronous reset, active low
q[7:0]      in        The macro's Q
ce, we      out       The macro's CE and WE, set with the address
a[3:0]      out       Address
d[7:0]      out       Write data
pd          out       Held low
done        out       High once every word has been read back
pass        out       High with done if every word matched
=========== ========= ==========================================================

=========================================================== ===================================
Check                                                       Result
=========================================================== ===================================
Icarus bench on the behavioural macro, with stuck Q bits    0 failures
and flipped words that must clear pass
Reset test in Icarus, unknown outputs after reset           0
Co-simulation through Verilator and d_cosim on the          pass at all five corners
transistor macro (extracted)
OpenROAD flow on sg13g2_stdcell, route violations           0
Worst setup slack, slow and fast corners, 5% derate         3.96 ns
Worst hold slack, slow and fast corners, 5% derate          0.18 ns
Cells after synthesis, die                                  98 (28 flip-flops), 2144 um2, 119.55 um square
=========================================================== ===================================

The co-simulation drives the macro through the same bench buffers and Q loads as the other benches,
starting from every word at the complement of the self-test's pattern. The flow's constraints take
the macro's setup of 0.5 ns and hold of 0.3 ns for the outputs and a read access of at most 5 ns for Q.

Layout and area
---------------

One bitline column is drawn: 16 cells mirrored in pairs, the precharge and equalizer above them, and the
write driver and read buffer below, 3.05 by 51.13 um (155.9 um2), on the kit's ordinary logic rules. BL
and BLB run on Metal2 between supply lines, so that eight columns abut with supplies between their
bitlines. The decoder, control and header are not drawn, so the macro's area is not given. The column
passes the kit's DRC with 0 errors, matches its schematic in LVS, and holds 86.2 fF of extracted wiring.

.. image:: column.png
   :alt: the drawn column, precharge at the right

Results
-------

Every row of the specification and the project's own rows, with its worst figure over the corners. The
limit is the specification's unless the row is marked as the project's.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 16 18

   * - Row
     - Worst figure
     - Where
     - Limit
     - Source, bench
   * - function_tt
     - 0 bits
     - tt
     - 0
     - extracted, macro
   * - function
     - 0 bits
     - all five
     - 0
     - extracted, macro
   * - read_access
     - 1.57 ns
     - ss_cold
     - at most 5 ns
     - extracted, macro
   * - wake_cycles
     - 1 cycle
     - all five
     - at most 3
     - extracted, macro
   * - bits_lost
     - 0 bits
     - all five
     - 0
     - extracted, macro
   * - rsnm, mean - 3 sigma
     - 93.3 mV
     - ff_hot
     - at least 50 mV
     - schematic, bitcell, 100 samples
   * - write_margin, mean - 3 sigma
     - 325.8 mV
     - ss_cold
     - at least 200 mV
     - schematic, bitcell, 100 samples
   * - rsnm_mean (stretch)
     - 125.5 mV
     - ff_hot
     - at least 40 mV
     - schematic, bitcell, 100 samples
   * - rsnm_sigma (stretch)
     - 10.72 mV
     - ff_hot
     - at most 100 mV
     - schematic, bitcell, 100 samples
   * - rsnm_4sigma_mv (stretch goal)
     - 82.6 mV
     - worst mean and sigma
     - at least 40 mV
     - schematic, bitcell, 100 samples
   * - pd_current
     - 175.1 nA
     - ff_hot
     - at most 250 nA
     - extracted, standby
   * - active_power
     - 39.9 uW
     - tt
     - at most 80 uW
     - extracted, power
   * - model_agreement
     - 10.0%
     - fs_hot
     - at most 15%
     - model against extracted, model
   * - selftest_cosim
     - pass
     - all five
     - pass
     - extracted, cosim
   * - selftest_bench
     - 0 failures
     -
     - 0
     - Icarus, selftest
   * - selftest_reset
     - 0 unknown outputs
     -
     - 0
     - Icarus, selftest
   * - flow_routing
     - 0 violations
     -
     - 0
     - OpenROAD flow, flow
   * - flow_setup
     - 3.96 ns
     - slow
     - at least 0
     - OpenROAD flow, flow
   * - flow_hold
     - 0.18 ns
     - fast
     - at least 0
     - OpenROAD flow, flow
   * - column_function
     - 0 bits
     - all five
     - 0
     - extracted, column
   * - column_mismatch, 4 samples at ss_cold, ff_hot and sf_cold
     - 0 bits
     - all 12
     - 0
     - extracted, column
   * - column_area (stretch)
     - 155.9 um2
     -
     - reported
     - layout
   * - column_read_time (stretch)
     - 0.90 ns
     - ss_cold
     - reported
     - extracted, column
   * - read_one_margin (project)
     - 496.6 mV
     - sf_cold
     - at least 100 mV
     - extracted, column
   * - pch_off_margin (project)
     - 104.2 ps
     - ff_hot
     - at least 0
     - extracted, macro
   * - pch_on_margin (project)
     - 171.8 ps
     - ff_hot
     - at least 100 ps
     - extracted, macro
   * - pd_word_line (project)
     - 20.0 mV
     - sf_cold
     - at most 100 mV
     - extracted, macro
   * - wake_cycles_collapsed (project)
     - 1 cycle
     - all five
     - at most 3
     - extracted, wake
   * - bits_lost_collapsed (project)
     - 0 cells
     - all five
     - 0
     - extracted, wake
   * - first_write (project)
     - 0 bits
     - all five
     - 0
     - extracted, first_write
   * - bits_lost_first_write (project)
     - 0 cells
     - all five
     - 0
     - extracted, first_write
   * - standby_cells (project)
     - 0 cells
     - all five
     - 0
     - extracted, standby
   * - power_function (project)
     - 0 bits
     - tt
     - 0
     - extracted, power
   * - stopped_pd_taken (project)
     - 700 ps after the fall
     - ff_hot
     - at least 0
     - extracted, stopped_high
   * - stopped_bits_lost (project)
     - 0 bits
     - ff_hot
     - 0
     - extracted, stopped_high
   * - stopped_q_low (project)
     - 0 bits
     - ff_hot
     - 0
     - extracted, stopped_high
   * - model_read_margin (project)
     - 92.5 mV
     - ff_hot
     - at least 50 mV
     - model, model_margins
   * - model_write_margin (project)
     - 321.4 mV
     - ss_cold
     - at least 200 mV
     - model, model_margins
   * - model_rsnm_sigma (stretch)
     - 10.93 mV
     - sf_cold
     - at most 100 mV
     - model, model_margins
   * - model_sigma_ratio (goal)
     - 1.02
     -
     - 0.8 to 1.2
     - model over schematic

Every row is met. The faults check plants four faults in copies of the project, and each is caught: the
header's gate driver fed from VDDP (pd_current), the bitcell's pull-ups at 0.13 um instead of 0.4 um
(write_margin, and in an entry of its own model_write_margin), the pull-up's source contact left out of
the drawn cell (the column's LVS), and a self-test that compares the low nibble alone (selftest_bench).
With the pull-up fault applied by hand, the model's write margin at sf_cold fell from 331.9 to 185.3 mV.
