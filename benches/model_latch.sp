model: LE to Q of a read 1 on the extracted column, its sense output settled
.include @HEADER@
.include @NETLIST@

vddp vddp 0 @VDDP@
vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

* precharge on and every word line low, so that BL stays at VDDP and the sense output is settled
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 latch_enable 0 0 q vddp vdd vdda 0 0 column
.ic v(xcolumn.xread_latch)=0

* LE from a kit buffer on VDDP, about the control block's LE stage and its 4 fF of wire
vle_source le_source 0 pwl(0 0 @START@ 0 @END@ @VDDP@)
xdrive_le latch_enable le_source vddp 0 sg13g2_buf_1
xwire_le latch_enable 0 cparasitic C=4f

* the seven other columns on LE: their read buffers' gates, and their LE wiring as extracted
xrest_n 0 latch_enable 0 0 sg13_lv_nmos w=0.65u l=0.13u m=7
xrest_p vddp latch_enable vddp vdd sg13_lv_pmos w=0.45u l=0.13u m=7
xrest_wire latch_enable 0 cparasitic C=@REST@

* Q load, as in the macro bench
xwire_q q 0 cparasitic C=10f
xload_q load_q q vbench 0 sg13g2_inv_1

.tran 1p @STOP@ 0 @TMAX@

.control
set num_threads=1
save v(latch_enable) v(q)
run
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(latch_enable) v(q)
quit
.endc

.end
