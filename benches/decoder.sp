tisram decoder bench, CLKE to word line
.include ../spice/decoder.spice
.include harness.spice
.param vdd=1.2 vdd_array=1.2

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* word 0 in the first access, word 15 in the second, so that every predecode line moves
va0_source a0_source 0 pwl(0 0 9n 0 9.05n {vdd})
va1_source a1_source 0 pwl(0 0 9n 0 9.05n {vdd})
va2_source a2_source 0 pwl(0 0 9n 0 9.05n {vdd})
va3_source a3_source 0 pwl(0 0 9n 0 9.05n {vdd})
va0b_source a0b_source 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
va1b_source a1b_source 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
va2b_source a2b_source 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
va3b_source a3b_source 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
vclke_source clke_source 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)
vpdc_source pdc_source 0 0

xdrive_a0 a0 a0_source vbench 0 sg13g2_buf_1
xdrive_a1 a1 a1_source vbench 0 sg13g2_buf_1
xdrive_a2 a2 a2_source vbench 0 sg13g2_buf_1
xdrive_a3 a3 a3_source vbench 0 sg13g2_buf_1
xdrive_a0b a0b a0b_source vbench 0 sg13g2_buf_1
xdrive_a1b a1b a1b_source vbench 0 sg13g2_buf_1
xdrive_a2b a2b a2b_source vbench 0 sg13g2_buf_1
xdrive_a3b a3b a3b_source vbench 0 sg13g2_buf_1
xdrive_pdc pdc pdc_source vbench 0 sg13g2_buf_1

* buf_2 has about the output devices of the control's CLKE driver (3 um and 1.5 um)
xdrive_clke clke clke_source vbench 0 sg13g2_buf_2

xdecoder a0 a0b a1 a1b a2 a2b a3 a3b clke pdc
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd 0 decoder

* word line loads, a row of eight cells each
xrow0 wl0 vdd 0 cell_row
xrow1 wl1 vdd 0 cell_row
xrow2 wl2 vdd 0 cell_row
xrow3 wl3 vdd 0 cell_row
xrow4 wl4 vdd 0 cell_row
xrow5 wl5 vdd 0 cell_row
xrow6 wl6 vdd 0 cell_row
xrow7 wl7 vdd 0 cell_row
xrow8 wl8 vdd 0 cell_row
xrow9 wl9 vdd 0 cell_row
xrow10 wl10 vdd 0 cell_row
xrow11 wl11 vdd 0 cell_row
xrow12 wl12 vdd 0 cell_row
xrow13 wl13 vdd 0 cell_row
xrow14 wl14 vdd 0 cell_row
xrow15 wl15 vdd 0 cell_row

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

.tran 5p 19n 0 20p
.csparam supply={vdd}

.control
set num_threads=1
save v(clke) v(wl0) v(wl15) v(vtn)
save v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14)
run

let half = supply / 2
let high = 0.9 * supply
meas tran vtn_level find v(vtn) at=1n
meas tran clke_up0 when v(clke)=$&half rise=1
meas tran clke_up15 when v(clke)=$&half rise=2
meas tran wl0_high when v(wl0)=$&high rise=1
meas tran wl15_high when v(wl15)=$&high rise=1
meas tran wl0_on when v(wl0)=$&vtn_level rise=1
meas tran wl15_on when v(wl15)=$&vtn_level rise=1

let word0_90 = wl0_high - clke_up0
let word15_90 = wl15_high - clke_up15
let word0_vtn = wl0_on - clke_up0
let word15_vtn = wl15_on - clke_up15
let clke_to_wl90_ns = 0.5 * (word0_90 + word15_90 + abs(word0_90 - word15_90)) * 1e9
let clke_to_wl_vtn_ns = 0.5 * (word0_vtn + word15_vtn + abs(word0_vtn - word15_vtn)) * 1e9

* highest word line that was not addressed
let others = v(wl1)
let others = 0.5 * (others + v(wl2) + abs(others - v(wl2)))
let others = 0.5 * (others + v(wl3) + abs(others - v(wl3)))
let others = 0.5 * (others + v(wl4) + abs(others - v(wl4)))
let others = 0.5 * (others + v(wl5) + abs(others - v(wl5)))
let others = 0.5 * (others + v(wl6) + abs(others - v(wl6)))
let others = 0.5 * (others + v(wl7) + abs(others - v(wl7)))
let others = 0.5 * (others + v(wl8) + abs(others - v(wl8)))
let others = 0.5 * (others + v(wl9) + abs(others - v(wl9)))
let others = 0.5 * (others + v(wl10) + abs(others - v(wl10)))
let others = 0.5 * (others + v(wl11) + abs(others - v(wl11)))
let others = 0.5 * (others + v(wl12) + abs(others - v(wl12)))
let others = 0.5 * (others + v(wl13) + abs(others - v(wl13)))
let others = 0.5 * (others + v(wl14) + abs(others - v(wl14)))
meas tran others_peak max others
let other_wl_peak_mv = others_peak * 1e3

print clke_to_wl90_ns clke_to_wl_vtn_ns other_wl_peak_mv
quit
.endc
.end
