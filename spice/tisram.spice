* tisram: 16 words of 8 bits, periphery on the gated supply VDDP

.include column.spice
.include decoder.spice

.subckt tisram CLK CE WE A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 PD RET VDD VDDA VSS

* always-on side
xheader PD CLK VDDP PDC PDB VDD VSS header

* the array's ground: footer on but in power-down with RET high, where the clamp holds VSSA
xfooter RET PDC VSSA VDD VSS footer

xcontrol CLK CE_L WE_L PDB CLKE WEN LE PCHB LATG LATGB VDDP VDD VSS control

* input latches, open while precharge is on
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
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS decoder

* one column a bit
xcolumn0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D0_L PDC Q0 VDDP VDD VDDA VSSA VSS column
xcolumn1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D1_L PDC Q1 VDDP VDD VDDA VSSA VSS column
xcolumn2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D2_L PDC Q2 VDDP VDD VDDA VSSA VSS column
xcolumn3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D3_L PDC Q3 VDDP VDD VDDA VSSA VSS column
xcolumn4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D4_L PDC Q4 VDDP VDD VDDA VSSA VSS column
xcolumn5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D5_L PDC Q5 VDDP VDD VDDA VSSA VSS column
xcolumn6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D6_L PDC Q6 VDDP VDD VDDA VSSA VSS column
xcolumn7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D7_L PDC Q7 VDDP VDD VDDA VSSA VSS column

.ends tisram
