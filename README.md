# tisram

tisram is a 16-word by 8-bit single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv devices
only, for 1.08 to 1.32 V and -20 to 85 C. It buffers the samples of a wearable ECG patch that sleeps
between beats, so it reads within 5 ns of the clock edge at 50 MHz and keeps its data in power-down,
where a PMOS header switches the periphery off and the array stays on its own supply.

```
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
```

Every leaf is an xschem schematic (`xschem/`). The column, the decoder and the macro are hand-written
SPICE (`spice/`). The Makefile netlists the leaves into `build/`. One bitline column is also drawn, by
`layout/column.py` and `layout/periphery.py` with KLayout's Python module, into
`build/layout/column.gds`: 16 cells mirrored in pairs, the precharge and equalizer above them, and the
write driver and read buffer below, 3.05 by 51.13 um (155.9 um2). Every whole-macro bench simulates
eight copies of its extracted netlist (capacitance only).

![the drawn column, precharge at the right, drawn from its GDS by `make doc/column.png`](doc/column.png)

## Results

The figures below come from `.ci/run` in a fresh clone of commit db3c637 on 2026-12-25, unless a
row names another run. An earlier run of commit e4406e7 gave the same figures. "Extracted" means a whole-macro bench with eight extracted columns and the rest of
the macro from its schematics, or the column bench on the extracted column alone. "Schematic" means a
bench of schematic leaves only. The limit is the specification's or, where marked, the project's own.

| Row | Figure | Worst corner | Limit | Source | Status |
|---|---|---|---|---|---|
| function_tt (macro.errors) | 0 bits | tt | 0 | extracted | met |
| function (macro.errors) | 0 bits | all five | 0 | extracted | met |
| read_access (macro.read_access_ns) | 1.57 ns | ss_cold | at most 5 ns | extracted | met |
| wake_cycles (macro) | 1 cycle | all five | at most 3 | extracted | met |
| bits_lost (macro) | 0 bits | all five | 0 | extracted | met |
| rsnm, mean minus 3 sigma | 93.3 mV | ff_hot | at least 50 mV | schematic | met |
| write_margin, mean minus 3 sigma | 325.8 mV | ss_cold | at least 200 mV | schematic | met |
| rsnm_4sigma_mv (stretch) | 82.6 mV (mean 125.5 mV, sigma 10.7 mV) | ff_hot | at least 40 mV | schematic | met |
| pd_current (standby.idd_na) | 175.1 nA | ff_hot | at most 250 nA | extracted | met |
| active_power | 39.9 uW | tt | at most 80 uW | extracted | met |
| column_function (column.errors) | 0 bits | all five | 0 | extracted | met |
| column_mismatch, 4 samples each at ss_cold, ff_hot, sf_cold | 0 bits | all 12 | 0 | extracted | met |
| column area (stretch) | 155.9 um2 | | reported | layout | |
| pch_off_margin (project) | 104.2 ps | ff_hot | at least 0 | extracted | met |
| pch_on_margin (project) | 171.8 ps | ff_hot | at least 100 ps | extracted | met |
| pd_word_line (project) | 20.0 mV | sf_cold | at most 100 mV | extracted | met |
| wake_cycles_collapsed, bits_lost_collapsed (project) | 1 cycle, 0 bits | all five | 3, 0 | extracted | met |
| first_write, bits_lost_first_write (project) | 0 bits, 0 bits | all five | 0, 0 | extracted | met |
| standby_cells (project) | 0 cells | all five | 0 | extracted | met |
| power_function (project) | 0 bits | tt | 0 | extracted | met |
| stopped_pd_taken, stopped_bits_lost, stopped_q_low (project) | 700 ps after the fall, 0 bits, 0 bits | ff_hot | taken, 0, 0 | extracted | met |
| read_one_margin (project, column) | 496.6 mV | sf_cold | at least 100 mV | extracted | met |
| column_read_time (stretch, column) | 0.90 ns | ss_cold | reported | extracted | |
| model_agreement, selftest and flow rows | | | | | not built |

| Corner | Read access | Power-down current | pch_off / pch_on margin | Read-one margin | Column read |
|---|---|---|---|---|---|
| tt | 0.90 ns | 3.2 nA | 175 / 326 ps | 584 mV | 0.51 ns |
| ss_cold | 1.57 ns | 8.7 nA, collapsed | 335 / 618 ps | 536 mV | 0.90 ns |
| ff_hot | 0.62 ns | 175.1 nA | 104 / 172 ps | 613 mV | 0.35 ns |
| sf_cold | 1.18 ns | 12.6 nA, collapsed | 242 / 376 ps | 497 mV | 0.69 ns |
| fs_hot | 1.21 ns | 45.9 nA | 222 / 478 ps | 557 mV | 0.68 ns |

