ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
PYTHON ?= python3
# the layout scripts need KLayout's Python module
PYTHON_EXE ?= $(PYTHON)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
LEAVES := bitcell precharge write_driver read_buffer input_latch predecoder row_driver control header footer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COLUMN_LEAVES := bitcell precharge write_driver read_buffer

.PHONY: all netlists stimulus test macro signoff check records pd-window input-window crossings clean

all: netlists stimulus build/layout/column.gds macro-layout cosim

netlists: $(NETLISTS) build/column/column.spice

# the column with its leaves in one file, the schematic that LVS and the column bench read
build/column/column.spice: $(COLUMN_LEAVES:%=build/xschem/%.spice) spice/column.spice
	@mkdir -p $(@D)
	cat $^ > $@

stimulus: build/bench/macro.spice

# the drawn column; KLayout's Python module draws it
build/layout/column.gds: layout/column.py layout/periphery.py
	$(PYTHON_EXE) layout/column.py $@

# the drawn macro with its LEF, and its schematic: every leaf with the levels above, as LVS reads it
.PHONY: macro-layout
macro-layout: build/layout/tisram.gds build/tisram/tisram.spice

build/layout/tisram.gds build/layout/tisram.lef &: $(filter-out layout/plot.py layout/rules.py,$(wildcard layout/*.py))
	$(PYTHON_EXE) layout/macro.py $(@D)

build/tisram/tisram.spice: $(NETLISTS) spice/column.spice spice/decoder.spice spice/tisram.spice
	@mkdir -p $(@D)
	cat $(NETLISTS) > $@
	sed '/^\.include/d' spice/column.spice spice/decoder.spice spice/tisram.spice >> $@

build/bench/macro.spice: stimulus/plans.py stimulus/sources.py
	$(PYTHON) -m stimulus $(@D)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

macro: all
	signoff sim signoff/tisram.toml macro --corner tt

signoff: all
	signoff run signoff/tisram.toml

# records outside CI at ff_hot: 500 us from power-down entry against the standby bench's
# figure, and each leaf's leakage with VDDP collapsed
records: all
	signoff sim records/tisram.toml standby_settling --corner ff_hot
	signoff sim records/tisram.toml leakage --corner ff_hot

# PD's setup and hold about the CLK rise of a write, outside CI: PD rises from 0.6 ns before to 0.1 ns
# after the rise in 50 ps steps, and the word read back must be the old one or the new one
PD_OFFSETS := $(shell seq -s, -600e-12 50e-12 100e-12)
pd-window: all
	@mkdir -p build/records
	signoff sim records/tisram.toml pd_window --corner $(CORNERS) --at pd_offset=$(PD_OFFSETS) | tee build/records/pd_window.txt

# setup and hold of CE, WE, A and D at every corner, outside CI: the inputs of a write and a read hold
# their values only from input_setup before to input_hold after the CLK rise, one limit stepped at a time
SETUPS := $(shell seq -s, 0 100e-12 400e-12)
HOLDS := $(shell seq -s, 0 100e-12 400e-12)
input-window: all
	@mkdir -p build/records
	{ signoff sim records/tisram.toml input_window --corner $(CORNERS) --at input_setup=$(SETUPS) || exit 1; \
	  signoff sim records/tisram.toml input_window --corner $(CORNERS) --at input_hold=$(HOLDS); } 2>&1 | tee build/records/input_window.txt

# each block's shortest bench, the first write after a wake and the two retention benches at the
# crossings of supply, temperature, process and passives, outside CI; the whole macro at three
CROSSINGS := ss_hot,ff_cold,ff_hot_low,sf_hot,fs_cold,ss_cold_bcs,ff_hot_wcs,ss_hot_wcs
crossings: all
	@mkdir -p build/records
	{ for bench in header decoder control bitcell first_write retention retention_wake; do \
	    signoff sim records/crossings.toml $$bench --corner $(CROSSINGS) || exit 1; done; \
	  signoff sim records/column_crossings.toml column --corner $(CROSSINGS) || exit 1; \
	  signoff sim records/crossings.toml macro --corner ss_hot,ff_cold,ss_hot_wcs; } 2>&1 | tee build/records/crossings.txt

# the footer's sizing sweeps, outside CI: the footer's width against the highest VSSA in a read and a
# write of eight columns, the clamp's size against the array's retention level and current, and the
# leaf as drawn (retention level, gate tunnelling in plain power-down, wake-up). Two runs at a time,
# because the machine is shared
FOOTER_WIDTHS := 16e-6,20e-6,22e-6,24e-6,28e-6
CLAMP_WIDTHS := 0.15e-6,0.2e-6,0.3e-6,0.5e-6,1e-6
CLAMP_LENGTHS := 0.13e-6,0.18e-6,0.3e-6
SWEEP_CORES ?= 2
.PHONY: footer-sweep
footer-sweep: netlists
	@mkdir -p build/records
	{ signoff sim -j $(SWEEP_CORES) records/tisram.toml footer_access --corner $(CORNERS) --at footer_width=$(FOOTER_WIDTHS) || exit 1; \
	  signoff sim -j $(SWEEP_CORES) records/tisram.toml footer_retention --corner $(CORNERS) \
	    --at clamp_width=$(CLAMP_WIDTHS) --at clamp_length=$(CLAMP_LENGTHS) || exit 1; \
	  signoff sim -j $(SWEEP_CORES) records/tisram.toml footer --corner $(CORNERS); } 2>&1 | tee build/records/footer_sweep.txt

# the column's and the macro's layouts for the documents, drawn from their GDS
doc/column.png: build/layout/column.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

doc/macro.png: build/layout/tisram.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ --cell tisram --upright --dpi 90

# LU.b and the space beside wide metal on the drawn column, measured by the project's own script
.PHONY: rules
rules:
	$(PYTHON_EXE) layout/rules.py build/layout/column.gds column
	$(PYTHON_EXE) layout/rules.py build/layout/tisram.gds tisram

# what CI runs: unit tests, then every configuration whole, then the open items
# the other configurations run side by side on half the cores each, then the design's alone on
# all of them, so that the macro bench's runs share the cores only with each other; the logs print in turn
BLOCKS := $(filter-out %.limits.toml %.corners.toml signoff/tisram.toml,$(wildcard signoff/*.toml))
CONFIGS := $(BLOCKS) signoff/tisram.toml
check: all test rules
	@mkdir -p build/check; half=$$(( ($$(nproc) + 1) / 2 )); \
	for config in $(BLOCKS); do name=$$(basename $$config .toml); \
	  (signoff run $$config -j $$half > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; \
	   echo "signoff run $$config finished") & done; wait; \
	signoff run signoff/tisram.toml > build/check/tisram.log 2>&1; echo $$? > build/check/tisram.status; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  cat build/check/$$name.log; [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending || status=1; exit $$status

clean:
	rm -rf build spec

# the self-test as a Verilator library for d_cosim
# vlnggen names the library after a .v source (".so" with none) and exits 0 when the build fails,
# so the library is renamed and its presence is the check
COSIM_SOURCES := rtl/selftest.sv benches/cosim_top.sv

.PHONY: cosim
cosim: build/cosim/selftest.so

build/cosim/selftest.so: $(COSIM_SOURCES)
	rm -rf $(@D)/verilator
	mkdir -p $(@D)/verilator
	cd $(@D)/verilator && ngspice vlnggen -- --top-module cosim_top $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(@D)/verilator/.so || { cat $(@D)/verilator/vlnggen.log; exit 1; }
	mv $(@D)/verilator/.so $@

# the self-test's Icarus benches, and its stock OpenROAD flow (about one CPU minute)
.PHONY: selftest flow
selftest:
	signoff sim signoff/tisram.toml selftest

flow:
	signoff sim signoff/tisram.toml flow

# the model's datasheet curves, outside CI: its terms and DC margins at tt over the supply and
# temperature grid, beside the read deck of the model bench and the bitcell bench's 100 samples at the
# five corners, all run here. signoff empties a bench's run folder on every call, so each supply's runs
# are copied out before the next
CURVE_SUPPLIES := 1.08 1.2 1.32
CURVE_TEMPERATURES := -20,27,85

.PHONY: curves
curves: all
	rm -rf build/curves && mkdir -p build/curves
	for supply in $(CURVE_SUPPLIES); do \
	  signoff sim records/model.toml model_terms --corner tt --at vdd=$$supply --at vdd_array=$$supply \
	    --at temp=$(CURVE_TEMPERATURES) || exit 1; \
	  cp -r build/signoff/tisram-model.sim.model_terms/spec/model_terms build/curves/terms_$$supply || exit 1; \
	  signoff sim records/model.toml model_margins --corner tt --at vdd=$$supply --at vdd_array=$$supply \
	    --at temp=$(CURVE_TEMPERATURES) || exit 1; \
	  cp -r build/signoff/tisram-model.sim.model_margins/spec/model_margins build/curves/margins_$$supply || exit 1; \
	done
	signoff sim records/model.toml model --corner $(CORNERS)
	cp -r build/signoff/tisram-model.sim.model/spec/model build/curves/model
	signoff sim records/model.toml bitcell --corner $(CORNERS) --samples 100 --at vdd=1.08 --at vdd_array=1.08
	cp -r build/signoff/tisram-model.sim.bitcell build/curves/bitcell
	$(PYTHON) -m model.curves --terms build/curves/terms_* --margins build/curves/margins_* \
	  --model build/curves/model --bitcell build/curves/bitcell --out doc
