tisram hold margin in retention
.param vdd=1.2 vdd_array=1.2 array=1 vssa_hold=0

vdda vdda 0 {vdd_array}

* The cell under test is a half-cell pair as in the bitcell bench, on a VSSA of its own that
* takes the array's VSSA of the same sample. Word line and bitlines sit at VSS, the lowest level
* that the bitlines reach with VDDP collapsed, where the high node's access device leaks most. The
* margin moves by less than 0.1 mV with them at VSSA or VDDA.
vhold vssa_hold 0 {vssa_hold}
xa 0 0 0 vdda vssa_hold 0 bitcell
xb 0 0 0 vdda vssa_hold 0 bitcell
VSWEEP sweep 0 0
EQ xa.q 0 sweep 0 {vdd_array}
EQB xb.qb 0 sweep 0 {vdd_array}

* The array, its footer off and the clamp, left out of the second pass. The pair comes first, so it
* draws the same mismatch in both passes. The array's bitlines float, which gives the highest VSSA.
.if (array == 1)
.include clamp_level.spice
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the array's VSSA: the operating point of a transient holds the cells' high nodes only
save v(replica_vssa)
tran 1p 1p 0 1p
let vssa_mv = v(replica_vssa)[0] * 1e3
let level = v(replica_vssa)[0]
print vssa_mv

* the butterfly without the array, at that VSSA
alterparam vssa_hold = $&level
alterparam array = 0
reset
save v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
dc VSWEEP 0 1 0.005
wrdata butterfly.dat v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
quit
.endc
.end
