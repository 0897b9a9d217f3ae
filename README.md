# tisram

tisram is a 16-word by 8-bit single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv devices for
1.08 to 1.32 V and -20 to 85 C, to buffer the samples of a wearable ECG patch that sleeps between beats.
It reads within 5 ns of the clock edge at 50 MHz. In power-down a PMOS header switches the periphery off
and the array keeps its data, and in retention (PD and RET high) an NMOS footer also lets the array's
ground rail rise to a clamp's level, which cuts the array's leakage by about two thirds at ff_hot
(147 to 49 nA, schematic, records benches array_supply and footer_retention at commit 3010c3e). The
reference manual, with the ports, port rules, timing, power, retention, margins, model, self-test and
every row's figure, is `doc/datasheet.rst`.

```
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
```

## Results

The specification's rows, each at its worst corner, from the CI run of commit 4b11a43 (`.ci/run` in a
fresh clone). "Extracted" is a whole-macro bench on the extracted netlist of the whole drawn macro
(capacitance only); the bitcell's rows are taken on its schematic. The datasheet gives every corner, the
project's own rows and the records outside CI.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| function_tt, function | 0 bits | 0 bits | every corner | extracted, macro bench |
| read_access | at most 5 ns | 2.15 ns | ss_cold | extracted, macro bench |
| wake_cycles | at most 3 cycles | 1 cycle | every corner | extracted, macro bench |
| bits_lost | 0 bits | 0 bits | every corner | extracted, macro bench |
| rsnm, mean - 3 sigma | at least 50 mV | 93.3 mV | ff_hot | schematic, bitcell bench, 100 samples |
| write_margin, mean - 3 sigma | at least 200 mV | 325.8 mV | ss_cold | schematic, bitcell bench, 100 samples |
| rsnm_4sigma_mv (stretch) | at least 40 mV | 82.6 mV | worst mean and sigma | schematic, bitcell bench, 100 samples |
| pd_current | at most 250 nA | 190.1 nA | ff_hot | extracted, standby bench |
| active_power | at most 80 uW | 53.8 uW | tt | extracted, power bench |
| model_agreement | at most 15% | 7.3% | ss_cold | model against the extracted read deck |
| selftest_cosim | pass | pass | every corner | extracted, cosim bench |
| selftest_bench, selftest_reset | 0 | 0 failures, 0 unknown outputs | | Icarus |
| flow_routing, flow_setup, flow_hold | 0, at least 0, at least 0 | 0, 4.10 ns, 0.18 ns | slow, fast | OpenROAD flow |
| macro_function (the macro's own configuration) | 0 bits | 0 bits | every corner | extracted, macro_function bench |
| macro_area (reported) | | 2738.4 um2 | | layout |

Every row is met, and so is every project row, retention's included (retention current 85.2 nA at
ff_hot against 100 nA, hold margin at mean minus 4 sigma 285.8 mV against 100 mV). The model is also
held against the macro bench's own read access, the read_access row: at ss_cold the model gives 2.136 ns
against the extracted macro's 2.154 ns, 0.8% short (project goal model_macro_error_pct, at most 15% either way). The crossings
configuration's first write at ss, 1.08 V, 85 C with the slow corner's passives writes its word. All four
configurations end in SIGNOFF PASS; `signoff/pending` holds the CI run's CPU time, the macro bench's
and the retention margin bench's time a corner, all over their budgets on the machine of the last run.

## Sources

Every leaf is an xschem schematic (`xschem/`). The column, the decoder and the macro are hand-written
SPICE (`spice/`). The Makefile netlists the leaves into `build/`. The whole macro is drawn by script with
KLayout's Python module: `layout/column.py` and `layout/periphery.py` draw the bitline column,
`layout/decoder.py` the row drivers and predecoders, `layout/control.py` the control block and the input
latch, `layout/power.py` the header, the footer and the decap plates, and `layout/macro.py` places them,
wires them, and writes `build/layout/tisram.gds` and its LEF abstract `build/layout/tisram.lef`. Every
whole-macro bench simulates the macro's extracted netlist (capacitance only). The self-test is
SystemVerilog (`rtl/selftest.sv`), the read-delay and margin model is a Python package (`model/`), and
the benches' stimulus is typed out by the `stimulus` package.

## Runs and CPU time

