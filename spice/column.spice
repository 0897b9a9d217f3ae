* one bit of the array: 16 cells on BL and BLB with their periphery

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WEN LE D PDC Q VDDP VDD VDDA VSSA VSS

xprecharge BL BLB PCHB VDDP VDD precharge

* cells, word 0 nearest the precharge; their pull-down sources on the array ground VSSA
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

xwrite BL BLB WEN D VDDP VDD VSS write_driver
xread BL LE PDC Q VDDP VDD VSS read_buffer

.ends column
