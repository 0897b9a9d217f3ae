ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

LEAVES := bitcell precharge write_driver read_buffer input_latch predecoder row_driver control header
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COLUMN_LEAVES := bitcell precharge write_driver read_buffer

.PHONY: all netlists stimulus test macro signoff check records clean

all: netlists stimulus

netlists: $(NETLISTS) build/column/column.spice

# the column with its leaves in one file, the schematic that LVS and the column bench read
build/column/column.spice: $(COLUMN_LEAVES:%=build/xschem/%.spice) spice/column.spice
	@mkdir -p $(@D)
	cat $^ > $@

stimulus: build/bench/macro.spice

build/bench/macro.spice: measure/sequence.py
	$(PYTHON) -m measure.sequence $(@D)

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

# what CI runs: unit tests, then every configuration whole, then the open items
check: all test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending || status=1; exit $$status

clean:
	rm -rf build spec
