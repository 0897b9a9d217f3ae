tisram footer retention sweep, the array with the footer off and the clamp
.include footer_array.sp
.param vdd=1.2 vdd_array=1.2 footer_width=24u clamp_width=0.3u clamp_length=0.13u vssa_guess=0.2

vdda vdda 0 {vdd_array}
vdd vdd 0 {vdd}

* word lines clamped, bitlines floating
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vssa 0 cell_array

* the footer's gate held low on VDD, as its NAND2 holds it in retention
xgate footer_gate vdd vdd 0 sg13g2_inv_1
xfooter vssa footer_gate 0 0 sg13_lv_nmos w={footer_width} l=0.13u ng=10
xclamp vssa vssa 0 0 sg13_lv_nmos w={clamp_width} l={clamp_length}
.nodeset v(vssa)={vssa_guess} v(footer_gate)=0

.control
set num_threads=1

* the operating point holds the cells' high nodes; 1 ns after their release the current has settled
tran 10p 1n 0 20p
let last = length(time) - 1
let vssa_mv = v(vssa)[last] * 1e3
let array_na = -i(vdda)[last] * 1e9
let cell_mv = (v(vdda)[last] - v(vssa)[last]) * 1e3
print vssa_mv array_na cell_mv
quit
.endc
.end
