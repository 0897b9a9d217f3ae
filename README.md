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
SPICE (`spice/`). The Makefile netlists the leaves into `build/`.

## Results

Every figure below comes from the schematic, with estimated wire loads and no extracted layout, in the
run `signoff run signoff/tisram.toml` of 2026-12-25 (the commit that added this table), except where a
row names `make records`. The worst corner is given with the limit of the specification or of the
project's own row.

| Row | Figure | Worst corner | Limit | Status |
|---|---|---|---|---|
| function_tt (macro.errors) | 0 bits | tt | 0 | met |
| function (macro.errors) | 0 bits | all five | 0 | met |
| read_access (macro.read_access_ns) | 1.17 ns | ss_cold | at most 5 ns with the extracted column | met on the schematic; the extracted column is not built |
| wake_cycles (macro) | 1 cycle | all five | at most 3 | met |
| bits_lost (macro) | 0 bits | all five | 0 | met |
| rsnm, mean minus 3 sigma | 93.3 mV | ff_hot | at least 50 mV | met |
| write_margin, mean minus 3 sigma | 325.8 mV | ss_cold | at least 200 mV | met |
| rsnm_4sigma_mv (stretch) | 82.6 mV (mean 125.5 mV, sigma 10.7 mV) | ff_hot | at least 40 mV | met |
| pd_current (standby.idd_na) | 181.7 nA | ff_hot | at most 250 nA | met at tt, ff_hot and fs_hot; no figure at ss_cold and sf_cold |
| active_power | 32.0 uW | tt | at most 80 uW | met |
| pch_off_margin_ps (project) | 92.9 ps | ff_hot | at least 0 | met |
| pch_on_margin_ps (project) | 272.0 ps | ff_hot | at least 100 | met |
| pd_wl_peak_mv (project) | 6.2 mV | sf_cold | at most 100 | met |
| wake_cycles_settled, bits_lost_settled (project) | 1 cycle, 0 bits | four corners | 3, 0 | no figure at ss_cold |
| first_write, bits_lost_first_write (project) | 0 bits, 0 bits | three corners | 0, 0 | no figure at ss_cold and sf_cold |
| standby_cells (project) | 0 cells | three corners | 0 | no figure at ss_cold and sf_cold |
| power_function (project) | 0 bits | tt | 0 | met |
| model_agreement, selftest and flow rows | | | | not built |

At -20 C the power-down operating point does not converge, so the standby, wake and first-write
benches give no figure at ss_cold (and the standby and first-write benches none at sf_cold). The macro
bench enters power-down, sleeps 1 us and wakes at those corners as at the others, with no bit lost and
one cycle to the first correct read. These rows stand in `signoff/pending`.

| Corner | Read access | Power-down current | pch_off / pch_on margin |
|---|---|---|---|
| tt | 0.68 ns | 3.2 nA | 150 / 409 ps |
| ss_cold | 1.17 ns | no figure | 275 / 685 ps |
| ff_hot | 0.46 ns | 181.7 nA | 93 / 272 ps |
| sf_cold | 0.88 ns | no figure | 203 / 468 ps |
| fs_hot | 0.91 ns | 46.2 nA | 192 / 576 ps |

The power-down current counts VDD, VDDA and every input pin, and is the worse of inputs high and inputs
low (181.7 nA and 181.1 nA at ff_hot, of which 0.8 nA enters through the pins). VDDP settles at 225 mV
at ff_hot. A 500 us transient from power-down entry at ff_hot (`make records`) ends at 181.7 nA with
VDDP at 225 mV and no cell lost, the same as the operating point to four digits.

Each leaf's own leakage at ff_hot (`make records`, each leaf alone with VDDP held at 0 V and the
bitlines at 0 V) bounds the macro's figure from above:

| Leaf | Count | Each | Total |
|---|---|---|---|
| bitcell | 128 | 1.95 nA | 249.8 nA |
| header | 1 | 32.2 nA | 32.2 nA |
| row_driver | 16 | 0.03 nA | 0.6 nA |
| read_buffer | 8 | 0.60 nA | 4.8 nA |
| precharge | 8 | 0.01 nA | 0.1 nA |
| write_driver | 8 | 0.004 nA | 0.03 nA |
| input_latch | 14 | 0.08 nA | 1.1 nA |
| predecoder | 2 | 0.03 nA | 0.07 nA |
| control | 1 | 0.51 nA | 0.5 nA |
| sum | | | 289.2 nA |

The sum is 289 nA against 181.7 nA for the settled macro. The difference is the array: with both
bitlines at 0 V a cell storing 1 leaks through its access device at full drain voltage, while in the
settled state the bitlines float at 37 mV (ff_hot, wake bench), which gives those devices a negative
gate-source voltage.

