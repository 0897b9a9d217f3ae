tisram hold margin in retention
.include footer_array.sp
.param vdd=1.2 vdd_array=1.2 array=1 vssa_hold=0 vssa_guess=0.2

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

* The array with its footer off and the clamp, left out of the second pass. The pair comes
* first, so it draws the same mismatch in both passes. The array's bitlines float, which gives
* the highest VSSA.
.if (array == 1)
vdd_footer vdd_footer 0 {vdd}
vbench vbench 0 {vdd}
xdrive_pdc pdc vbench vbench 0 sg13g2_buf_1
xdrive_ret ret vbench vbench 0 sg13g2_buf_1
xfooter ret pdc vssa vdd_footer 0 footer
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vssa 0 cell_array
.nodeset v(vssa)={vssa_guess} v(xfooter.footer_on)=0 v(xfooter.stack)=0
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the array's VSSA: the operating point of a transient holds the cells' high nodes only
save v(vssa)
tran 1p 1p 0 1p
let vssa_mv = v(vssa)[0] * 1e3
let level = v(vssa)[0]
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
