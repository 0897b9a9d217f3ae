tisram footer leaf, retention level, gate tunnelling and wake-up
.include footer_array.sp
.param vdd=1.2 vdd_array=1.2 vssa_guess=0.2

vdda vdda 0 {vdd_array}
vdd_footer vdd_footer 0 {vdd}
vbench vbench 0 {vdd}

* Retention, then PDC falls at 2 ns with RET still high. PDC comes from a bench buffer, because
* with the header in the deck ngspice found no operating point at ss_cold. The header's own PD to
* PDC delay adds to the wake-up time printed here.
vpdc_source pdc_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xdrive_pdc pdc pdc_source vbench 0 sg13g2_buf_1
xdrive_ret ret vbench vbench 0 sg13g2_buf_1

xfooter ret pdc vssa vdd_footer 0 footer

* word lines clamped, bitlines floating
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vssa 0 cell_array
.nodeset v(vssa)={vssa_guess} v(xfooter.footer_on)=0 v(xfooter.stack)=0

* a second footer in plain power-down, whose own footer holds its VSSA at VSS
vdd_plain vdd_plain 0 {vdd}
xfooter_plain 0 vdd_plain 0 vdd_plain 0 footer

.csparam supply={vdd}

.control
set num_threads=1
save v(pdc) v(vssa) i(vdda) i(vdd_footer) i(vdd_plain)
tran 10p 8n 0 20p

* retention, read before the PDC edge: the operating point holds the cells' high nodes, and
* the currents settle within a nanosecond of their release
meas tran vssa_retention find v(vssa) at=1.9n
meas tran array_current find i(vdda) at=1.9n
meas tran footer_retention find i(vdd_footer) at=1.9n
meas tran footer_plain find i(vdd_plain) at=1.9n
let vssa_mv = vssa_retention * 1e3
let array_na = -array_current * 1e9
let footer_retention_na = -footer_retention * 1e9
let footer_plain_na = -footer_plain * 1e9

* wake-up
let half = supply / 2
meas tran release when v(pdc)=$&half fall=1
meas tran settled when v(vssa)=0.01 fall=1
let later = release + 5e-9
meas tran vssa_after find v(vssa) at=$&later
let vssa_5ns_mv = vssa_after * 1e3
let wake_ns = (settled - release) * 1e9
print vssa_mv array_na footer_retention_na footer_plain_na vssa_5ns_mv wake_ns
quit
.endc
.end
