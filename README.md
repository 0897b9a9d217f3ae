# tisram

tisram is a 16-word by 8-bit single-port 6T SRAM hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -20 to 85 C) with a power-down mode that keeps the data. Its datasheet, `doc/datasheet.rst`,
gives the ports, the timing and power at every corner, the margins, the read-delay model, the self-test
and the result of every row of the specification.

Every leaf is an xschem schematic (`xschem/`). The column, the decoder and the macro are hand-written
SPICE (`spice/`). The Makefile netlists the leaves into `build/`. One bitline column is also drawn, by
`layout/column.py` and `layout/periphery.py` with KLayout's Python module, into
`build/layout/column.gds`, and every whole-macro bench simulates eight copies of its extracted netlist
(capacitance only). The self-test is SystemVerilog (`rtl/selftest.sv`), and the read-delay and margin
model is a Python package (`model/`).

## Runs and CPU time

The CI run of 74f9e1e (`.ci/run` in a fresh clone with an empty HOME) took 135 CPU minutes (7982 s user,
126 s system) and 22.8 minutes of wall time on 8 cores. Each bench at each corner, in minutes of its
single-threaded runs, taken from the times of each run's files (the bitcell and column rows add their
samples). The four planted faults took 3.9 minutes of wall time more, and the column configuration's
DRC, LVS and extraction a few seconds.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| macro | 11.5 | 11.1 | 10.9 | 11.3 | 10.9 |
| cosim | 4.5 | 4.8 | 4.4 | 4.6 | 4.3 |
| model | 1.1 | 1.2 | 0.8 | 0.9 | 0.9 |
| model_margins | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| wake | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| first_write | 0.5 | 0.5 | 0.5 | 0.5 | 0.4 |
| standby | 1.4 | 0.2 | 0.3 | 0.2 | 0.3 |
| bitcell (100 samples) | 1.2 | 1.3 | 1.5 | 1.3 | 1.4 |
| column (4 samples at three corners) | 1.2 | 5.8 | 5.6 | 5.6 | 1.1 |
| stopped_high | | | 3.3 | | |
| power | 1.9 | | | | |
| flow | 1.0 | | | | |
| selftest | 0.02 | | | | |

The wake and first_write benches check every cell's nodes at the end of the run instead of reading
every word back, which took them from about 4 minutes a corner to about 0.5.

## Commands

