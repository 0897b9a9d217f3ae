model: the extracted column with its bitline driven from a source
.include @HEADER@
.include @NETLIST@

vddp vddp 0 @VDDP@
vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}
vhigh high 0 {vdd}

* precharge and write driver off, read latch open, every word line low
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high 0 high 0 0 q vddp vdd vdda 0 0 column

* BL falls at a set rate from its level when the word line turns on, BLB stays there
vbl xcolumn.bl 0 pwl(0 @HIGH@ @START@ @HIGH@ @END@ @FINAL@)
vblb xcolumn.blb 0 @HIGH@

* Q load, as in the macro bench
xwire_q q 0 cparasitic C=10f
xload_q load_q q vbench 0 sg13g2_inv_1

.tran 1p @STOP@ 0 @TMAX@

.control
set num_threads=1
save v(q) i(vbl)
run
@MEASURES@
quit
.endc

.end