The last CI run, of 4b11a43 (`.ci/run` in a fresh clone with an empty HOME), took 395 CPU minutes
(23316 s user, 358 s system) and 68.3 minutes of wall time on 8 cores, over the project's budget of
180 CPU minutes; that excess stands in `signoff/pending`. It ran on a machine about twice as slow as
that of the run of 7468a27, which took 190 CPU minutes and 32.2 minutes: the bitcell bench, which the
changes between the two left alone, took 2.4 to 2.7 minutes a corner against 1.1 to 1.2, and 200 ns of
the macro bench took 213 and 216 CPU seconds here on the netlists before and after the control block's
resize (by hand). The column's, the macro's and the crossings' configurations ran side by side on four
cores each, then the design's alone on eight. The table gives each bench at each corner of that run in
minutes of wall time, taken from the times of each run's files while up to eight runs shared the cores
(the bitcell, column and retention_margin rows add their samples). The macro bench ran 29.3 to 31.2
minutes a corner, over the 15 minutes that the plan allows a single run (13.4 to 14.1 in the run of
7468a27); 86% of its time goes into the models of the extraction's 1406 devices at about 280 time
points a 20 ns cycle (the design failures hold the solver attempts). The five planted faults of the
design's configuration took 11.4 minutes of wall time after the rest. Earlier runs, in the design
failures: 207 CPU minutes and 35.1 minutes with the configurations one after another (89a6837), and 197
to 204 CPU minutes and 31 to 33 minutes with all three side by side (b0beb37, 10261c6), where the macro
bench took 17.4 to 19.1 minutes a corner and at f41b935 passed its 20-minute time-out at tt.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| macro | 30.7 | 29.3 | 31.2 | 29.6 | 29.3 |
| cosim | 12.3 | 12.8 | 11.7 | 12.0 | 11.2 |
| retention_margin (100 samples) | 8.1 | 8.2 | 8.0 | 7.8 | 7.7 |
| column (4 samples at three corners) | 2.5 | 13.0 | 13.5 | 13.2 | 2.4 |
| macro_function (`signoff/macro.toml`) | 3.7 | 3.5 | 3.7 | 3.6 | 3.4 |
| bitcell (100 samples) | 2.7 | 2.4 | 2.5 | 2.5 | 2.6 |
| model | 2.5 | 2.9 | 2.3 | 2.8 | 2.7 |
| retention | 1.6 | 0.7 | 1.8 | 0.7 | 1.2 |
| retention_wake | 1.9 | 1.9 | 1.9 | 1.9 | 1.9 |
| wake | 1.3 | 1.3 | 1.3 | 1.3 | 1.3 |
| first_write | 1.0 | 1.1 | 0.9 | 1.1 | 1.0 |
| standby | 0.8 | 0.5 | 0.8 | 0.5 | 0.7 |
| model_margins | 0.3 | 0.2 | 0.3 | 0.3 | 0.3 |
| modes | | | 4.6 | | |
| stopped_high | | | 1.2 | | |
| power | 4.8 | | | | |
| flow | 2.1 | | | | |
| selftest | under 0.01 | | | | |

The crossings configuration's first write at ss, 1.08 V, 85 C with the slow corner's passives took 1.1
minutes. The retention margin bench costs 7.7 to 8.2 minutes a corner in the run of 4b11a43, and 3.5 to 4.7 in the runs before it, against the plan's 3 CPU minutes (it stands in
`signoff/pending`): each of its samples builds the 790-device netlist of the array, the footer and the
clamp with their own mismatch models (about 1.3 s), solves its operating point and reparses for the
half-cell butterfly. stopped_high checks every cell's nodes at the end instead of reading every word
back, which took it from 3.3 minutes to under one.

## Commands