| Command | What it does |
|---|---|
| `./setup.sh` | Installs what the make targets need beyond the EDA tools and the PDK: make, g++ and the Python packages of `requirements.txt` (pytest, NumPy, KLayout's module and matplotlib), into `python3` and into `PYTHON_EXE` where it is set |
| `make macro` | Builds the netlists, the column's layout, the stimulus and the self-test's Verilator library, and runs the macro bench at the typical corner |
| `make selftest`, `make flow` | The self-test's Icarus benches, and its OpenROAD flow (about one CPU minute) |
| `make rules` | Measures LU.b and the space beside wide metal on the drawn column (`layout/rules.py`) |
| `make records` | The 500 us power-down transient and the per-leaf leakage at ff_hot, outside CI (about one minute) |
| `make crossings` | Each block's shortest bench at the seven crossings and the macro at two, outside CI (about 22 minutes on 8 cores) |
| `make pd-window` | PD's setup and hold about the CLK rise of a write at every corner, outside CI |
| `make input-window` | Setup and hold of CE, WE, A and D at every corner, outside CI (50 runs of 45 CPU seconds) |
| `make curves` | The model's curves over supply and temperature, with the read deck and the bitcell bench at the five corners, outside CI (about 20 CPU minutes) |
| `make doc/column.png` | Draws the column's layout from its GDS |
| `.ci/run` | What CI runs: installs what it needs, builds from source, runs the unit tests and the rule script, `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make test` runs the unit tests alone. `make check` is the part of `.ci/run` after the installation.
CI needs xschem, ngspice, Icarus Verilog, Verilator with g++, Yosys, OpenROAD with its flow scripts
(`FLOW_HOME`), the kit under `PDK_ROOT` and `signoff`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, to judge its rows.
Only its last line SIGNOFF PASS means signed off. There are two configurations. `signoff/column.toml`
judges the drawn column alone: DRC in the kit's deck, LVS, and the column bench on the extracted
netlist. `signoff/tisram.toml` judges the macro: it lists the leaves, gives the column its layout, so
that the whole-macro benches simulate its extraction, and defines the benches. Each includes its locked
limits (`signoff/*.limits.toml`). signoff prints the whole-macro rows as "on the schematic", because
every leaf but the column is one. The datasheet gives each figure's source.

The project's own rows, which are not in the specification, hold the two precharge race margins, the
peak word line during power-down, the wake-up and first write from the fully collapsed state, the data
held in power-down, the data read in the power bench, the stopped-clock rule at ff_hot, the
column's read-one margin (at least 100 mV at every corner), and the model's read and write margins at
mean minus 3 sigma (at least 50 and 200 mV). A goal holds the model's worst read-margin sigma within 20%
of the bitcell bench's. Five planted faults, each a patch in `tests/faults/` that signoff applies to a
copy of the project, must be caught:

| Fault | Caught by |
|---|---|
| header gate driver fed from VDDP instead of VDD | pd_current |
| bitcell pull-ups drawn at 0.13 um instead of 0.4 um in the schematic | write_margin |
| the same, against the model | model_write_margin |
| pull-up source contact left out of the drawn cell | the column's LVS |
| self-test compares the low nibble only | selftest_bench |

What is not met or not built yet stands in `signoff/pending`, one row each, with its figure or reason.
CI prints that list.

## Benches

| Bench | What it runs |
|---|---|
| macro | The whole macro: the self-test pattern written from the complement, every word read in pairs of complementary addresses, a read, a write of other data and a CE-low write cycle with Q checked at CLK fall and just before the next rise, a write whose CLK rise also raises PD, three write attempts with PD high, 1 us asleep, release 5 ns before a rise, three reads of the last word written, and every word read again |
| bitcell | One cell at 1.08 V over 100 mismatch samples: read noise margin from the butterfly with the word line on and the bitlines at the supply, and write margin from a falling bitline |
| standby | The whole macro in power-down with CLK low, every cell held by `.ic` through the operating point, then released for 20 ns; below 0 C from the fully collapsed state. Current into VDD, VDDA and every input pin, inputs high and inputs low |
| wake | The macro from the fully collapsed state, PD released 0.5 ns after a CLK rise with CE and WE high, then two reads of one word, and every cell's nodes at the end |
| first_write | The macro from the fully collapsed state, PD released 5 ns before the first rise, which writes, then that word read back, and every cell's nodes at the end |
| stopped_high | At ff_hot: CLK stopped high for 40 ns after a read, PD raised, then CLK falls. PD must be taken at the fall, Q forced low and every word kept |
| power | Eleven cycles alternating a write of a word's complement with a read of the complementary address |
| model | The read-delay model's terms from short decks (`model/access.py`), and a three-cycle read deck of the macro to hold it against |
| model_margins | The margin model: the nominal butterfly and write sweep, and each device shifted by plus and minus one sigma of each mismatch parameter, DC only |
| cosim | The self-test, built by Verilator and loaded through d_cosim, writing and reading every word of the macro |
| selftest | The self-test on a behavioural macro in Icarus, normal and with stuck Q bits and flipped words, and the reset test (`benches/logic/`) |
| flow | The stock OpenROAD flow on the self-test (`flow/`), slow and fast corners with a 5% derate |
| column | The extracted column alone (`signoff/column.toml`): a checkerboard written over its complement and read, then the complement written and read, through its own periphery, with inputs timed as in the macro and the seven other columns' loads on the shared lines. A DC sweep of a lone read buffer gives the trip point for the read-one margin |
| header | VDDP recovery from 0 V after PD falls, and the droop and inrush when the precharge restores eight bitlines from 0 V (`make crossings`) |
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

The drawn leaves (bitcell, precharge, write_driver, read_buffer) carry the junction areas of the drawing
and no wire loads, which the extraction supplies. The other leaves carry estimated junction areas and,
in the control block and the header, estimated wire loads in the kit's `cparasitic`. Every bench runs at
reltol 1e-4 with the KLU solver, and the macro's configuration sets trtol to 5, for the reasons given in
the Design failures document. The co-simulation keeps that trtol, which ngspice otherwise lowers to 1
where XSPICE devices are present.

## Records outside CI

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

### Power-down leakage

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

## Layout

The column follows the kit's ordinary logic rules, with no SRAM or digital marker layer. BL and BLB run
on Metal2 the full height, each between two supply lines (VSS, BL, VDDA, BLB, VSS), and the column's
outer tracks are VSS, so eight columns abut with supplies between their bitlines. The word lines enter
on Metal3 from the left edge. The array's n-well sits on VDDA, apart from the periphery's on VDD,
with substrate ties in the well gaps and a tie row in the middle of the array. VDD and VDDP reach the
precharge from the bottom periphery on two Metal4 straps. The checks below come from the CI run of
commit 74f9e1e.

| Check | Result |
|---|---|
| DRC, the kit's deck | 0 errors |
| LVS against `build/column/column.spice` | match |
| LU.b, largest distance from N+ outside a well to a substrate tie (`make rules`) | 7.2 um, at most 20 um |
| Space beside wide metal on Metal1 to TopMetal2 (`make rules`) | 0 violations |
| Size | 3.05 by 51.13 um, 155.9 um2 |
| Extracted wiring | 86.2 fF |

## Documents

- `doc/datasheet.rst`: the reference manual, with every figure's run and source.
- `doc/design_review.rst`: the findings of the plan's review and how each is covered.
- `doc/failures.rst`: the design failures met on the way, with cause and fix.
