tisram retention bench
.param vdd=1.2 vdd_array=1.2 level=1 inputs_fall=1 collapsed=0 stage=0 vssa_start=0

* Stage 0 is the array, the footer and the clamp alone, whose operating point gives the clamp level.
* VSSA takes microseconds at 85 C and milliseconds at -20 C to rise there, so the macro starts from
* that level, and again from 0 V.
.if (stage == 0)
.include clamp_level.spice
.else
.include ../build/bench/retention.spice
.include powerdown.spice
vpd_source pd_source 0 {vdd}
vret_source ret_source 0 {vdd}
.if (collapsed == 1)
.include ../build/bench/collapsed_retention.spice
.endif
.endif

* Above 0 C the macro starts from its operating point with the cells and VSSA held by .ic; below,
* from the collapsed periphery (uic), as the standby bench does.
.control
set num_threads=1
set filetype=ascii
* a transient's operating point holds the cells' high nodes by their .ic, so the current is
* read 1 ns after their release
tran 10p 1n 0 20p
let last = length(time) - 1
let vssa_clamp_mv = v(replica_vssa)[last] * 1e3
let array_na = -i(vreplica_vdda)[last] * 1e9
print vssa_clamp_mv array_na
let clamp = v(replica_vssa)[last]
alterparam stage=1
alterparam vssa_start=$&clamp
set start = ""
if $temp < 0
  alterparam collapsed=1
  set start = uic
  echo collapsed_start = 1
else
  echo collapsed_start = 0
end
reset
tran 100p 20n 0 1n $start
write retention_clamp_high.raw
alterparam level=0
reset
tran 100p 20n 0 1n $start
write retention_clamp_low.raw
alterparam vssa_start=0
reset
tran 100p 20n 0 1n $start
write retention_zero_low.raw
alterparam level=1
reset
tran 100p 20n 0 1n $start
write retention_zero_high.raw
.endc
.end
