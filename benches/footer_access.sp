tisram footer sweep, VSSA in a read and a write of eight columns
.include footer_array.sp
.param vdd=1.2 vdd_array=1.2 footer_width=24u footer_fingers=10 clamp_width=0.3u clamp_length=0.13u vssa_guess=0

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

* word 0 holds Q = 1 in every column: it is read from 1 ns and written with 0 from 6 ns
vpchb_source pchb_source 0 pwl(0 0 1n 0 1.05n {vdd} 3.9n {vdd} 3.95n 0 6n 0 6.05n {vdd} 8.9n {vdd} 8.95n 0)
vclke_source clke_source 0 pwl(0 0 1.1n 0 1.15n {vdd} 3.6n {vdd} 3.65n 0 6.1n 0 6.15n {vdd} 8.6n {vdd} 8.65n 0)
vle_source le_source 0 pwl(0 0 1.1n 0 1.15n {vdd} 3.6n {vdd} 3.65n 0)
vwen_source wen_source 0 pwl(0 0 6.1n 0 6.15n {vdd} 8.6n {vdd} 8.65n 0)

* drivers about the control block's output stages
xdrive_pchb pchb pchb_source vbench 0 sg13g2_buf_4
xdrive_clke clke clke_source vbench 0 sg13g2_buf_1
xdrive_le le le_source vbench 0 sg13g2_buf_2
xdrive_wen wen wen_source vbench 0 sg13g2_buf_4

* word 0's row driver, predecode lines high; the other word lines held low
xrow vddp vddp clke 0 wl0 vddp vdd 0 row_driver
xwire_wl0 wl0 0 cparasitic C=3.2f

xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vssa 0 cell_array

xperiphery0 bl0 blb0 pchb wen le vddp vdd 0 column_periphery
xperiphery1 bl1 blb1 pchb wen le vddp vdd 0 column_periphery
xperiphery2 bl2 blb2 pchb wen le vddp vdd 0 column_periphery
xperiphery3 bl3 blb3 pchb wen le vddp vdd 0 column_periphery
xperiphery4 bl4 blb4 pchb wen le vddp vdd 0 column_periphery
xperiphery5 bl5 blb5 pchb wen le vddp vdd 0 column_periphery
xperiphery6 bl6 blb6 pchb wen le vddp vdd 0 column_periphery
xperiphery7 bl7 blb7 pchb wen le vddp vdd 0 column_periphery

* footer under test with its gate high, as the NAND2 holds it in operation, and the clamp
xgate footer_gate 0 vdd 0 sg13g2_inv_1
xfooter vssa footer_gate 0 0 sg13_lv_nmos w={footer_width} l=0.13u ng={footer_fingers}
xclamp vssa vssa 0 0 sg13_lv_nmos w={clamp_width} l={clamp_length}

* A column's precharge, write driver with D low and read buffer, each Q loaded as in the macro
* bench. The Metal2 bitline over the 51 um column is about 8 fF.
.subckt column_periphery BL BLB PCHB WEN LE VDDP VDD VSS
xprecharge BL BLB PCHB VDDP VDD precharge
xwrite BL BLB WEN VSS VDDP VDD VSS write_driver
xread BL LE VSS Q VDDP VDD VSS read_buffer
xwire_bl BL VSS cparasitic C=8f
xwire_blb BLB VSS cparasitic C=8f
xwire_q Q VSS cparasitic C=10f
xload_q load_q Q VDD VSS sg13g2_inv_1
.ends column_periphery

.tran 10p 9.5n 0 20p
.csparam supply={vdd}
.csparam width={footer_width}

.control
set num_threads=1
save v(vssa)
save v(xarray.xcolumn0.xcell0.q) v(xarray.xcolumn1.xcell0.q) v(xarray.xcolumn2.xcell0.q) v(xarray.xcolumn3.xcell0.q)
save v(xarray.xcolumn4.xcell0.q) v(xarray.xcolumn5.xcell0.q) v(xarray.xcolumn6.xcell0.q) v(xarray.xcolumn7.xcell0.q)
run

meas tran vssa_read max v(vssa) from=1n to=5.9n
meas tran vssa_write max v(vssa) from=5.9n to=9.5n
let vssa_read_mv = vssa_read * 1e3
let vssa_write_mv = vssa_write * 1e3
let footer_width_um = width * 1e6

* every cell of word 0 must have been written to 0
let half = supply / 2
let last = length(time) - 1
let write_errors = 0
let write_errors = write_errors + (v(xarray.xcolumn0.xcell0.q)[last] gt half)
let write_errors = write_errors + (v(xarray.xcolumn1.xcell0.q)[last] gt half)
let write_errors = write_errors + (v(xarray.xcolumn2.xcell0.q)[last] gt half)
let write_errors = write_errors + (v(xarray.xcolumn3.xcell0.q)[last] gt half)
let write_errors = write_errors + (v(xarray.xcolumn4.xcell0.q)[last] gt half)
let write_errors = write_errors + (v(xarray.xcolumn5.xcell0.q)[last] gt half)
let write_errors = write_errors + (v(xarray.xcolumn6.xcell0.q)[last] gt half)
let write_errors = write_errors + (v(xarray.xcolumn7.xcell0.q)[last] gt half)
print footer_width_um vssa_read_mv vssa_write_mv write_errors
quit
.endc
.end
