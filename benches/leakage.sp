tisram leakage of each leaf in power-down
.param vdd=1.2 vdd_array=1.2

* Each leaf sits alone at its power-down bias with VDDP held at 0 V, the fully collapsed end, and
* draws from a VDD source of its own. The array cell holds a 1 with both bitlines floated down to 0 V.

* bitcell, one of 128
vcell_vdda cell_vdda 0 {vdd_array}
xcell 0 0 0 cell_vdda 0 0 bitcell
.ic v(xcell.q)={vdd_array}
.ic v(xcell.qb)=0

* header with PD high and CLK low
vheader_vdd header_vdd 0 {vdd}
xheader header_vdd 0 0 header_pdc header_pdb header_vdd 0 header

* row driver, one of 16, clamp on
vrow_vdd row_vdd 0 {vdd}
xrow 0 0 0 row_vdd row_wl 0 row_vdd 0 row_driver

* read buffer, one of 8, Q held low by PDC
vread_vdd read_vdd 0 {vdd}
xread 0 0 read_vdd read_q 0 read_vdd 0 read_buffer

* precharge and write driver, one of 8 each
vprecharge_vdd precharge_vdd 0 {vdd}
xprecharge 0 0 0 0 precharge_vdd precharge
vwrite_vdd write_vdd 0 {vdd}
xwrite 0 0 0 0 0 write_vdd 0 write_driver

* input latch, one of 14, its pin high
vlatch_vdd latch_vdd 0 {vdd}
xlatch latch_vdd 0 0 latch_q latch_qb 0 latch_vdd 0 input_latch

* predecoder, one of 2
vpredecoder_vdd predecoder_vdd 0 {vdd}
xpredecoder 0 0 0 0 pre_p0 pre_p1 pre_p2 pre_p3 0 predecoder_vdd 0 predecoder

* control with CE and WE high and PDB low
vcontrol_vdd control_vdd 0 {vdd}
xcontrol 0 control_vdd control_vdd 0 ctl_clke ctl_wen ctl_le ctl_pchb ctl_latg ctl_latgb 0 control_vdd 0 control

.control
set num_threads=1
tran 100p 20n 0 1n
let last = length(time) - 1
let bitcell_na = -i(vcell_vdda)[last] * 1e9
let header_na = -i(vheader_vdd)[last] * 1e9
let row_driver_na = -i(vrow_vdd)[last] * 1e9
let read_buffer_na = -i(vread_vdd)[last] * 1e9
let precharge_na = -i(vprecharge_vdd)[last] * 1e9
let write_driver_na = -i(vwrite_vdd)[last] * 1e9
let input_latch_na = -i(vlatch_vdd)[last] * 1e9
let predecoder_na = -i(vpredecoder_vdd)[last] * 1e9
let control_na = -i(vcontrol_vdd)[last] * 1e9
let array_na = 128 * bitcell_na
let periphery_na = header_na + 16 * row_driver_na + 8 * (read_buffer_na + precharge_na + write_driver_na) + 14 * input_latch_na + 2 * predecoder_na + control_na
let leaf_sum_na = array_na + periphery_na
print bitcell_na header_na row_driver_na read_buffer_na precharge_na write_driver_na
print input_latch_na predecoder_na control_na array_na periphery_na leaf_sum_na
.endc
.end