| Command | What it does |
|---|---|
| `./setup.sh` | Installs what the make targets need beyond the EDA tools and the PDK: make, g++ and the Python packages of `requirements.txt` (pytest, NumPy, KLayout's module and matplotlib), into `python3` and into `PYTHON_EXE` where it is set |
| `make macro` | Builds the netlists, the column's and the macro's layouts, the stimulus and the self-test's Verilator library, and runs the macro bench at the typical corner |
| `make macro-layout` | Draws the macro and its LEF into `build/layout/`, and writes its schematic with every leaf, as LVS reads it, into `build/tisram/` |
| `make selftest`, `make flow` | The self-test's Icarus benches, and its OpenROAD flow (about one CPU minute) |
| `make rules` | Measures LU.b and the space beside wide metal on the drawn column and on the drawn macro (`layout/rules.py`) |
| `make records` | The 500 us power-down transient and the per-leaf leakage at ff_hot, outside CI (about one minute) |
| `make crossings` | Each block's shortest bench, the first write after a wake and the two retention benches at the eight crossings, and the macro at three, outside CI (about 50 minutes on 8 cores) |
| `make footer-sweep` | The footer's width and the clamp's size swept at the five corners, and the footer leaf as drawn, outside CI |
| `make pd-window` | PD's setup and hold about the CLK rise of a write at every corner, outside CI |
| `make input-window` | Setup and hold of CE, WE, A and D at every corner, outside CI (50 runs of 45 CPU seconds) |
| `make curves` | The model's curves over supply and temperature, with the read deck and the bitcell bench at the five corners, outside CI (about 20 CPU minutes) |
| `make doc/column.png`, `make doc/macro.png` | Draw the column's and the macro's layouts from their GDS |
| `.ci/run` | What CI runs: installs what it needs, builds from source, runs the unit tests and the rule script, `signoff run` on the column's, the macro's and the crossings' configurations side by side on half the cores each, then on the design's alone, printing their logs in turn, then prints `signoff/pending` |

`make test` runs the unit tests alone. `make check` is the part of `.ci/run` after the installation.
CI needs xschem, ngspice, Icarus Verilog, Verilator with g++, Yosys, OpenROAD with its flow scripts
(`FLOW_HOME`), the kit under `PDK_ROOT` and `signoff`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, to judge its rows.
Only its last line SIGNOFF PASS means signed off. There are four configurations. `signoff/column.toml`
judges the drawn column alone: DRC in the kit's deck, LVS, and the column bench on the extracted
netlist. `signoff/macro.toml` judges the drawn macro: DRC, LVS against `spice/tisram.spice` with its
leaves, signoff's lef check on the LEF, and a short function bench on the extraction at every corner.
`signoff/tisram.toml` judges the design: it lists the leaves, gives the column and the macro their
layouts, so that every whole-macro bench simulates the macro's extraction, and defines the benches. Each
of these three includes its locked limits (`signoff/*.limits.toml`). `signoff/crossings.toml` holds the
cases where the drawn macro failed at a crossing of the specification's ranges and the corners passed,
each kept as a row at its crossing: the first write after a release from the fully collapsed state at ss,
1.08 V, 85 C with the slow corner's passives. signoff prints the rows of `signoff/tisram.toml` as
"on the schematic", though the whole-macro benches simulate the extraction (the leaves are listed too,
for the benches that take them alone). The datasheet gives each figure's source.

The project's own rows, which are not in the specification, hold the two precharge race margins, the
peak word line during power-down, the wake-up and first write from the fully collapsed state, the data
held in power-down, the data read in the power bench, the stopped-clock rule at ff_hot, the
column's read-one margin (at least 100 mV at every corner), the model's read and write margins at
mean minus 3 sigma (at least 50 and 200 mV), and retention: the highest VSSA in a read (at most 15 mV),
the retention current (at most 100 nA) and data, the wake-up from retention (at most 3 cycles, no bit
lost), the mode changes of RET and PD at ff_hot (no wrong bit, no cell lost, the footer off only after
the last word line). Goals hold the model's worst read-margin sigma within 20% of the bitcell bench's,
and the retention hold margin's worst mean less four times its worst sigma to at least 100 mV. Seven
planted faults, each a patch in `tests/faults/` that signoff applies to a copy of the project, must be
caught:

| Fault | Caught by |
|---|---|
| header gate driver fed from VDDP instead of VDD | pd_current |
| bitcell pull-ups drawn at 0.13 um instead of 0.4 um in the schematic | write_margin |
| the same, against the model | model_write_margin |
| pull-up source contact left out of the drawn cell | the column's LVS |
| via from every row driver's clamp gate to PDC left out of the drawing | the macro's LVS |
| self-test compares the low nibble only | selftest_bench |
| footer's gate taken from RET alone, its PD inputs tied to VDD | entry_order_ps |

What is not met or not built yet stands in `signoff/pending`, one row each, with its figure or reason.
CI prints that list.

## Benches

| Bench | What it runs |
|---|---|
| macro_function | The drawn macro alone (`signoff/macro.toml`): 0x55 and 0xAA written to words 0 and 15 and read back, then their complements, so that every bit is written and read both ways |
| macro | The whole macro: the self-test pattern written from the complement, every word read in pairs of complementary addresses, a read, a write of other data and a CE-low write cycle with Q checked at CLK fall and just before the next rise, a write whose CLK rise also raises PD, three write attempts with PD high, 1 us asleep, release 5 ns before a rise, three reads of the last word written, each after the first correct one judged as a read, and every word read again. Inputs switch 1.0 ns before and 0.3 ns after each rise |
| bitcell | One cell at 1.08 V over 100 mismatch samples: read noise margin from the butterfly with the word line on and the bitlines at the supply, and write margin from a falling bitline |
| standby | The whole macro in power-down with CLK low and the inputs high, every cell held by `.ic` through the operating point, then released; the inputs fall at 20 ns and the run goes on to 500 us; below 0 C 20 ns from the fully collapsed state for each input level. Current into VDD, VDDA and every input pin, inputs high and inputs low |
| wake | The macro from the fully collapsed state, PD released 0.5 ns after a CLK rise with CE and WE high, then two reads of one word, and every cell's nodes at the end |
| first_write | The macro from the fully collapsed state, PD released 5 ns before the first rise, which writes, then that word read back, and every cell's nodes at the end |
| stopped_high | At ff_hot: CLK stopped high for 40 ns after a read, PD raised, then CLK falls. PD must be taken at the fall and Q forced low; after the sleep one word is read and every cell's nodes are checked |
| retention | The array, the footer and the clamp alone give the clamp level; the whole macro then sits in retention with CLK low from that VSSA and from 0 V, inputs high and low, held by `.ic` through its operating point above 0 C and from the collapsed periphery below. Current into VDD, VDDA and every input pin, every cell's data, and VSSA |
| retention_wake | The macro in retention with VSSA at the clamp level and the periphery collapsed, PD released with RET high 5 ns before a CLK rise that writes, three reads of that word, and every cell's nodes at the end |
| retention_margin | The hold margin of a half-cell pair at the VSSA that the array, the footer and the clamp of the same mismatch sample settle at, word line and bitlines at VSS, 100 samples a corner |
| modes | At ff_hot: RET toggled while the macro writes and reads, two entries into retention just after a read, RET falling and rising while asleep, releases with RET high and just after RET falls, and every cell's nodes at the end |
| power | Eleven cycles alternating a write of a word's complement with a read of the complementary address |
| model | The read-delay model's terms from short decks (`model/access.py`), and a three-cycle read deck of the macro to hold it against |
| model_margins | The margin model: the nominal butterfly and write sweep, and each device shifted by plus and minus one sigma of each mismatch parameter, DC only |
| cosim | The self-test, built by Verilator and loaded through d_cosim, writing and reading every word of the macro |
| selftest | The self-test on a behavioural macro in Icarus, normal and with stuck Q bits and flipped words, and the reset test (`benches/logic/`) |
| flow | The stock OpenROAD flow on the self-test (`flow/`), slow and fast corners with a 5% derate |
| column | The extracted column alone (`signoff/column.toml`): a checkerboard written over its complement and read, then the complement written and read, through its own periphery, with inputs timed as in the macro and the seven other columns' loads on the shared lines. A DC sweep of a lone read buffer gives the trip point for the read-one margin |
| header | VDDP recovery from 0 V after PD falls, and the droop and inrush when the precharge restores the bitlines of eight extracted columns from 0 V (`make crossings`) |
| footer_access, footer_retention, footer | The footer's width against the highest VSSA in a read and a write of eight columns, the clamp's size against the array's retention level and current, and the footer leaf as drawn (`make footer-sweep`) |
| array_supply | The array alone with VSSA on VSS, its current against VDDA (`records/tisram.toml`) |
| decoder | CLKE to the word line at its threshold and at 90%, and the peak of the unselected lines (`make crossings`) |
| control | The precharge races against the word line and the PD latch's entry and release after a CLK fall (`make crossings`) |
| pd_window | A write with the PD rise stepped about its CLK rise (`make pd-window`) |
| input_window | A write and a read whose inputs hold their values only inside a window about the CLK rise (`make input-window`) |
| leakage | Each leaf alone at its power-down bias with VDDP at 0 V (`make records`) |
| standby_settling | The macro for 500 us from power-down entry (`make records`) |
| model_terms | The model bench's terms alone, for `make curves` |

Every bench feeds the inputs through kit buffer cells on a bench supply of its own and loads each Q
with 10 fF of the kit's wire load and one sg13g2_inv_1. VDD and VDDA have their own sources. The
stimulus of the whole-macro benches is typed out by the `stimulus` package into `build/bench/`, and the
figures are read from each run by the `measure` and `model` packages, which have their own tests in
`tests/`.

Every leaf is drawn, and each schematic carries the junction areas and finger counts of its drawing and
no estimated wire loads, which the extraction supplies. The model's access deck, which takes the leaves
from their schematics, adds the routed wiring of the drawn macro as lumped loads read from its
extraction. Every bench runs at
reltol 1e-4 with the KLU solver, and the macro's configuration sets trtol to 5, for the reasons given in
the Design failures document. The co-simulation keeps that trtol, which ngspice otherwise lowers to 1
where XSPICE devices are present.

## Records outside CI

### Crossings

Each block's shortest bench ran once outside CI at the crossings of supply, temperature, process and
passives that the specification's ranges allow, and the whole macro at the first two and the last. The
last row, ss devices with the slow corner's passives, and the first-write column come from the
commands of `make crossings` at commit 446258e, on the whole drawn macro's extraction. The header,
column, retention and retention-wake benches ran at commit 2f65043, with eight extracted columns on the
header's VDDP and on the macro (`build/records/crossings_retention.txt`, the same commands as
`make crossings`). The decoder, control, bitcell and macro columns come from `make crossings` at commit
9412626, before the footer and VSSA, with ngspice's default trtol, and were not rerun: the decoder and
control benches hold no cell, and the bitcell bench keeps VSSA on VSS. The bitcell bench runs at 1.08 V
on both supplies at every crossing, as the margin rows set it.