The power-down current counts VDD, VDDA and every input pin, and is the worse of inputs high and inputs
low. At tt, ff_hot and fs_hot it is the settled operating point with PD high. At ss_cold and sf_cold that
point does not converge, and the standby bench takes the fully collapsed state instead (VDDP and the
bitlines at 0 V, the cells and the power-down latch set by `.ic`, then 20 ns of transient). Its figure
there is an upper bound, because the header and the access devices leak most in that state. The wake
and first-write benches start from the same collapsed state at every corner.

A 500 us transient from power-down entry at ff_hot (`make records` at commit 08ab53f, extracted) ends at 175.1 nA with
VDDP at 191 mV and no cell lost, against 175.1 nA from the operating point. Each leaf's own
leakage at ff_hot (`make records` at commit 08ab53f, schematic, each leaf alone with VDDP and the bitlines at 0 V) bounds
the macro's figure from above:

| Leaf | Count | Each | Total |
|---|---|---|---|
| bitcell | 128 | 1.95 nA | 249.8 nA |
| header | 1 | 22.8 nA | 22.8 nA |
| row_driver | 16 | 0.03 nA | 0.6 nA |
| read_buffer | 8 | 0.60 nA | 4.8 nA |
| precharge | 8 | 0.01 nA | 0.1 nA |
| write_driver | 8 | 0.004 nA | 0.03 nA |
| input_latch | 14 | 0.08 nA | 1.1 nA |
| predecoder | 2 | 0.03 nA | 0.07 nA |
| control | 1 | 0.51 nA | 0.5 nA |
| sum | | | 279.8 nA |

The difference from the settled figure is the array: with both bitlines at 0 V a cell storing 1 leaks
through its access device at full drain voltage, while in the settled state the bitlines float a little
above 0 V, which gives those devices a negative gate-source voltage.

### Crossings

Each block's shortest bench ran once outside CI (`make crossings`, at commit 9412626, ngspice's default
trtol) at the crossings of supply, temperature, process and passives that the specification's ranges
allow, and the whole macro at the first two. Every crossing passed, so no project row was added for
them. The column bench and the macro used the extracted column. The bitcell bench runs at 1.08 V on
both supplies at every crossing, as the margin rows set it.

| Crossing | VDDP recovery, droop, inrush | CLKE to WL at 90% | pch_off / pch_on (control) | Read-one margin, nominal (lowest of 4 mismatch samples) | rsnm / write margin, mean - 3 sigma | Macro read access |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 2.84 ns, 69 mV, 0.76 mA | 0.236 ns | 263 / 730 ps | 520 mV (498) | 167 / 383 mV | 1.54 ns, 0 errors |
| ff, 1.32 V, -20 C | 1.24 ns, 93 mV, 2.11 mA | 0.105 ns | 99 / 251 ps | 642 mV (627) | 133 / 443 mV | 0.58 ns, 0 errors |
| ff, 1.08 V, 85 C | 1.82 ns, 74 mV, 1.16 mA | 0.157 ns | 146 / 398 ps | 509 mV (489) | 93 / 498 mV | |
| sf, 1.32 V, 85 C | 1.56 ns, 93 mV, 1.71 mA | 0.127 ns | 120 / 341 ps | 586 mV (570) | 157 / 391 mV | |
| fs, 1.32 V, -20 C | 1.57 ns, 90 mV, 1.66 mA | 0.129 ns | 126 / 328 ps | 684 mV (667) | 143 / 435 mV | |
| ss bcs, 1.08 V, -20 C | 2.57 ns, 69 mV, 0.79 mA | 0.230 ns | 281 / 690 ps | 536 mV (511) | 196 / 326 mV | |
| ff wcs, 1.32 V, 85 C | 1.42 ns, 90 mV, 1.94 mA | 0.115 ns | 97 / 277 ps | 613 mV (594) | 93 / 498 mV | |

At ff and 1.32 V, -20 C the macro's precharge races were 110 and 174 ps. The control bench, which loads
the control block with the columns' periphery alone, gives 99 and 251 ps there.

### Runs and CPU time

