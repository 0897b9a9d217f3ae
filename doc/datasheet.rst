tisram
======

tisram is a 16-word by 8-bit single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv devices
only, for 1.08 to 1.32 V and -20 to 85 C. It buffers the samples of a wearable ECG patch that sleeps
between beats. It reads within 5 ns of the clock edge at 50 MHz and keeps its data in power-down, where
a PMOS header switches the periphery off while the array stays on its own supply, and in retention,
where the array's ground rail is also raised behind an NMOS footer to cut the array's leakage.

Every figure below names its source. "Extracted" is a whole-macro bench on the extracted netlist of the
whole drawn macro (capacitance only), or a bench of the extracted column alone. Where a figure comes
from a run made before the whole macro was drawn, its text names that run and says "extracted column":
eight copies of the drawn column's extraction with the rest of the macro from its schematics.
"Schematic" is a bench of schematic leaves only, and "model" is the Python read-delay and margin model.
Unless a table says otherwise, the figures come from the CI run of commit 4b11a43 (``.ci/run`` in a
fresh clone).

Block diagram
-------------

::

          CE WE A[3:0] D[7:0]      CLK                        PD   RET
           |  |    |      |         |                          |    |
     +-----v--v----v------v---------v-----+      +-------------v----v-----------+
     | input latches, open while          |      | PD latch (takes effect only  |
     | precharge is on                    |<-----|  while CLK is low)           |
     | control: CLKE, WEN, LE, PCHB       | PDB  | weak header gate driver      |
     |  (precharge off fast, on slow)     |      | word-line clamp gate PDC     |
     +-----+-----------------------+------+      | footer gate, low only with   |
           | A, CLKE               |             |  PD taken and RET high       |
           |                       |             +-------------+----------------+
     +-----v--------------+  +-----v------------------------+  |
     | 2 x 2-to-4 predec. |  | 8 columns                    |  |   VDD --> header PMOS --> VDDP
     | 16 NAND3 + WL drv. |->|  precharge and equalizer     |  |           (periphery supply)
     | always-on clamps   |WL|  16 bitcells, VDDA to VSSA   |  |
     +--------------------+  |  NMOS write driver           |  +-> VSSA --> footer NMOS --> VSS
                             |  read inverter, latch, NOR2  |      \--> clamp diode ---/
                             +--------------+---------------+
                                            +--> Q[7:0] (on VDD, low in power-down)

The periphery runs on VDDP behind the header. The array runs between VDDA and its ground rail VSSA,
which the footer joins to VSS. The PD latch, the header's gate driver, the footer's gate, the word-line
clamps and the Q stage run on VDD and stay on in power-down.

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
RET         in        VDD      Retention. With PD taken, the footer turns off and the array's ground rail
                               rises to the clamp's level. Ignored while PD is low
