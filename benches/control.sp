tisram control bench, precharge races and the PD latch
.include ../spice/decoder.spice
.include harness.spice
.param vdd=1.2 vdd_array=1.2

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* cycles of 10 ns: a write, a read with PD rising while CLK is high, a write attempt in power-down
* with PD falling while CLK is high, and a read after the release
vclk_source clk_source 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0
+ 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0 42n 0 42.05n {vdd} 47n {vdd} 47.05n 0)
vce_source ce_source 0 {vdd}
vwe_source we_source 0 pwl(0 {vdd} 8.5n {vdd} 8.55n 0 28.5n 0 28.55n {vdd} 38.5n {vdd} 38.55n 0)
vpd_source pd_source 0 pwl(0 0 24n 0 24.05n {vdd} 34n {vdd} 34.05n 0)
vlow_source low_source 0 0
vhigh_source high_source 0 {vdd}

xdrive_clk clk clk_source vbench 0 sg13g2_buf_1
xdrive_ce ce ce_source vbench 0 sg13g2_buf_1
xdrive_we we we_source vbench 0 sg13g2_buf_1
xdrive_pd pd pd_source vbench 0 sg13g2_buf_1
xdrive_d d low_source vbench 0 sg13g2_buf_1

* word 0, as the input latches would hold it
xdrive_a0 a0 low_source vbench 0 sg13g2_buf_1
xdrive_a1 a1 low_source vbench 0 sg13g2_buf_1
xdrive_a2 a2 low_source vbench 0 sg13g2_buf_1
xdrive_a3 a3 low_source vbench 0 sg13g2_buf_1
xdrive_a0b a0b high_source vbench 0 sg13g2_buf_1
xdrive_a1b a1b high_source vbench 0 sg13g2_buf_1
xdrive_a2b a2b high_source vbench 0 sg13g2_buf_1
xdrive_a3b a3b high_source vbench 0 sg13g2_buf_1

xheader pd clk vddp pdc pdb vdd 0 header
xcontrol clk ce we pdb clke wen le pchb latg latgb vddp vdd 0 control

* loads as in the macro
xdecoder a0 a0b a1 a1b a2 a2b a3 a3b clke pdc
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 decoder

xrow0 wl0 vddp 0 cell_row
xrow1 wl1 vddp 0 cell_row
xrow2 wl2 vddp 0 cell_row
xrow3 wl3 vddp 0 cell_row
xrow4 wl4 vddp 0 cell_row
xrow5 wl5 vddp 0 cell_row
xrow6 wl6 vddp 0 cell_row
xrow7 wl7 vddp 0 cell_row
xrow8 wl8 vddp 0 cell_row
xrow9 wl9 vddp 0 cell_row
xrow10 wl10 vddp 0 cell_row
xrow11 wl11 vddp 0 cell_row
xrow12 wl12 vddp 0 cell_row
xrow13 wl13 vddp 0 cell_row
xrow14 wl14 vddp 0 cell_row
xrow15 wl15 vddp 0 cell_row

xcolumn0 pchb wen le d pdc vddp vdd 0 column_periphery
xcolumn1 pchb wen le d pdc vddp vdd 0 column_periphery
xcolumn2 pchb wen le d pdc vddp vdd 0 column_periphery
xcolumn3 pchb wen le d pdc vddp vdd 0 column_periphery
xcolumn4 pchb wen le d pdc vddp vdd 0 column_periphery
xcolumn5 pchb wen le d pdc vddp vdd 0 column_periphery
xcolumn6 pchb wen le d pdc vddp vdd 0 column_periphery
xcolumn7 pchb wen le d pdc vddp vdd 0 column_periphery

xlatch0 0 latg latgb latch_q0 latch_qb0 vddp vdd 0 input_latch
xlatch1 0 latg latgb latch_q1 latch_qb1 vddp vdd 0 input_latch
xlatch2 0 latg latgb latch_q2 latch_qb2 vddp vdd 0 input_latch
xlatch3 0 latg latgb latch_q3 latch_qb3 vddp vdd 0 input_latch
xlatch4 0 latg latgb latch_q4 latch_qb4 vddp vdd 0 input_latch
xlatch5 0 latg latgb latch_q5 latch_qb5 vddp vdd 0 input_latch
xlatch6 0 latg latgb latch_q6 latch_qb6 vddp vdd 0 input_latch
xlatch7 0 latg latgb latch_q7 latch_qb7 vddp vdd 0 input_latch
xlatch8 0 latg latgb latch_q8 latch_qb8 vddp vdd 0 input_latch
xlatch9 0 latg latgb latch_q9 latch_qb9 vddp vdd 0 input_latch
xlatch10 0 latg latgb latch_q10 latch_qb10 vddp vdd 0 input_latch
xlatch11 0 latg latgb latch_q11 latch_qb11 vddp vdd 0 input_latch
xlatch12 0 latg latgb latch_q12 latch_qb12 vddp vdd 0 input_latch
xlatch13 0 latg latgb latch_q13 latch_qb13 vddp vdd 0 input_latch