The CI run of db3c637 took 151 CPU minutes and 22.5 minutes of wall time on 8 cores. Each bench at each
corner, in minutes of its single-threaded ngspice runs, taken from the times of each run's files (the
bitcell and column rows add their samples). The three planted faults took 2.0 minutes of wall time more.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| macro | 12.6 | 12.8 | 12.6 | 12.7 | 12.0 |
| wake | 3.7 | 3.8 | 3.9 | 4.4 | 4.1 |
| first_write | 3.9 | 3.7 | 3.6 | 3.7 | 3.6 |
| standby | 1.5 | 0.2 | 0.4 | 0.2 | 0.3 |
| bitcell (100 samples) | 1.0 | 1.2 | 1.1 | 1.1 | 1.1 |
| column (4 samples at three corners) | 1.4 | 6.9 | 7.2 | 7.0 | 1.2 |
| stopped_high | | | 3.7 | | |
| power | 1.9 | | | | |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Precharge while low, access while high |
| CE | in | Chip enable. With CE low no word line fires and Q holds |
| WE | in | 1 writes D, 0 reads onto Q |
| A3..A0 | in | Word address |
| D7..D0 | in | Write data |
| Q7..Q0 | out | Read data, held through CLK low and through writes, low in power-down |
| PD | in | Power-down. The periphery is switched off and the array keeps its data |
| VDD | supply | Always-on supply, feeds the header, the PD logic, the word-line clamps and the Q stage |
| VDDA | supply | Array supply, tied to VDD in this release |
| VSS | ground | |

The bus bits are separate pins named A3 to A0, D7 to D0 and Q7 to Q0, because ngspice's control
language cannot name a node that holds brackets.

CE, WE, A and D pass through latches that are open while precharge is on and close at the CLK rise.
The macro bench switches them 0.5 ns before and 0.3 ns after each rise, and drives the complement of
the next value in between. PD is latched on the always-on side while CLK is low, so it acts only from a
CLK fall. A rise during a write takes effect after that write, and a release while CLK is high takes
effect at the next CLK fall, with precharge on. The clock must therefore stop low, as a clock gate leaves
it. With the clock stopped high a PD rise is not taken until CLK falls, and until then the header stays
on and Q is not forced low. PD is a synchronous input with a setup and hold time about the CLK rise,
given below. PD must fall at least 5 ns before the CLK rise of the first access, and that cycle may
already write.

| Input | Setup before CLK rise | Hold after CLK rise |
|---|---|---|
| CE, WE, A, D | 0.5 ns | 0.3 ns |
| PD | 0.3 ns | -0.05 ns |

A PD rise at least 0.3 ns before a CLK rise drops that cycle with its word line held low, and a PD rise
from 0.05 ns before the CLK rise onwards lets the cycle complete (a negative hold). In between, the
cycle may go either way.

The PD figures come from `make pd-window` (outside CI, at commit 44a9c86, extracted), which raises PD
from 0.6 ns before to 0.1 ns after the CLK rise of a write in 50 ps steps and reads the word back. At
ss_cold a PD rise 0.25 ns or more before the CLK rise dropped the write with the word line below 3 mV.
At 0.2 and 0.15 ns before, the word line fired (to 954 mV) but the old word stayed. From 0.1 ns before onwards the write completed. At ff_hot the word line
stayed low down to 0.15 ns before the rise, fired without the write at 0.1 ns, and the write completed
from 0.05 ns before. No step left a mixed word. The window lies inside the other inputs' setup and hold
window, so the PD path was left as it is.

## Commands

| Command | What it does |
|---|---|
| `make macro` | Builds the netlists and the column's layout and runs the macro bench at the typical corner |
| `make rules` | Measures LU.b and the space beside wide metal on the drawn column (`layout/rules.py`) |
| `make records` | The 500 us power-down transient and the per-leaf leakage at ff_hot, outside CI (about one minute) |
| `make crossings` | Each block's shortest bench at the seven crossings and the macro at two, outside CI (about 22 minutes on 8 cores) |
| `make pd-window` | PD's setup and hold about the CLK rise of a write at ss_cold and ff_hot, outside CI |
| `make doc/column.png` | Draws the column's layout from its GDS |
| `.ci/run` | What CI runs: installs what it needs, builds from source, runs the unit tests and the rule script, `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make test` runs the unit tests alone. `make check` is the part of `.ci/run` after the installation.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, to judge its rows.
Only its last line SIGNOFF PASS means signed off. There are two configurations. `signoff/column.toml`
judges the drawn column alone: DRC in the kit's deck, LVS, and the column bench on the extracted
netlist. `signoff/tisram.toml` judges the macro: it lists the leaves, gives the column its layout, so
that the whole-macro benches simulate its extraction, and defines the benches. Each includes its locked
limits (`signoff/*.limits.toml`).

The project's own rows, which are not in the specification, hold the two precharge race margins, the
peak word line during power-down, the wake-up and first write from the fully collapsed state, the data
held in power-down, the data read in the power bench, the stopped-clock rule at ff_hot, and the
column's read-one margin (at least 100 mV at every corner). Three planted faults, each a patch in
`tests/faults/` that signoff applies to a copy of the project, must be caught:

