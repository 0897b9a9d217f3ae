model: butterfly of the bitcell, nominal and with one device at a time shifted by one sigma
.include @HEADER@
.include @NETLIST@

* supplies, word line on and bitlines at the supply
VCELL vcell 0 {vdd_array}
VWL wl 0 {vdd}
VBL bl 0 {vdd}

* xa gives QB against a forced Q, xb gives Q against a forced QB
xa bl bl wl vcell 0 0 bitcell
xb bl bl wl vcell 0 0 bitcell
VSWEEP sweep 0 0
EQ xa.q 0 sweep 0 {vdd_array}
EQB xb.qb 0 sweep 0 {vdd_array}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@STEPS@
.endc

.end
