tisram array leakage against its supply, VSSA on VSS
.include footer_array.sp
.param vdd=1.2 vdd_array=1.2 vssa_guess=0

* the array of the retention benches with its ground on VSS, as lowering VDDA instead of raising
* VSSA would leave it
vdda vdda 0 {vdd_array}
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 0 cell_array

.control
set num_threads=1

* the operating point holds the cells' high nodes; 1 ns after their release the current has settled
tran 10p 1n 0 20p
let last = length(time) - 1
let array_na = -i(vdda)[last] * 1e9
print array_na
quit
.endc
.end
