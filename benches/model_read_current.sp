model: read current of one bitcell against its word line
.include @HEADER@
.include @NETLIST@

* word line at the periphery's supply during the read, BL halfway through its swing
vwl wl 0 @WORD_LINE@
vbl bl 0 @BITLINE@
vblb blb 0 @HIGH@
vcell vcell 0 {vdd_array}

* the cell holds 0 on the BL side
xcell bl blb wl vcell 0 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd_array}
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let read_current = -i(vbl)
let cell_low = v(xcell.q)
print read_current
print cell_low
dc vwl 0 $&supply 2m
let current = -i(vbl)
wrdata word_line.dat current
.endc

.end
