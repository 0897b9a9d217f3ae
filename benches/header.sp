tisram header bench, VDDP recovery from 0 V, inrush and droop
.include harness.spice
.param vdd=1.2 vdd_array=1.2

* Two copies of the header, each with the periphery's main load on VDDP: eight extracted columns,
* whose precharge devices restore their bitlines. The wake copy starts collapsed and asleep and is
* released at 1 ns with CLK low. The access copy starts awake with VDDP at VDD and eight bitlines
* at 0 V, as after a write of every bit, and its precharge turns on at 1 ns. The columns' cells are
* left unpowered with every word line low, so they add only their access devices' junctions. The
* other periphery loads on VDDP are small beside the decap and are left out.
vdd_wake vdd_wake 0 {vdd}
vdd_access vdd_access 0 {vdd}
vbench vbench 0 {vdd}

* the bench buffers start from 0 V, so their sources settle high for 1 ns first
vpd_source pd_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vpchb_source pchb_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vlow low 0 0

xdrive_pd pd pd_source vbench 0 sg13g2_buf_1
xdrive_pchb pchb pchb_source vbench 0 sg13g2_buf_8

* wake copy
xwake pd low vddp_wake pdc_wake pdb_wake vdd_wake 0 header
xload_wake0 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake0 vddp_wake vdd_wake low low 0 column
xload_wake1 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake1 vddp_wake vdd_wake low low 0 column
xload_wake2 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake2 vddp_wake vdd_wake low low 0 column
xload_wake3 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake3 vddp_wake vdd_wake low low 0 column
xload_wake4 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake4 vddp_wake vdd_wake low low 0 column
xload_wake5 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake5 vddp_wake vdd_wake low low 0 column
xload_wake6 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake6 vddp_wake vdd_wake low low 0 column
xload_wake7 low low low low low low low low low low low low low low low low low low low low pdc_wake q_wake7 vddp_wake vdd_wake low low 0 column

* access copy
xaccess low low vddp_access pdc_access pdb_access vdd_access 0 header
xload_access0 low low low low low low low low low low low low low low low low pchb low low low low q_access0 vddp_access vdd_access low low 0 column
xload_access1 low low low low low low low low low low low low low low low low pchb low low low low q_access1 vddp_access vdd_access low low 0 column
xload_access2 low low low low low low low low low low low low low low low low pchb low low low low q_access2 vddp_access vdd_access low low 0 column
xload_access3 low low low low low low low low low low low low low low low low pchb low low low low q_access3 vddp_access vdd_access low low 0 column
xload_access4 low low low low low low low low low low low low low low low low pchb low low low low q_access4 vddp_access vdd_access low low 0 column
xload_access5 low low low low low low low low low low low low low low low low pchb low low low low q_access5 vddp_access vdd_access low low 0 column
xload_access6 low low low low low low low low low low low low low low low low pchb low low low low q_access6 vddp_access vdd_access low low 0 column
xload_access7 low low low low low low low low low low low low low low low low pchb low low low low q_access7 vddp_access vdd_access low low 0 column

* collapsed and asleep: PD latched high, header gate at VDD
.ic v(vddp_wake)=0 v(xwake.pd_n)=0 v(xwake.pdi)={vdd} v(pdb_wake)=0 v(pdc_wake)={vdd}
.ic v(xwake.header_gate)={vdd} v(xwake.clk_b)={vdd}
.ic v(xload_wake0.bl)=0 v(xload_wake0.blb)=0
.ic v(xload_wake1.bl)=0 v(xload_wake1.blb)=0
.ic v(xload_wake2.bl)=0 v(xload_wake2.blb)=0
.ic v(xload_wake3.bl)=0 v(xload_wake3.blb)=0
.ic v(xload_wake4.bl)=0 v(xload_wake4.blb)=0
.ic v(xload_wake5.bl)=0 v(xload_wake5.blb)=0
.ic v(xload_wake6.bl)=0 v(xload_wake6.blb)=0
.ic v(xload_wake7.bl)=0 v(xload_wake7.blb)=0

* awake: header gate at 0 V, one bitline a column at 0 V
.ic v(vddp_access)={vdd} v(xaccess.pd_n)={vdd} v(xaccess.pdi)=0 v(pdb_access)={vdd} v(pdc_access)=0
.ic v(xaccess.header_gate)=0 v(xaccess.clk_b)={vdd}
* the decap's plates sit behind its series resistor
.ic v(xaccess.xcd1.1)={vdd} v(xaccess.xcd2.1)={vdd} v(xaccess.xcd3.1)={vdd}
.ic v(xload_access0.bl)=0 v(xload_access0.blb)={vdd}
.ic v(xload_access1.bl)=0 v(xload_access1.blb)={vdd}
.ic v(xload_access2.bl)=0 v(xload_access2.blb)={vdd}
.ic v(xload_access3.bl)=0 v(xload_access3.blb)={vdd}
.ic v(xload_access4.bl)=0 v(xload_access4.blb)={vdd}
.ic v(xload_access5.bl)=0 v(xload_access5.blb)={vdd}
.ic v(xload_access6.bl)=0 v(xload_access6.blb)={vdd}
.ic v(xload_access7.bl)=0 v(xload_access7.blb)={vdd}

.tran 10p 8n 0 50p uic
.csparam supply={vdd}

.control
set num_threads=1
save v(pd) v(pchb) v(vddp_wake) v(vddp_access) i(vdd_wake)
run

let half = supply / 2
let ninety = 0.9 * supply
meas tran release when v(pd)=$&half fall=last
meas tran restored when v(vddp_wake)=$&ninety rise=1
meas tran precharge_on when v(pchb)=$&half fall=last
meas tran vddp_lowest min v(vddp_access) from=$&precharge_on to=8n
meas tran inrush min i(vdd_wake) from=$&release to=8n

let recovery_ns = (restored - release) * 1e9
let droop_mv = (supply - vddp_lowest) * 1e3
let inrush_ma = -inrush * 1e3
print recovery_ns droop_mv inrush_ma
quit
.endc
.end