| Crossing | VDDP recovery, droop, inrush | CLKE to WL at 90% | pch_off / pch_on (control) | Read-one margin, nominal (lowest of 4 mismatch samples) | rsnm / write margin, mean - 3 sigma | Retention: VSSA, current (from 0 V), cells lost | First write after a collapsed release, wrong and lost | Wake from retention | Macro read access |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 3.07 ns, 63 mV, 0.81 mA | 0.236 ns | 263 / 730 ps | 520 mV (498) | 167 / 383 mV | 204 mV, no figure: operating point failed | 0, 0 | 2 cycles, 0 bits lost | 1.54 ns, 0 errors |
| ff, 1.32 V, -20 C | 1.33 ns, 83 mV, 2.33 mA | 0.105 ns | 99 / 251 ps | 642 mV (626) | 133 / 443 mV | 229 mV, 18.1 nA (18.8), 0, collapsed | 0, 0 | 2 cycles, 0 bits lost | 0.58 ns, 0 errors |
| ff, 1.08 V, 85 C | 1.95 ns, 67 mV, 1.28 mA | 0.157 ns | 146 / 398 ps | 508 mV (489) | 93 / 498 mV | 215 mV, 70.6 nA (92.9), 0 | 0, 0 | 2 cycles, 0 bits lost | |
| sf, 1.32 V, 85 C | 1.67 ns, 83 mV, 1.89 mA | 0.127 ns | 120 / 341 ps | 586 mV (570) | 157 / 391 mV | 274 mV, 18.5 nA (15.8), 0 | 0, 0 | 2 cycles, 0 bits lost | |
| fs, 1.32 V, -20 C | 1.68 ns, 80 mV, 1.81 mA | 0.129 ns | 126 / 328 ps | 683 mV (667) | 143 / 435 mV | 234 mV, 12.2 nA (12.6), 0, collapsed | 0, 0 | 2 cycles, 0 bits lost | |
| ss bcs, 1.08 V, -20 C | 2.73 ns, 62 mV, 0.83 mA | 0.230 ns | 281 / 690 ps | 535 mV (510) | 196 / 326 mV | 273 mV, 8.6 nA (8.6), 0, collapsed | 0, 0 | 2 cycles, 0 bits lost | |
| ff wcs, 1.32 V, 85 C | 1.52 ns, 81 mV, 2.15 mA | 0.115 ns | 97 / 277 ps | 613 mV (594) | 93 / 498 mV | 223 mV, 79.8 nA (104.7), 0 | 0, 0 | 2 cycles, 0 bits lost | |
| ss wcs, 1.08 V, 85 C | 3.02 ns, 59 mV, 0.87 mA | 0.240 ns | 229 / 549 ps | 520 mV (498) | 167 / 383 mV | 208 mV, 2.3 nA (2.7), 0 | 0, 0 | 2 cycles, 0 bits lost | 2.01 ns, 0 errors |

