tisram standby bench
.include ../build/bench/standby.spice
.include powerdown.spice
.param vdd=1.2 vdd_array=1.2 level=1 collapsed=0 inputs_fall=20n

.if (collapsed == 1)
.include ../build/bench/collapsed.spice
.endif

* plain power-down from the start, RET low
vpd_source pd_source 0 {vdd}
vret_source ret_source 0 0
.save v(ce_source)

* Above 0 C one transient reads both input levels. It starts from the settled power-down state with the
* inputs high: the operating point with every cell held by .ic, which converges where a .nodeset falls
* back to mid-supply cells. The cells are let go, and the point at 20 ns is read. The inputs then fall,
* and the run goes on to 500 us, by when VDDP has settled again behind its decap (it moves 8 mV over
* 200 us at fs_hot after the inputs' fall), and the last point is read. The inputs-low state is reached
* from the inputs-high one rather than from an operating point of its own, which fails where VDDP
* settles part way, as with a header gate pulled up from VDDP.
* Below 0 C the settled point is held by femtoamperes and does not converge. There the bench reads the
* collapsed periphery instead, started without an operating point (uic) from the cells' and the PD
* path's .ic with VDDP, the bitlines and the rest of the periphery at 0 V, 20 ns with the inputs high
* and 20 ns with the inputs low. The header and the access devices leak most in that state, so its
* figures are upper bounds. Those runs step at most 500 ps: at 1 ns the planted header fault's run at
* sf_cold stopped with "timestep too small" at 18.5 ns.
.control
set num_threads=1
set filetype=ascii
if $temp < 0
  echo collapsed_start = 1
  alterparam collapsed=1
  alterparam inputs_fall=1
  reset
  tran 100p 20n 0 500p uic
  write standby_high.raw
  alterparam level=0
  reset
  tran 100p 20n 0 500p uic
  write standby_low.raw
else
  echo collapsed_start = 0
  tran 100p 500u 0 1u
  write standby.raw
end
.endc
.end
