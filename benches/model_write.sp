model: write sweep of the bitcell, nominal and with one device at a time shifted by one sigma
.include @HEADER@
.include @NETLIST@

* BL falling from the supply with BLB held high
VCELL vcell 0 {vdd_array}
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VWRITE write 0 1
EBL blw 0 write 0 {vdd}
xw blw bl wl vcell 0 0 bitcell
.nodeset v(xw.q)={vdd_array} v(xw.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@STEPS@
.endc

.end