Two cases fall outside what the corners show. At ss, 1.08 V and 85 C the retention bench has no figure:
the macro's operating point in retention with the inputs low was reached only through ngspice's
transient fallback, which the bench refuses. VDDP floats there on picoamperes, and the runs that did
converge put it anywhere from 0.26 to 0.60 V. Holding the footer's gate by `.ic` did not help, and
holding VDDP would set the figure by hand, so the case stays listed here; the retention-wake bench at
the same crossing keeps every bit. At the same crossing VDDP takes 3.07 ns to recover, and 3.02 ns with
the slow corner's passives, over the header's 3 ns budget, which the plan sets at ss_cold, and inside the
5 ns that the PD rule gives. With the slow corner's passives the drawn macro's first write after such a
release once went to word 15, because the address latches opened too late (the Design failures
document); that case is now a row of `signoff/crossings.toml`, and the write lands in its word there
and at every other crossing. "Collapsed" marks the crossings below 0 C, where the macro starts from its collapsed periphery
and the figure bounds the settled one from above.

At ff and 1.32 V, -20 C the macro's precharge races were 110 and 174 ps. The control bench, which loads
the control block with the columns' periphery alone, gives 99 and 251 ps there.

### Power-down leakage

These records come from commit 08ab53f, before the footer, and were not rerun; the footer adds its
gate current of 8.2 nA at ff_hot in plain power-down (footer bench of `make footer-sweep`). A 500 us
transient from power-down entry at ff_hot (`make records` at commit 08ab53f, extracted) ends at 175.1 nA with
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

