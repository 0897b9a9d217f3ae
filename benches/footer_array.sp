* the array's 128 cells on VSSA, for the footer and retention benches

* Sixteen cells on one bitline pair. Even words hold Q = 1 and odd words Q = 0, so every
* bitline sees eight cells of each state. A transient's operating point holds each cell's
* high node at its .ic and leaves the low node free to settle at VSSA, which may be the clamp
* level. A plain op with .nodeset alone let the cells fall to mid-supply where it needed gmin
* stepping. Every deck sets vssa_guess, where the low nodes start, which saves that stepping.
.subckt cell_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS
xcell0 BL BLB WL0 VDDA VSSA VSS bitcell
xcell1 BL BLB WL1 VDDA VSSA VSS bitcell
xcell2 BL BLB WL2 VDDA VSSA VSS bitcell
xcell3 BL BLB WL3 VDDA VSSA VSS bitcell
xcell4 BL BLB WL4 VDDA VSSA VSS bitcell
xcell5 BL BLB WL5 VDDA VSSA VSS bitcell
xcell6 BL BLB WL6 VDDA VSSA VSS bitcell
xcell7 BL BLB WL7 VDDA VSSA VSS bitcell
xcell8 BL BLB WL8 VDDA VSSA VSS bitcell
xcell9 BL BLB WL9 VDDA VSSA VSS bitcell
xcell10 BL BLB WL10 VDDA VSSA VSS bitcell
xcell11 BL BLB WL11 VDDA VSSA VSS bitcell
xcell12 BL BLB WL12 VDDA VSSA VSS bitcell
xcell13 BL BLB WL13 VDDA VSSA VSS bitcell
xcell14 BL BLB WL14 VDDA VSSA VSS bitcell
xcell15 BL BLB WL15 VDDA VSSA VSS bitcell
.ic v(xcell0.q)={vdd_array} v(xcell1.qb)={vdd_array}
.nodeset v(xcell0.qb)={vssa_guess} v(xcell1.q)={vssa_guess}
.ic v(xcell2.q)={vdd_array} v(xcell3.qb)={vdd_array}
.nodeset v(xcell2.qb)={vssa_guess} v(xcell3.q)={vssa_guess}
.ic v(xcell4.q)={vdd_array} v(xcell5.qb)={vdd_array}
.nodeset v(xcell4.qb)={vssa_guess} v(xcell5.q)={vssa_guess}
.ic v(xcell6.q)={vdd_array} v(xcell7.qb)={vdd_array}
.nodeset v(xcell6.qb)={vssa_guess} v(xcell7.q)={vssa_guess}
.ic v(xcell8.q)={vdd_array} v(xcell9.qb)={vdd_array}
.nodeset v(xcell8.qb)={vssa_guess} v(xcell9.q)={vssa_guess}
.ic v(xcell10.q)={vdd_array} v(xcell11.qb)={vdd_array}
.nodeset v(xcell10.qb)={vssa_guess} v(xcell11.q)={vssa_guess}
.ic v(xcell12.q)={vdd_array} v(xcell13.qb)={vdd_array}
.nodeset v(xcell12.qb)={vssa_guess} v(xcell13.q)={vssa_guess}
.ic v(xcell14.q)={vdd_array} v(xcell15.qb)={vdd_array}
.nodeset v(xcell14.qb)={vssa_guess} v(xcell15.q)={vssa_guess}
.ends cell_column

* eight bits of sixteen words
.subckt cell_array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS
xcolumn0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
xcolumn1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
xcolumn2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
xcolumn3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
xcolumn4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
xcolumn5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
xcolumn6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
xcolumn7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSSA VSS cell_column
.ends cell_array