The full run took 97 CPU minutes and 16.6 minutes of wall time on 8 cores. The last `.ci/run` in a fresh clone took 133 CPU minutes and 23.4 minutes, with every bench about a third slower than below (the macro bench 14.4 minutes at both tt and ss_cold), so the 12-minute aim for the macro bench at ss_cold was met in two whole runs (11.0 and 11.2 minutes) and missed in that one. Each bench at each corner,
in minutes (wall time of its single-threaded ngspice):

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| macro | 10.7 | 11.0 | 10.1 | 10.9 | 10.0 |
| bitcell (100 samples) | 1.5 | 1.5 | 1.3 | 1.2 | 1.4 |
| standby | 1.0 | 2.1 | 0.4 | 2.7 | 0.3 |
| wake | The macro from the settled power-down state, PD released 0.5 ns after a CLK rise with CE and WE high, then reads until the word is right and every word read |
| first_write | The macro from the settled power-down state, PD released 5 ns before the first rise, which writes, then that word and every other read back |
| first_write | 3.2 | 1.6 | 3.0 | 6.3 | 2.9 |
| power | 1.7 | | | | |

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
| PD | 0.3 ns | -0.1 ns |

A PD rise at least 0.3 ns before a CLK rise drops that cycle, and a PD rise from 0.1 ns before the CLK
rise onwards lets the cycle complete (a negative hold). In between, the cycle may go either way.

The PD figures come from `make pd-window` (schematic, outside CI), which raises PD from 0.6 ns before
to 0.1 ns after the CLK rise of a write in 50 ps steps and reads the word back. A PD rise 0.25 ns or
more before the rise dropped the write at ss_cold (0.15 ns at ff_hot), and a rise 0.2 ns or less
before it completed the write (0.1 ns at ff_hot). No step left a mixed word, and the word line stayed
below 6 mV in every dropped write. The window between those steps lies inside the other inputs' setup
and hold window, so the PD path was left as it is.

## Commands

| Command | What it does |
|---|---|
| `make macro` | Builds the netlists and runs the macro bench at the typical corner, printing its figures |
| `.ci/run` | What CI runs: installs what it needs, builds from source, runs the unit tests and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make records` runs the two records kept outside CI at ff_hot (about one minute).
`make test` runs the unit tests alone. `make check` is the part of `.ci/run` after the installation.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, to judge its rows.
Only its last line SIGNOFF PASS means signed off. `signoff/tisram.toml` includes the locked limits
(`signoff/tisram.limits.toml`), lists the leaves and defines the benches. Its project rows, which are
not in the specification, are the two precharge race margins, the peak word line during power-down, the
wake-up from the settled power-down state in both release orders, the first write after release, the
data held in the settled power-down state, and the data read in the power bench.

What is not met or not built yet stands in `signoff/pending`, one row each, with its figure or reason.
CI prints that list.

## Benches

| Bench | What it runs |
|---|---|
| macro | The whole macro: the self-test pattern written from the complement, every word read in pairs of complementary addresses, a read, a write of other data and a CE-low write cycle with Q checked at CLK fall and just before the next rise, a write whose CLK rise also raises PD, three write attempts with PD high, 1 us asleep, release 5 ns before a rise, three reads of the last word written, and every word read again |
| bitcell | One cell at 1.08 V over 100 mismatch samples: read noise margin from the butterfly with the word line on and the bitlines at the supply, and write margin from a falling bitline |
| standby | The whole macro in power-down with CLK low, every cell held by `.ic` through the operating point, then released for 20 ns. Current into VDD, VDDA and every input pin, inputs high and inputs low |
| wake | Two macros from the settled power-down state: one released 5 ns before a rise that writes, one released 0.5 ns after a rise that reads |
| power | Eleven cycles alternating a write of a word's complement with a read of the complementary address |
| leakage | Each leaf alone at its power-down bias with VDDP at 0 V (`make records`, at ff_hot, outside CI) |
| standby_settling | The macro for 500 us from power-down entry (`make records`, at ff_hot, outside CI) |

Every bench feeds the inputs through sg13g2_buf_1 cells on a bench supply of its own and loads each Q
with 10 fF of the kit's wire load and one sg13g2_inv_1. VDD and VDDA have their own sources. The
stimulus of the whole-macro benches is typed out by `measure/sequence.py` into `build/bench/`, and the
figures are read from each run by the `measure` package, which has its own tests in `tests/`.

The schematics carry junction areas (shared diffusions at half a contacted one in the bitcell) and
estimated wire loads in the kit's `cparasitic`. Every bench runs at reltol 1e-4 with the KLU solver, and the
whole-macro transients loosen trtol to 20, for the reasons given in the Design failures document.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and how each is covered.
- `doc/failures.rst`: the design failures met on the way, with cause and fix.