VDD         supply             Always-on supply: header, footer gate, PD latch, word-line clamps, Q stage
VDDA        supply             Array supply (the cells' PMOS sources and n-well), tied to VDD in this
                               release. The array's ground rail VSSA is internal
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
cycle is lost. The slowest case is ss devices with the slow corner's passives at 1.08 V and 85 C, where
the input latches, which power up holding ones, open 1.55 ns before the first CLK rise and the address
lines settle 0.45 ns before it, and with the release moved to 4.5 ns before the rise only the right
word line still fires (runs by hand on the crossings configuration's extracted deck at commit 446258e).
A first write there lands in its word (crossings configuration, extracted, CI run of commit 4b11a43). The clock must stop low, as a clock gate leaves it. With the clock stopped high a PD rise
is not taken until CLK falls, and until then the header stays on and Q is not forced low.

RET acts only through the PD latch's output, so it is ignored while PD is low and may change at any time,
CLK included, while PD is high. With PD taken and RET high the footer turns off, and it turns on again
when RET falls or when PD is released, together with the header, so leaving retention needs no edge of
RET and costs no cycle. On entry the footer's gate falls about 2.7 ns after the last word line at ff_hot,
because its NAND2 pulls down through long devices (2.66 ns, modes bench, extracted). The modes bench
toggles RET while the macro reads and writes, raises and lowers RET during
power-down, raises PD with RET high just after a read's CLK fall and during a read, and releases PD with
RET high and 1 ns after RET falls, with no wrong bit and no cell lost.

Timing
------

Read access is the time from the CLK pin's rise through half supply to the last half-supply crossing of
any Q pin before the CLK fall, glitches included, over every read of the macro bench that moves Q. Each
Q pin is loaded by 10 fF of wire and one sg13g2_inv_1. The benches drive every input through an sg13g2_buf_1 on a bench supply of
its own.

========= =========== ============= =============== =========================
Corner    Read access VDDP recovery Wake-up         Supply, temperature
========= =========== ============= =============== =========================
tt        1.00 ns     1.96 ns       1 cycle         1.20 V, 27 C
ss_cold   2.15 ns     2.96 ns       1 cycle         1.08 V, -20 C
ff_hot    0.68 ns     1.41 ns       1 cycle         1.32 V, 85 C
sf_cold   1.33 ns     2.21 ns       1 cycle         1.08 V, -20 C
fs_hot    1.35 ns     2.61 ns       1 cycle         1.08 V, 85 C
========= =========== ============= =============== =========================

Read access is extracted (macro bench), over the reads before power-down and the sixteen final reads;
the three reads of the wake-up after 1 us asleep, which the wake-up count judges and, after the first
correct one, the function row, took at most 2.23 ns (ss_cold). With eight copies of the drawn column's
extraction and the rest of the macro from its schematics, read access was 1.60 ns at ss_cold (CI run of
commit 2f65043). The whole drawn macro is slower there, because its address lines run side by side on
their tracks with 4 to 6.5 fF between neighbours: the slowest reads, of words 5 and 13, move
neighbouring lines in opposite directions at the setup point, and their word line comes up later. With
the earlier setup of 0.5 ns the address latches also resolved late (2.92 ns at ss_cold in the CI run of
89a6837). VDDP
recovery is the time from the PD fall to VDDP at 90% with VDDP and the bitlines of eight extracted
columns starting at 0 V (header bench with the extracted column's load, run at commit d26dee9, before
the whole macro was drawn).
Wake-up counts cycles from the PD release to the first correct read, after 1 us asleep (macro bench)
and from the fully collapsed state (wake bench), both extracted.

Inputs
~~~~~~

CE, WE, A and D must be stable from 1.0 ns before to 0.3 ns after each CLK rise. Every bench runs
with these edges and drives the complement of the next value in between. At 0.5 ns before the rise the
drawn macro's address latch resolved the wrong way at ss_cold (design failures: "Wrong word read after
a wake at ss_cold"). PD must rise after the CLK fall that ends the last access, with the clock then
stopped low. The drawn macro has no setup for PD about a CLK rise: at ss_cold and sf_cold a PD rise
0.3 ns before a write's CLK rise was seen to complete the write, and an earlier one to leave a word
with some bits written and some not. PD has a hold of 0.05 ns, so a PD rise at least 0.05 ns after a
CLK rise lets that cycle complete.

The window below was characterised at every corner, outside CI, at the driver's input, which leads the
pin by one sg13g2_buf_1 (about 0.1 ns), before the whole macro was drawn, with eight copies of the
extracted column and the rest of the macro from its schematics. It has not been run on the drawn
macro, whose address latches need more setup at ss_cold and whose PD has no setup, as the paragraph
above says:

========= ========================= ========================== ============================
Corner    CE, WE, A, D: setup, hold PD: last dropping offset   PD: first completing offset
========= ========================= ========================== ============================
tt        0.1 ns, 0.1 ns            -0.10 ns                   -0.05 ns
ss_cold   0.1 ns, 0.1 ns            -0.15 ns                   -0.10 ns
ff_hot    0.1 ns, 0.1 ns            -0.10 ns                   -0.05 ns
sf_cold   0.1 ns, 0.1 ns            -0.10 ns                   0 ns
fs_hot    0.1 ns, 0.1 ns            -0.15 ns                   -0.10 ns
========= ========================= ========================== ============================

The inputs' columns come from ``make input-window`` (extracted column, on the benches of commit 459f78c): the
inputs of a write and of the read that follows hold their values only from the setup before to the
hold after the rise, with the complement outside, stepped from 0 to 0.4 ns in 0.1 ns steps with the
other limit at 0.5 or 0.3 ns. At 0 ns either limit leaves a wrong word at every corner, and from 0.1 ns
on the word and the complementary word read back correctly. The PD columns come from the PD window bench
(extracted column), which raises PD in 50 ps steps about the CLK rise of a write and reads the word back. An
offset is the PD rise less the CLK rise. ss_cold and ff_hot ran from -0.6 to 0.1 ns at commit 44a9c86
(``make pd-window``), and tt, sf_cold and fs_hot from -0.4 to 0.05 ns on the benches of commit ee05ec2.
At sf_cold an offset of -0.05 ns left a mixed word, which sets the hold of 0.05 ns.

Power
-----

Active power is 53.8 uW at tt (1.2 V, 27 C, 50 MHz), over eleven cycles that alternate a write of a
word's complement with a read of the complementary address, counted from VDD and VDDA (power bench,
extracted). The specification's limit is 80 uW. With eight copies of the drawn column's extraction and
the rest of the macro from its schematics it was 40.0 uW (CI run of commit 2f65043). The whole drawn
macro's extraction, with 1460 fF of wiring, draws 13.8 uW more; which nets take it has not been traced.

========= ================== =========================== ==================
Corner    Power-down current Inrush, eight bitlines       VDDP droop
========= ================== =========================== ==================
tt        3.6 nA             1.42 mA                     73 mV
ss_cold   9.6 nA             0.86 mA                     59 mV
ff_hot    190.1 nA           2.08 mA                     88 mV
sf_cold   15.6 nA            1.15 mA                     63 mV
fs_hot    47.8 nA            0.94 mA                     64 mV
========= ================== =========================== ==================

The power-down current counts VDD, VDDA and every input pin, inputs high or low, whichever is worse
(standby bench, extracted). The specification's limit is 250 nA at ff_hot. At tt, ff_hot and fs_hot the
bench starts from the settled state with PD high and the inputs high, which it reads at 20 ns; the
inputs then fall, and it reads the inputs-low state at 500 us, by when VDDP has settled again behind
its decap. At ss_cold and sf_cold the settled operating point does not converge, and the bench reads
20 ns from the fully collapsed state (VDDP and the bitlines at 0 V) for each input level, which bounds
the figure from above, because the header and the access devices leak most there. The figures include the on footer's gate
current (8.2 nA at ff_hot), which raised ff_hot's figure from 175.1 nA before the footer. A 500 us run from
power-down entry at ff_hot ended at 175.1 nA before the footer (``make records`` at commit 08ab53f,
extracted column), equal to that bench's figure then, and was not rerun. Inrush and droop are taken when the
precharge restores the bitlines of eight extracted columns from 0 V with the header on (header bench
with the extracted column's load, run at commit d26dee9, before the whole macro was drawn).

Retention
---------

In plain power-down the array keeps its full supply, and at ff_hot its 128 cells draw most of the
macro's current. Retention lowers the voltage across the cells from below. The cells' NMOS sources sit
on an array ground VSSA, which a 24 um NMOS footer joins to VSS in operation and in plain power-down.
With PD taken and RET high the footer turns off, and a diode-connected 0.3 by 0.13 um NMOS clamp holds
VSSA at the level where the array's leakage and the clamp's current balance. The cells' NMOS bulks stay
on VSS, so every off pull-down sees reverse body bias, and the word lines stay clamped at VSS, so every
access device sees a negative gate-source voltage towards the cell node that it isolates.

Raising VSSA was chosen over lowering VDDA because the sg13_lv off current hardly depends on the drain
voltage. The array alone at ff_hot with VSSA on VSS (records bench array_supply, schematic, at commit
3010c3e) draws 147.3 nA at a VDDA of 1.32 V and still 107.6 nA at 0.6 V, while the same array at
1.32 V with the footer off and the clamp (records bench footer_retention) settles at a
VSSA of 223 mV and draws 49.1 nA.

VSSA rises only as fast as the array leaks into it, in microseconds at 85 C and in milliseconds at
-20 C, so retention must hold from VSSA anywhere between 0 V and the clamp level. The retention bench
therefore solves the array, the footer and the clamp alone at each corner and starts the whole macro
from that VSSA, and again from VSSA at 0 V, with CLK low and every other input high or low. Below 0 C
the macro starts from its collapsed periphery, as the standby bench does, so its figure there is an
upper bound. The currents count VDD, VDDA and every input pin, the worse of inputs high and low.

========= ============ ==================== ================== =================== ============
Corner    VSSA, clamp  Power-down current   Retention current  Retention from 0 V  Start
========= ============ ==================== ================== =================== ============
tt        208 mV       3.6 nA               1.5 nA             1.8 nA              settled
ss_cold   273 mV       9.6 nA               8.7 nA             8.8 nA              collapsed
ff_hot    225 mV       190.1 nA             85.2 nA            107.9 nA            settled
sf_cold   273 mV       15.6 nA              14.7 nA            14.7 nA             collapsed
fs_hot    182 mV       47.8 nA              17.3 nA            25.5 nA             settled
tt, 37 C  202 mV       5.0 nA               2.3 nA                                 settled
========= ============ ==================== ================== =================== ============

The five corners are from the CI run of commit 4b11a43 (standby and retention benches, extracted). The
row at 37 C, the patch's temperature on skin, comes from the same benches run at tt and 37 C on the code of
commit d26dee9 (``signoff sim ... --at temp=37``), with eight copies of the extracted column and the rest
of the macro from its schematics, before the whole macro was drawn. VSSA is the
array's own clamp level, which the retention bench holds to within 0.1 mV over its run. The array alone
draws 49.1 nA of the 85.2 nA at ff_hot; most of the rest is the header. At tt the retention current is
less than half the power-down current, short of the aim of a third, because the header's and the
Q stage's leakage stays. At ss_cold and sf_cold both figures come from the collapsed periphery, where
the header and the access devices leak most, so they bound the settled figures from above and show
little of the array's share.

The project holds the retention current to at most 100 nA at every corner (retention_current) and
every cell's data from both starts (retention_cells). The specification's 250 nA for power-down now
includes the on footer's gate current, 8.2 nA at ff_hot (footer bench of ``make footer-sweep``,
schematic, on the code of commit 64f2918).

Leaving retention needs no edge of RET. The PD release turns the footer on together with the header,
and the footer pulls VSSA from the clamp level to within 10 mV of VSS within 0.82 ns of PDC's fall at
ss_cold (the same footer bench), inside the 5 ns that the PD rule gives. The retention-wake bench
starts the macro in retention with VSSA at the clamp level and the periphery collapsed, releases PD
5 ns before a CLK rise that writes, and reads the word back (extracted). The first correct read comes in
the second cycle at every corner, after the write in the first, with no bit lost, and VSSA is below
0.11 mV at the first CLK rise.

The hold margin in retention is the side of the largest square in the smaller lobe of the cell's
butterfly, with the word line and the bitlines at VSS and the cell between VDDA and the VSSA that the
footer, the clamp and the 128 cells of the same mismatch sample settle at. The bitlines at VSS leave the
high node's access device with the most leakage, and the floating bitlines of the array give the
highest VSSA (retention_margin bench, schematic, 100 fixed-seed samples at every corner):

========= ===================== ============ ========= ===================
Corner    VSSA, mean (sigma)    Hold margin  Sigma     Mean - 4 sigma
========= ===================== ============ ========= ===================
tt        209.6 (12.7) mV       411.6 mV     8.06 mV   379.4 mV
ss_cold   275.1 (13.7) mV       356.4 mV     9.26 mV   319.4 mV
ff_hot    227.7 (13.3) mV       388.5 mV     9.27 mV   351.4 mV
sf_cold   275.4 (14.4) mV       330.5 mV     11.15 mV  285.9 mV
fs_hot    184.5 (10.5) mV       344.6 mV     8.99 mV   308.6 mV
========= ===================== ============ ========= ===================

The figures are from the CI run of commit b813d67, whose deck draws the array's mismatch in the order
of the retention benches, and the CI runs of b0beb37 and 4b11a43 gave the same worst figures. The bench run outside
CI on the code of b813d67 gave the same figures, and its samples give the VSSA columns. The worst mean less four
times the worst sigma is 285.9 mV, and the project holds it to at least 100 mV (goal
retention_hold_4sigma), because 128 cells need about 4.3 sigma for a macro yield of 99.9%.

The footer was sized by ``make footer-sweep`` (schematic, run on the code of commit 64f2918, whose
footer and benches are unchanged since): eight columns of leaves read and write through a real row driver while the
footer's width is swept, and the array with the footer off holds its DC state while the clamp's size is
swept. The footer is 24 um, because 22 um leaves VSSA 14.9 mV high in a read at ff_hot, too near the
15 mV that the project allows. The clamp is 0.3 by 0.13 um: 0.2 um would save 0.3 nA at ff_hot but
raises VSSA by about 10 mV at the cold corners, where the voltage across the cells is least.

========= ====================================== ===========================================
Footer W  Highest VSSA, read / write, ff_hot     Read at tt, ss_cold, sf_cold, fs_hot
========= ====================================== ===========================================
16 um     20.5 / 11.9 mV                         14.8, 10.1, 11.4, 14.8 mV
20 um     16.4 / 9.7 mV                          11.8, 8.0, 9.0, 11.8 mV
22 um     14.9 / 8.9 mV                          10.7, 7.2, 8.1, 10.7 mV
24 um     13.7 / 8.2 mV                          9.7, 6.6, 7.4, 9.8 mV
28 um     11.7 / 7.1 mV                          8.3, 5.6, 6.3, 8.4 mV
========= ====================================== ===========================================

============= ======================== =========================================
Clamp W / L   ff_hot: VSSA, array      ss_cold and sf_cold: VSSA
============= ======================== =========================================
0.15 / 0.13   213 mV, 50.4 nA          288, 283 mV
0.3 / 0.13    223 mV, 49.1 nA          273, 273 mV
1.0 / 0.13    184 mV, 54.3 nA          231, 232 mV
0.3 / 0.3     136 mV, 62.9 nA          192, 193 mV
============= ======================== =========================================

A longer clamp conducts more here, because the lv NMOS shows a reverse short-channel effect, so the
clamp is narrow rather than long.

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

A read of a 1 takes a second path. BL stays high, and Q rises when the output latch opens, so its delay
is t_CLK-LE + t_LE-Q, the clock to LE through control, then the latch and the Q NOR2 into the Q load with
the sense output settled. The model predicts the slower of the two paths.

The model bench simulates each term at the corner that it is given, each in a deck of its own block. A
deck of the header, footer, control, the input latches and the decoder, driving the word line of word 5
on eight extracted columns with the macro's input edges through the bench buffers, gives t_CLK-Vtn,
t_CLK-LE, and VDDP and V_BL when the word line crosses Vtn. Its inputs hold the complement of word 5's
address until the setup time, so at that point every address line moves against its neighbours on the
address tracks, the slowest address change that the port rules allow. The deck carries the drawn macro's
wiring from its extraction as lumped loads, except that the capacitance between two routed nets outside
the columns stays between them, because the address lines slow each other through it. VDDP sags there under the switching periphery, mostly the D
latches driving eight columns' D wiring. The cell's read current, the inverter's trip point, C_BL and
the read-out come from decks of one cell, one read buffer and the extracted column, and t_LE-Q from a deck
of the extracted column with the precharge on and LE from a kit buffer loaded as the control's LE. The
bench then runs a three-cycle read deck of the macro, words 5, 10 and 5, with the same load and
definition of read access as the macro bench, and prints each term beside that deck's own crossing times.
The model is also held against the macro bench's own read access, the read_access row, which the
project's goal model_macro_error_pct bounds to 15% at the slow corner, where both are highest.

========= ============ =========== ======= ================= =================
Corner    Model        Read deck   Error   Read 0, ns        Read 1, ns
========= ============ =========== ======= ================= =================
tt        1.012 ns     1.001 ns    1.2%    1.010 / 1.001     1.012 / 0.991
ss_cold   2.136 ns     1.992 ns    7.3%    2.136 / 1.992     1.747 / 1.722
ff_hot    0.674 ns     0.679 ns    0.7%    0.674 / 0.679     0.650 / 0.653
sf_cold   1.361 ns     1.314 ns    3.6%    1.361 / 1.314     1.245 / 1.204
fs_hot    1.365 ns     1.341 ns    1.8%    1.341 / 1.291     1.365 / 1.341
========= ============ =========== ======= ================= =================

The model's access is the slower of its two paths, and the deck's is its slowest read. Each path is
given as model / deck. The terms, as their distance from the deck's own crossing times, and the
simulated parameters were:

========= ======== ======== ========= ======== ======== ========= ======== ======== ========== ==========
Corner    Clock    Bitline  Read-out  CLK-LE   LE-Q     C_BL      I_read   V_trip   VDDP       V_BL
========= ======== ======== ========= ======== ======== ========= ======== ======== ========== ==========
tt        +8%      -7%      +4%       +6%      -1%      19.4 fF   39.5 uA  586 mV     1104 mV    1197 mV
ss_cold   +19%     -4%      +1%       +6%      -1%      20.0 fF   22.6 uA  538 mV     1024 mV    1082 mV
ff_hot    +9%      -7%      +0%       +7%      -5%      19.5 fF   58.2 uA  662 mV     1219 mV    1328 mV
sf_cold   +10%     -6%      +9%       +6%      +1%      19.8 fF   25.5 uA  563 mV     1002 mV    1081 mV
fs_hot    +15%     -5%      +2%       +6%      -1%      19.8 fF   31.4 uA  492 mV     990 mV     1065 mV
========= ======== ======== ========= ======== ======== ========= ======== ======== ========== ==========

The figures come from the CI run of commit 4b11a43 (model bench, the model against the read deck on the
whole drawn macro's extraction). The specification's limit is 15%. The clock term, from the CLK rise to
the word line of word 5 at the NMOS threshold, runs 8 to 19% long against the read deck, and the bitline
term 4 to 7% short, at every corner; ss_cold's 7.3% is the largest error. The access deck takes the
schematic leaves with the drawn wiring as lumped loads and couplings, and which of its differences from
the read deck's whole extraction gives its 0.16 ns longer clock term at ss_cold has not been traced.
Against the macro bench's own read access the model is 0.8% short at
ss_cold (2.136 against 2.154 ns, goal model_macro_error_pct). VDDP and V_BL from the access deck agree
with the read deck's within 9 mV at every corner. Before the access deck kept the address lines'
coupling and read word 5, the model read 1.827 ns at ss_cold, 3.5% from its deck of words 0 and 15 and
15.2% short of the macro bench (the Design failures document).

The margin model takes the mean of the read and write margins from the nominal butterfly and write sweep,
and their sigma from plus and minus one sigma runs of each of the cell's six devices in each of the kit's
four mismatch parameters (threshold, mobility factor, width and length offsets), combined in quadrature.
The read margin is the smaller of two lobes, so each lobe gets its own sensitivities, and the smaller
one's mean and sigma follow from the two lobes' joint normal spread.

Outside CI, ``make curves`` runs the model's terms and margins at tt over 1.08, 1.2 and 1.32 V and -20,
27 and 85 C, and the read deck and the 100-sample bitcell bench at the five corners. The plot below shows
the model's read access at tt (model, with the extracted column in C_BL and the read-out) beside the read
deck's at the five corners (extracted column), from that target's run on the code of commit ab8f7ea,
before the whole macro was drawn.

.. image:: read_access.png
   :alt: read access from the model against supply and temperature, with the read deck at the corners

Self-test
---------

``rtl/selftest.sv`` is synthesisable SystemVerilog on VDD. After reset it writes every word with its
address in the low nibble and the complement in the high one, reads every word back and compares, then
raises done, and pass if every word matched. It launches the macro's inputs on the falling clock edge,
which gives them half a cycle of setup and hold, samples Q on the next falling edge, and holds PD and
RET low.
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
ret         out       Held low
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
Worst setup slack, slow and fast corners, 5% derate         4.10 ns
Worst hold slack, slow and fast corners, 5% derate          0.18 ns
Cells after synthesis, die                                  99 (28 flip-flops), 2152 um2, 119.70 um square
=========================================================== ===================================

The co-simulation drives the macro through the same bench buffers and Q loads as the other benches,
starting from every word at the complement of the self-test's pattern. The flow's constraints take
the macro's setup of 1.0 ns and hold of 0.3 ns for the outputs and a read access of at most 5 ns for Q.

Layout and area
---------------

The whole macro is drawn by ``layout/macro.py`` with KLayout's Python module, on the kit's ordinary
logic rules, and measures 46.65 by 58.70 um (2738.4 um2), against 6270 um2 for 128 sg13g2_dfrbpq_1.
Eight bitline columns of 3.05 by 51.13 um abut in the middle, so that their edge tracks carry VSSA and
VSS between neighbours. Left of the array the row drivers stand in two columns of 3.32 um slots at the
array's rows, each slot a mirrored pair, with the predecoders beside them. Below the decoder sit the
control block and the header, which is turned on its side. Under each column a slice of the footer joins
the column's VSSA trunk, and below the slices a row of fourteen input latches holds one latch a pin: A3 to
A0, CE and WE on the left, D0 to D7 under their columns. The footer's gate and clamp sit right of the
array. The header's three MIM plates of 14 by 14 um stand in three stacks over the left part of the
macro, over the periphery and clear of the bitlines, their bottom plates on VSS and their top plates on
VDDP. Over the array a Metal5 mesh joins the columns' VSSA trunks, and VDDA reaches the cells from Metal3
lines at the rows' supply edges and a Metal4 strap right of the last column.

All signal pins lie on Metal2 at the bottom edge, each 0.5 by 0.5 um, and the supplies are vertical
TopMetal1 stripes 2 um wide from the bottom edge to the top, which a digital top joins from its power grid.
The positions are those of the LEF, with the origin at the macro's lower left corner:

========= ===================== =========== ======================================================
Pin       Layer                 x (um)      Notes
========= ===================== =========== ======================================================
A3..A0    Metal2                2.80..12.45 3.05 um apart, A3 leftmost
CE        Metal2                13.15
PD        Metal2                14.14
WE        Metal2                16.20
CLK       Metal2                17.19
D0, Q0    Metal2                19.25, 20.24 then every 3.05 um to D7 at 40.60 and Q7 at 41.59
RET       Metal2                44.95
VDD       TopMetal1, 2 stripes  19.45, 32.05 left edges, 2 um wide
VSS       TopMetal1, 2 stripes  23.65, 36.25
VDDA      TopMetal1, 2 stripes  27.85, 40.45
========= ===================== =========== ======================================================

The same script writes the LEF abstract (``build/layout/tisram.lef``): CLASS BLOCK, the size, every pin
on its own metal, and obstructions over the rest of Metal1 to Metal5 and over the decap's TopMetal1,
which is VDDP. The macro passes the kit's DRC with 0 errors and matches ``spice/tisram.spice`` with
its leaves in LVS, and signoff's lef check passes. The project's rule script finds no wide-metal space
violation and a largest distance of 13.06 um from N+ outside a well to a substrate tie (LU.b, at most
20 um). The extraction holds 1406 MOS devices and three MIM plates with 1460 fF of wiring capacitance
(``signoff/macro.toml``, the CI run named in Results).

.. image:: macro.png
   :alt: the drawn macro, array at the right, decoder and decap at the left, latches along the bottom

The column alone passes the kit's DRC with 0 errors and matches its schematic in LVS:

.. image:: column.png
   :alt: the drawn column, precharge at the right

Results
-------

Every row of the specification and the project's own rows, with its worst figure over the corners, from
the CI run of commit 4b11a43. "Extracted" is the whole drawn macro's extraction for a whole-macro bench,
and the drawn column's for the column bench. The limit is the specification's unless the row is marked
as the project's.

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
     - 2.15 ns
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
     - 190.1 nA
     - ff_hot
     - at most 250 nA
     - extracted, standby
   * - active_power
     - 53.8 uW
     - tt
     - at most 80 uW
     - extracted, power
   * - model_agreement
     - 7.3%
     - ss_cold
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
     - 4.10 ns
     - slow
     - at least 0
     - OpenROAD flow, flow
   * - flow_hold
     - 0.18 ns
     - fast
     - at least 0
     - OpenROAD flow, flow
   * - macro_function
     - 0 bits
     - all five
     - 0
     - extracted, macro_function
   * - macro_area (stretch)
     - 2738.4 um2
     -
     - reported
     - layout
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
     - 0.91 ns
     - ss_cold
     - reported
     - extracted, column
   * - read_one_margin (project)
     - 496.3 mV
     - sf_cold
     - at least 100 mV
     - extracted, column
   * - pch_off_margin (project)
     - 117.9 ps
     - ff_hot
     - at least 0
     - extracted, macro
   * - pch_on_margin (project)
     - 246.1 ps
     - ff_hot
     - at least 100 ps
     - extracted, macro
   * - pd_word_line (project)
     - 21.8 mV
     - sf_cold
     - at most 100 mV
     - extracted, macro
   * - vssa_read_rise (project)
     - 11.4 mV
     - ff_hot
     - at most 15 mV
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
     - 1075 ps after the fall
     - ff_hot
     - at least 0
     - extracted, stopped_high
   * - stopped_bits_lost (project)
     - 0 cells
     - ff_hot
     - 0
     - extracted, stopped_high
   * - stopped_q_low (project)
     - 0 bits
     - ff_hot
     - 0
     - extracted, stopped_high
   * - retention_current (project)
     - 85.2 nA
     - ff_hot
     - at most 100 nA
     - extracted, retention
   * - retention_cells (project)
     - 0 cells
     - all five
     - 0
     - extracted, retention
   * - retention_wake_cycles (project)
     - 2 cycles
     - all five
     - at most 3
     - extracted, retention_wake
   * - retention_bits_lost (project)
     - 0 cells
     - all five
     - 0
     - extracted, retention_wake
   * - modes_errors (project)
     - 0 bits
     - ff_hot
     - 0
     - extracted, modes
   * - modes_bits_lost (project)
     - 0 cells
     - ff_hot
     - 0
     - extracted, modes
   * - entry_order_ps (project)
     - 2681 ps
     - ff_hot
     - at least 0
     - extracted, modes
   * - retention_hold_mean (stretch)
     - 330.4 mV
     - sf_cold
     - at least 100 mV
     - schematic, retention_margin, 100 samples
   * - retention_hold_sigma (stretch)
     - 11.15 mV
     - sf_cold
     - at most 100 mV
     - schematic, retention_margin, 100 samples
   * - retention_hold_4sigma (project goal)
     - 285.8 mV
     - worst mean and sigma
     - at least 100 mV
     - schematic, retention_margin, 100 samples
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
   * - model_read_access (stretch)
     - 2.136 ns
     - ss_cold
     - at most 5 ns
     - model, model
   * - model_macro_error_pct (project goal)
     - -0.8%
     - ss_cold
     - -15 to 15%
     - model against extracted, model and macro
   * - first_write_hot_slow (crossings)
     - 0 bits
     - ss wcs, 1.08 V, 85 C
     - 0
     - extracted, first_write
   * - bits_lost_first_write_hot_slow (crossings)
     - 0 cells
     - ss wcs, 1.08 V, 85 C
     - 0
     - extracted, first_write

Every row is met. The faults checks of the design's, the column's and the macro's configurations plant
seven faults in copies of the project, and each is caught: the header's gate driver fed from VDDP in the
schematic and the drawing (pd_current, 444 nA at ff_hot and 679 nA at ss_cold), the bitcell's pull-ups at 0.13 um instead of
0.4 um (write_margin, and in an entry of its own model_write_margin), the pull-up's source contact left
out of the drawn cell (the column's LVS), a row driver's clamp gate left unconnected in the drawn macro
(the macro's LVS), a self-test that compares the low nibble alone (selftest_bench), and the footer's
gate taken from RET alone in the schematic and the drawing (entry_order_ps, -10131 ps at ff_hot). With
the last, a scratch copy run by hand at ff_hot with the footer's first cut (22 um) gave an entry order
of -10113 ps and a VSSA of 291 mV in reads, yet no wrong bit, so the reads survive a floating array
ground at that corner and the entry order is the row that catches it.
