tisram header bench, VDDP recovery from 0 V, inrush and droop
.include harness.spice
.param vdd=1.2 vdd_array=1.2

* Two copies of the header with the periphery's main load on VDDP: the 16 bitlines of eight
* columns behind their precharge devices. The wake copy starts collapsed and asleep and is
* released at 1 ns with CLK low. The access copy starts awake with VDDP at VDD and eight
* bitlines at 0 V, as after a write of every bit, and its precharge turns on at 1 ns. The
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
xload_wake low vddp_wake vdd_wake 0 bitlines

* access copy
xaccess low low vddp_access pdc_access pdb_access vdd_access 0 header
xload_access pchb vddp_access vdd_access 0 bitlines

* collapsed and asleep: PD latched high, header gate at VDD
.ic v(vddp_wake)=0 v(xwake.pd_n)=0 v(xwake.pdi)={vdd} v(pdb_wake)=0 v(pdc_wake)={vdd}
.ic v(xwake.header_gate)={vdd} v(xwake.clk_b)={vdd}
.ic v(xload_wake.bl0)=0 v(xload_wake.bl1)=0 v(xload_wake.bl2)=0 v(xload_wake.bl3)=0
.ic v(xload_wake.bl4)=0 v(xload_wake.bl5)=0 v(xload_wake.bl6)=0 v(xload_wake.bl7)=0
.ic v(xload_wake.blb0)=0 v(xload_wake.blb1)=0 v(xload_wake.blb2)=0 v(xload_wake.blb3)=0
.ic v(xload_wake.blb4)=0 v(xload_wake.blb5)=0 v(xload_wake.blb6)=0 v(xload_wake.blb7)=0

* awake: header gate at 0 V, one bitline a column at 0 V
.ic v(vddp_access)={vdd} v(xaccess.pd_n)={vdd} v(xaccess.pdi)=0 v(pdb_access)={vdd} v(pdc_access)=0
.ic v(xaccess.header_gate)=0 v(xaccess.clk_b)={vdd}
* the decap's plates sit behind its series resistor
.ic v(xaccess.xcd1.1)={vdd} v(xaccess.xcd2.1)={vdd} v(xaccess.xcd3.1)={vdd}
.ic v(xload_access.bl0)=0 v(xload_access.bl1)=0 v(xload_access.bl2)=0 v(xload_access.bl3)=0
.ic v(xload_access.bl4)=0 v(xload_access.bl5)=0 v(xload_access.bl6)=0 v(xload_access.bl7)=0
.ic v(xload_access.blb0)={vdd} v(xload_access.blb1)={vdd} v(xload_access.blb2)={vdd} v(xload_access.blb3)={vdd}
.ic v(xload_access.blb4)={vdd} v(xload_access.blb5)={vdd} v(xload_access.blb6)={vdd} v(xload_access.blb7)={vdd}

* 20 fF a bitline: 16 access junctions, the sense and write devices and the Metal2 track
.subckt bitlines PCHB VDDP VDD VSS
xprecharge0 bl0 blb0 PCHB VDDP VDD precharge
xprecharge1 bl1 blb1 PCHB VDDP VDD precharge
xprecharge2 bl2 blb2 PCHB VDDP VDD precharge
xprecharge3 bl3 blb3 PCHB VDDP VDD precharge
xprecharge4 bl4 blb4 PCHB VDDP VDD precharge
xprecharge5 bl5 blb5 PCHB VDDP VDD precharge
xprecharge6 bl6 blb6 PCHB VDDP VDD precharge
xprecharge7 bl7 blb7 PCHB VDDP VDD precharge
cbl0 bl0 VSS 20f
cbl1 bl1 VSS 20f
cbl2 bl2 VSS 20f
cbl3 bl3 VSS 20f
cbl4 bl4 VSS 20f
cbl5 bl5 VSS 20f
cbl6 bl6 VSS 20f
cbl7 bl7 VSS 20f
cblb0 blb0 VSS 20f
cblb1 blb1 VSS 20f
cblb2 blb2 VSS 20f
cblb3 blb3 VSS 20f
cblb4 blb4 VSS 20f
cblb5 blb5 VSS 20f
cblb6 blb6 VSS 20f
cblb7 blb7 VSS 20f
.ends bitlines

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
