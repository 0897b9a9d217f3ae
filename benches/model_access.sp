model: CLK to the word line and LE through the header, control, input latches and decoder, on eight extracted columns
.include @HEADER@
.include @NETLIST@
.include @LEVELS@
.include @HARNESS@
.include @STIMULUS@

vdd vdd 0 {vdd}
vdda vdda 0 {vdd_array}
vbench vbench 0 {vdd}

xdut clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 q7 q6 q5 q4 q3 q2 q1 q0 pd ret vdd vdda 0 access
xharness clk_source ce_source we_source a3_source a2_source a1_source a0_source
+ d7_source d6_source d5_source d4_source d3_source d2_source d1_source d0_source pd_source ret_source
+ clk ce we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 pd ret q7 q6 q5 q4 q3 q2 q1 q0 vbench 0 harness
xthresholds vtn vtp vdd 0 thresholds

* One word line of the macro with the blocks that drive it. The decoder's other fifteen row drivers stay
* as CLKE's load, but their word lines are left off the columns, which hold those word lines low.
.subckt access CLK CE WE A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 PD RET VDD VDDA VSS

xheader PD CLK VDDP PDC PDB VDD VSS header
xfooter RET PDC VSSA VDD VSS footer
xcontrol CLK CE_L WE_L PDB CLKE WEN LE PCHB LATG LATGB VDDP VDD VSS control

xlatch_ce CE LATG LATGB CE_L CE_LB VDDP VDD VSS input_latch
xlatch_we WE LATG LATGB WE_L WE_LB VDDP VDD VSS input_latch
xlatch_a0 A0 LATG LATGB A0_L A0_LB VDDP VDD VSS input_latch
xlatch_a1 A1 LATG LATGB A1_L A1_LB VDDP VDD VSS input_latch
xlatch_a2 A2 LATG LATGB A2_L A2_LB VDDP VDD VSS input_latch
xlatch_a3 A3 LATG LATGB A3_L A3_LB VDDP VDD VSS input_latch
xlatch_d0 D0 LATG LATGB D0_L D0_LB VDDP VDD VSS input_latch
xlatch_d1 D1 LATG LATGB D1_L D1_LB VDDP VDD VSS input_latch
xlatch_d2 D2 LATG LATGB D2_L D2_LB VDDP VDD VSS input_latch
xlatch_d3 D3 LATG LATGB D3_L D3_LB VDDP VDD VSS input_latch
xlatch_d4 D4 LATG LATGB D4_L D4_LB VDDP VDD VSS input_latch
xlatch_d5 D5 LATG LATGB D5_L D5_LB VDDP VDD VSS input_latch
xlatch_d6 D6 LATG LATGB D6_L D6_LB VDDP VDD VSS input_latch
xlatch_d7 D7 LATG LATGB D7_L D7_LB VDDP VDD VSS input_latch

xdecoder A0_L A0_LB A1_L A1_LB A2_L A2_LB A3_L A3_LB CLKE PDC
+ @DECODED@ VDDP VDD VSS decoder

xcolumn0 @ROWS@
+ PCHB WEN LE D0_L PDC Q0 VDDP VDD VDDA VSSA VSS column
xcolumn1 @ROWS@
+ PCHB WEN LE D1_L PDC Q1 VDDP VDD VDDA VSSA VSS column
xcolumn2 @ROWS@
+ PCHB WEN LE D2_L PDC Q2 VDDP VDD VDDA VSSA VSS column
xcolumn3 @ROWS@
+ PCHB WEN LE D3_L PDC Q3 VDDP VDD VDDA VSSA VSS column
xcolumn4 @ROWS@
+ PCHB WEN LE D4_L PDC Q4 VDDP VDD VDDA VSSA VSS column
xcolumn5 @ROWS@
+ PCHB WEN LE D5_L PDC Q5 VDDP VDD VDDA VSSA VSS column
xcolumn6 @ROWS@
+ PCHB WEN LE D6_L PDC Q6 VDDP VDD VDDA VSSA VSS column
xcolumn7 @ROWS@
+ PCHB WEN LE D7_L PDC Q7 VDDP VDD VDDA VSSA VSS column

* wiring of the drawn macro outside the columns, from its extraction
@LOADS@

.ends access

.tran 20p @STOP@ 0 @TMAX@

.control
set num_threads=1
save @VECTORS@
run
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ @VECTORS@
quit
.endc

.end