| Fault | Caught by |
|---|---|
| header gate driver fed from VDDP instead of VDD | pd_current |
| bitcell pull-ups drawn at 0.13 um instead of 0.4 um in the schematic | write_margin |
| pull-up source contact left out of the drawn cell | the column's LVS |

What is not met or not built yet stands in `signoff/pending`, one row each, with its figure or reason.
CI prints that list.

## Benches

| Bench | What it runs |
|---|---|
| macro | The whole macro: the self-test pattern written from the complement, every word read in pairs of complementary addresses, a read, a write of other data and a CE-low write cycle with Q checked at CLK fall and just before the next rise, a write whose CLK rise also raises PD, three write attempts with PD high, 1 us asleep, release 5 ns before a rise, three reads of the last word written, and every word read again |
| bitcell | One cell at 1.08 V over 100 mismatch samples: read noise margin from the butterfly with the word line on and the bitlines at the supply, and write margin from a falling bitline |
| standby | The whole macro in power-down with CLK low, every cell held by `.ic` through the operating point, then released for 20 ns; below 0 C from the fully collapsed state. Current into VDD, VDDA and every input pin, inputs high and inputs low |
| wake | The macro from the fully collapsed state, PD released 0.5 ns after a CLK rise with CE and WE high, then reads until the word is right and every word read |
| first_write | The macro from the fully collapsed state, PD released 5 ns before the first rise, which writes, then that word and every other read back |
| stopped_high | At ff_hot: CLK stopped high for 40 ns after a read, PD raised, then CLK falls. PD must be taken at the fall, Q forced low and every word kept |
| power | Eleven cycles alternating a write of a word's complement with a read of the complementary address |
| column | The extracted column alone (`signoff/column.toml`): a checkerboard written over its complement and read, then the complement written and read, through its own periphery, with inputs timed as in the macro and the seven other columns' loads on the shared lines. A DC sweep of a lone read buffer gives the trip point for the read-one margin |
| header | VDDP recovery from 0 V after PD falls, and the droop and inrush when the precharge restores eight bitlines from 0 V (`make crossings`) |
| decoder | CLKE to the word line at its threshold and at 90%, and the peak of the unselected lines (`make crossings`) |
| control | The precharge races against the word line and the PD latch's entry and release after a CLK fall (`make crossings`) |
| pd_window | A write with the PD rise stepped about its CLK rise (`make pd-window`) |
| leakage | Each leaf alone at its power-down bias with VDDP at 0 V (`make records`) |
| standby_settling | The macro for 500 us from power-down entry (`make records`) |

Every bench feeds the inputs through kit buffer cells on a bench supply of its own and loads each Q
with 10 fF of the kit's wire load and one sg13g2_inv_1. VDD and VDDA have their own sources. The
stimulus of the whole-macro benches is typed out by `measure/sequence.py` into `build/bench/`, and the
figures are read from each run by the `measure` package, which has its own tests in `tests/`.

The drawn leaves (bitcell, precharge, write_driver, read_buffer) carry the junction areas of the drawing
and no wire loads, which the extraction supplies. The other leaves carry estimated junction areas and,
in the control block and the header, estimated wire loads in the kit's `cparasitic`. Every bench runs at
reltol 1e-4 with the KLU solver, and the macro's configuration sets trtol to 5, for the reasons given in
the Design failures document.

## Layout

The column follows the kit's ordinary logic rules, with no SRAM or digital marker layer. BL and BLB run
on Metal2 the full height, each between two supply lines (VSS, BL, VDDA, BLB, VSS), and the column's
outer tracks are VSS, so eight columns abut with supplies between their bitlines. The word lines enter
on Metal3 from the left edge. The array's n-well sits on VDDA, apart from the periphery's on VDD,
with substrate ties in the well gaps and a tie row in the middle of the array. VDD and VDDP reach the
precharge from the bottom periphery on two Metal4 straps. The checks below come from the CI run of
commit db3c637.

| Check | Result |
|---|---|
| DRC, the kit's deck | 0 errors |
| LVS against `build/column/column.spice` | match |
| LU.b, largest distance from N+ outside a well to a substrate tie (`make rules`) | 7.2 um, at most 20 um |
| Space beside wide metal on Metal1 to TopMetal2 (`make rules`) | 0 violations |
| Size | 3.05 by 51.13 um, 155.9 um2 |
| Extracted wiring | 86.2 fF |

## Documents

- `doc/design_review.rst`: the findings of the plan's review and how each is covered.
- `doc/failures.rst`: the design failures met on the way, with cause and fix.
