* The array, the footer and the clamp alone in retention, on supplies of their own, with every word
* line at VSS and the bitlines floating. Its operating point gives the clamp level (replica_vssa).
.include footer_array.sp
.param vssa_guess=0.2

vreplica_vdda replica_vdda 0 {vdd_array}
vreplica_vdd replica_vdd 0 {vdd}
xreplica bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 replica_vdda replica_vssa 0 cell_array
xreplica_footer replica_vdd replica_vdd replica_vssa replica_vdd 0 footer
* guesses at the retention levels, which spare the operating point its gmin stepping
.nodeset v(replica_vssa)={vssa_guess} v(xreplica_footer.footer_on)=0 v(xreplica_footer.stack)=0

* ngspice takes every .save card, whatever branch of an .if it stands in
.save v(replica_vssa) i(vreplica_vdda)