## Layout

The whole macro is drawn on the kit's ordinary logic rules, with no SRAM or digital marker layer, and
measures 46.65 by 58.70 um (2738.4 um2, against 6270 um2 for 128 sg13g2_dfrbpq_1). Eight columns abut in
the middle. In each, BL and BLB run on Metal2 between supply lines (VSSA, BL, VDDA, BLB, VSSA), the
cells' NMOS sources sit on VSSA, and the outer Metal2 tracks, shared with the neighbour, carry VSSA over
the array to a 0.8 um Metal4 trunk per column. The trunks run down into a footer slice under each column,
and a Metal5 mesh joins them over the array. The row drivers stand left of the array in two columns of
3.32 um slots at the array's rows (1.66 um a row, mirrored in pairs, the 1.2 um tie row repeated), with
the predecoders beside them, and the control block and the header sit below the decoder. Fourteen input
latches line the bottom edge, one under each pin that they take. The header's three MIM plates stand
over the left part, clear of the bitlines. Signal pins are Metal2 at the bottom edge, and VDD, VSS and
VDDA are vertical TopMetal1 stripes from the bottom edge to the top; the datasheet has the pin map. The
script also writes the LEF abstract. The checks below come from the CI run of 4b11a43.

| Check | Macro | Column alone |
|---|---|---|
| DRC, the kit's deck | 0 errors | 0 errors |
| LVS | match against `spice/tisram.spice` with its leaves | match against `build/column/column.spice` |
| LEF, signoff's lef check | pass | |
| LU.b, largest distance from N+ outside a well to a substrate tie (`make rules`) | 13.06 um, at most 20 um | 7.4 um |
| Space beside wide metal on Metal1 to TopMetal2 (`make rules`) | 0 violations | 0 violations |
| Size | 46.65 by 58.70 um, 2738.4 um2 | 3.05 by 51.13 um, 155.9 um2 |
| Extracted | 1406 MOS devices, 3 MIM plates, 1460 fF of wiring | 116.2 fF of wiring |

![the drawn macro](doc/macro.png)

## Documents

- `doc/datasheet.rst`: the reference manual, with every figure's run and source.
- `doc/design_review.rst`: the findings of the plan's review and how each is covered.
- `doc/failures.rst`: the design failures met on the way, with cause and fix.
