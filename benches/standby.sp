tisram standby bench
.include ../build/bench/standby.spice
.include powerdown.spice
.param vdd=1.2 vdd_array=1.2 level=1 collapsed=0

.if (collapsed == 1)
.include ../build/bench/collapsed.spice
.endif

* plain power-down from the start, RET low
vpd_source pd_source 0 {vdd}
vret_source ret_source 0 0

* The settled power-down state is the operating point with every cell held by .ic, which
* converges where a .nodeset falls back to mid-supply cells. A short transient then lets the
* cells go, and the last point is read.
* Below 0 C that point is held by femtoamperes and does not converge. There the bench reads the
* collapsed periphery instead, started without an operating point (uic) from the cells' and the PD
* path's .ic with VDDP, the bitlines and the rest of the periphery at 0 V. The header and the access
* devices leak most in that state, so its figure is an upper bound. An input level whose settled
* point fails at any other temperature takes the collapsed start too, and the log says so
* (fallback_high, fallback_low), so that a macro whose VDDP settles part way still gives a figure.
.control
set num_threads=1
set filetype=ascii
set start = ""
if $temp < 0
  alterparam collapsed=1
  reset
  set start = uic
  echo collapsed_start = 1
else
  echo collapsed_start = 0
end

echo start of inputs high
tran 100p 20n 0 1n $start
if length(time) > 0
  echo fallback_high = 0
else
  echo fallback_high = 1
  alterparam collapsed=1
  reset
  tran 100p 20n 0 1n uic
end
write standby_high.raw

echo start of inputs low
alterparam level=0
if $temp < 0
  alterparam collapsed=1
else
  alterparam collapsed=0
end
reset
tran 100p 20n 0 1n $start
if length(time) > 0
  echo fallback_low = 0
else
  echo fallback_low = 1
  alterparam collapsed=1
  reset
  tran 100p 20n 0 1n uic
end
write standby_low.raw
.endc
.end
