* 4-to-16 decoder: A1 A0 select within a group of four words, A3 A2 the group

.subckt decoder A0 A0B A1 A1B A2 A2B A3 A3B CLKE PDC
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

xlow A0 A0B A1 A1B LOW0 LOW1 LOW2 LOW3 VDDP VDD VSS predecoder
xhigh A2 A2B A3 A3B HIGH0 HIGH1 HIGH2 HIGH3 VDDP VDD VSS predecoder

xrow0 LOW0 HIGH0 CLKE PDC WL0 VDDP VDD VSS row_driver
xrow1 LOW1 HIGH0 CLKE PDC WL1 VDDP VDD VSS row_driver
xrow2 LOW2 HIGH0 CLKE PDC WL2 VDDP VDD VSS row_driver
xrow3 LOW3 HIGH0 CLKE PDC WL3 VDDP VDD VSS row_driver
xrow4 LOW0 HIGH1 CLKE PDC WL4 VDDP VDD VSS row_driver
xrow5 LOW1 HIGH1 CLKE PDC WL5 VDDP VDD VSS row_driver
xrow6 LOW2 HIGH1 CLKE PDC WL6 VDDP VDD VSS row_driver
xrow7 LOW3 HIGH1 CLKE PDC WL7 VDDP VDD VSS row_driver
xrow8 LOW0 HIGH2 CLKE PDC WL8 VDDP VDD VSS row_driver
xrow9 LOW1 HIGH2 CLKE PDC WL9 VDDP VDD VSS row_driver
xrow10 LOW2 HIGH2 CLKE PDC WL10 VDDP VDD VSS row_driver
xrow11 LOW3 HIGH2 CLKE PDC WL11 VDDP VDD VSS row_driver
xrow12 LOW0 HIGH3 CLKE PDC WL12 VDDP VDD VSS row_driver
xrow13 LOW1 HIGH3 CLKE PDC WL13 VDDP VDD VSS row_driver
xrow14 LOW2 HIGH3 CLKE PDC WL14 VDDP VDD VSS row_driver
xrow15 LOW3 HIGH3 CLKE PDC WL15 VDDP VDD VSS row_driver

.ends decoder
