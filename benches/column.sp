tisram column bench
.include ../build/bench/column.spice
.include ../build/xschem/read_buffer.spice
.param vdd=1.2 vdd_array=1.2

vddp vddp 0 {vdd}
vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb wen le d pdc q vddp vdd vdda 0 0 column

* word line drivers, about the row driver's output stage
xdrive_wl0 wl0 wl0_source vbench 0 sg13g2_buf_1
xdrive_wl1 wl1 wl1_source vbench 0 sg13g2_buf_1
xdrive_wl2 wl2 wl2_source vbench 0 sg13g2_buf_1
xdrive_wl3 wl3 wl3_source vbench 0 sg13g2_buf_1
xdrive_wl4 wl4 wl4_source vbench 0 sg13g2_buf_1
xdrive_wl5 wl5 wl5_source vbench 0 sg13g2_buf_1
xdrive_wl6 wl6 wl6_source vbench 0 sg13g2_buf_1
xdrive_wl7 wl7 wl7_source vbench 0 sg13g2_buf_1
xdrive_wl8 wl8 wl8_source vbench 0 sg13g2_buf_1
xdrive_wl9 wl9 wl9_source vbench 0 sg13g2_buf_1
xdrive_wl10 wl10 wl10_source vbench 0 sg13g2_buf_1
xdrive_wl11 wl11 wl11_source vbench 0 sg13g2_buf_1
xdrive_wl12 wl12 wl12_source vbench 0 sg13g2_buf_1
xdrive_wl13 wl13 wl13_source vbench 0 sg13g2_buf_1
xdrive_wl14 wl14 wl14_source vbench 0 sg13g2_buf_1
xdrive_wl15 wl15 wl15_source vbench 0 sg13g2_buf_1

* control drivers, about the control block's output stages
xdrive_pchb pchb pchb_source vbench 0 sg13g2_buf_2
xdrive_wen wen wen_source vbench 0 sg13g2_buf_2
xdrive_le le le_source vbench 0 sg13g2_buf_1
xdrive_d d d_source vbench 0 sg13g2_buf_1
xdrive_pdc pdc pdc_source vbench 0 sg13g2_buf_1

* the seven other columns on every shared line
xrest_wl0 wl0 vdda 0 row_rest
xrest_wl1 wl1 vdda 0 row_rest
xrest_wl2 wl2 vdda 0 row_rest
xrest_wl3 wl3 vdda 0 row_rest
xrest_wl4 wl4 vdda 0 row_rest
xrest_wl5 wl5 vdda 0 row_rest
xrest_wl6 wl6 vdda 0 row_rest
xrest_wl7 wl7 vdda 0 row_rest
xrest_wl8 wl8 vdda 0 row_rest
xrest_wl9 wl9 vdda 0 row_rest
xrest_wl10 wl10 vdda 0 row_rest
xrest_wl11 wl11 vdda 0 row_rest
xrest_wl12 wl12 vdda 0 row_rest
xrest_wl13 wl13 vdda 0 row_rest
xrest_wl14 wl14 vdda 0 row_rest
xrest_wl15 wl15 vdda 0 row_rest
xrest_control pchb wen le vddp vdd 0 control_rest

* Q load, as in the macro bench
xwire_q q 0 cparasitic C=10f
xload_q load_q q vbench 0 sg13g2_inv_1

* read inverter alone, for its trip point
vtrip trip_bl 0 0
xtrip trip_bl 0 0 trip_q vddp vdd 0 read_buffer

* Seven cells on a word line, each with two access gates and 0.4 fF of wire. The gate over the 0 node
* has both ends at ground, the one over the 1 node both ends at the array supply.
.subckt row_rest WL VDDA VSS
xzero VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u m=7
xone VDDA WL VDDA VSS sg13_lv_nmos w=0.15u l=0.18u m=7
xwire WL VSS cparasitic C=2.8f
.ends row_rest

* Seven precharges, write drivers and read latches by their gates, and the control block's 4 fF of
* wire on each of PCHB, WEN and LE
.subckt control_rest PCHB WEN LE VDDP VDD VSS
xpchb VDDP PCHB VDDP VDD sg13_lv_pmos w=1u l=0.13u m=7
xwen VSS WEN VSS VSS sg13_lv_nmos w=1.2u l=0.13u m=7
xle_n VSS LE VSS VSS sg13_lv_nmos w=0.65u l=0.13u m=7
xle_p VDDP LE VDDP VDD sg13_lv_pmos w=0.45u l=0.13u m=7
xwire_pchb PCHB VSS cparasitic C=4f
xwire_wen WEN VSS cparasitic C=4f
xwire_le LE VSS cparasitic C=4f
.ends control_rest

.tran 20p {tstop} 0 200p

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trip point of the read inverter
save v(xtrip.sense)
dc vtrip 0 $&supply 1m
wrdata trip.dat v(xtrip.sense)

* the column, saving only what the post reads
delete all
save v(q) v(xcolumn.bl)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run
wrdata column.dat v(q) v(xcolumn.bl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
* quit, or batch mode runs the .tran card a second time
quit
.endc
.end
