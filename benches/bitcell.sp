bitcell read and write margins

* supplies
VCELL vcell 0 {vdd_array}
VWL wl 0 {vdd}
VBL bl 0 {vdd}

* butterfly halves, word line on and bitlines at the supply
* xa gives QB against a forced Q, xb gives Q against a forced QB
xa bl bl wl vcell 0 0 bitcell
xb bl bl wl vcell 0 0 bitcell
VSWEEP sweep 0 0
EQ xa.q 0 sweep 0 {vdd_array}
EQB xb.qb 0 sweep 0 {vdd_array}

* write sweep, BL falling from the supply with BLB held high
VWRITE write 0 1
EBL blw 0 write 0 {vdd}
xw blw bl wl vcell 0 0 bitcell
.nodeset v(xw.q)={vdd_array} v(xw.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vdd_cell = v(vcell)
let vdd_wl = v(wl)
print vdd_cell vdd_wl

dc VSWEEP 0 1 0.001
wrdata butterfly.dat v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)

* a falling DC sweep keeps the cell on its Q = 1 branch until it flips
dc VWRITE 1 0 -0.001
wrdata write.dat v(blw) v(xw.q) v(xw.qb)
.endc

.end
