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

RESULTS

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
the next value in between. PD may rise at any time and may fall at any time. It is latched on the
always-on side while CLK is low, so a rise during a write takes effect after that write, and a release
while CLK is high takes effect at the next CLK fall, with precharge on. PD must fall at least 5 ns before
the CLK rise of the first access, and that cycle may already write.

## Commands

| Command | What it does |
|---|---|
| `make macro` | Builds the netlists and runs the macro bench at the typical corner, printing its figures |
| `.ci/run` | What CI runs: installs what it needs, builds from source, runs the unit tests and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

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
| leakage | Each leaf alone at its power-down bias with VDDP at 0 V |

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