xthresholds vtn vtp vdd 0 thresholds

* Each cell loads its word line with two access gates and 0.4 fF of wire, as in the bitcell
* schematic. The gate over the 0 node has both ends at ground. The gate over the 1 node has both
* ends at the supply, as with the bitline precharged, so it stays off.
.subckt cell_row WL HIGH VSS
xzero0 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xzero1 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xzero2 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xzero3 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xzero4 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xzero5 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xzero6 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xzero7 VSS WL VSS VSS sg13_lv_nmos w=0.15u l=0.18u
xone0 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xone1 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xone2 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xone3 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xone4 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xone5 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xone6 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xone7 HIGH WL HIGH VSS sg13_lv_nmos w=0.15u l=0.18u
xwire WL VSS cparasitic C=3.2f
.ends cell_row

* A column without its cells. The 16 cells stand on each bitline as 10 fF, their 8 fF of wire in
* the bitcell schematic and about 2 fF of access drains.
.subckt column_periphery PCHB WEN LE D PDC VDDP VDD VSS
xprecharge BL BLB PCHB VDDP VDD precharge
xwrite BL BLB WEN D VDDP VDD VSS write_driver
xread BL LE PDC Q VDDP VDD VSS read_buffer
xwire_bl BL VSS cparasitic C=10f
xwire_blb BLB VSS cparasitic C=10f
.ends column_periphery

.tran 5p 50n 0 50p
.csparam supply={vdd}

.control
set num_threads=1
save v(clk) v(pdb) v(pchb) v(wl0) v(le) v(wen) v(clke) v(vtn) v(vtp)
run

let half = supply / 2
meas tran vtn_level find v(vtn) at=1n
meas tran pchb_level find v(vtp) at=1n

* precharge off before the word line, each access: write, read, read after release
meas tran pchb_off1 when v(pchb)=$&pchb_level rise=1 td=1n
meas tran pchb_off2 when v(pchb)=$&pchb_level rise=1 td=11n
meas tran pchb_off5 when v(pchb)=$&pchb_level rise=1 td=41n
meas tran wl_on1 when v(wl0)=$&vtn_level rise=1 td=1n
meas tran wl_on2 when v(wl0)=$&vtn_level rise=1 td=11n
meas tran wl_on5 when v(wl0)=$&vtn_level rise=1 td=41n
let off1 = wl_on1 - pchb_off1
let off2 = wl_on2 - pchb_off2
let off5 = wl_on5 - pchb_off5
let off = 0.5 * (off1 + off2 - abs(off1 - off2))
let pch_off_margin_ps = 0.5 * (off + off5 - abs(off - off5)) * 1e12

* precharge on after the last of WL, WEN (write) and LE (read) has fallen
meas tran pchb_on1 when v(pchb)=$&pchb_level fall=1 td=6n
meas tran pchb_on2 when v(pchb)=$&pchb_level fall=1 td=16n
meas tran pchb_on5 when v(pchb)=$&pchb_level fall=1 td=46n
meas tran wl_off1 when v(wl0)=$&vtn_level fall=1 td=6n
meas tran wl_off2 when v(wl0)=$&vtn_level fall=1 td=16n
meas tran wl_off5 when v(wl0)=$&vtn_level fall=1 td=46n
meas tran wen_off1 when v(wen)=$&vtn_level fall=1 td=6n
meas tran le_off2 when v(le)=$&vtn_level fall=1 td=16n
meas tran le_off5 when v(le)=$&vtn_level fall=1 td=46n
let on1 = pchb_on1 - 0.5 * (wl_off1 + wen_off1 + abs(wl_off1 - wen_off1))
let on2 = pchb_on2 - 0.5 * (wl_off2 + le_off2 + abs(wl_off2 - le_off2))
let on5 = pchb_on5 - 0.5 * (wl_off5 + le_off5 + abs(wl_off5 - le_off5))
let on = 0.5 * (on1 + on2 - abs(on1 - on2))
let pch_on_margin_ps = 0.5 * (on + on5 - abs(on - on5)) * 1e12

* PD taken only at the CLK fall, on entry and on release; a negative figure means it went through
* while CLK was high
meas tran clk_fall3 when v(clk)=$&half fall=1 td=26n
meas tran clk_fall4 when v(clk)=$&half fall=1 td=36n
meas tran pdb_fall when v(pdb)=$&half fall=1
meas tran pdb_rise when v(pdb)=$&half rise=1
let pd_entry_after_fall_ps = (pdb_fall - clk_fall3) * 1e12
let pd_release_after_fall_ps = (pdb_rise - clk_fall4) * 1e12

* the write attempt while PD is high
meas tran clke_pd_peak max v(clke) from=30n to=37n
meas tran wen_pd_peak max v(wen) from=30n to=37n
let clke_pd_peak_mv = clke_pd_peak * 1e3
let wen_pd_peak_mv = wen_pd_peak * 1e3

print pch_off_margin_ps pch_on_margin_ps pd_entry_after_fall_ps pd_release_after_fall_ps clke_pd_peak_mv wen_pd_peak_mv
quit
.endc
.end
