* bench drivers and Q loads on their own supply, vbench

.subckt harness CLK_SOURCE CE_SOURCE WE_SOURCE A3_SOURCE A2_SOURCE A1_SOURCE A0_SOURCE
+ D7_SOURCE D6_SOURCE D5_SOURCE D4_SOURCE D3_SOURCE D2_SOURCE D1_SOURCE D0_SOURCE PD_SOURCE RET_SOURCE
+ CLK CE WE A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 PD RET Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VBENCH VSS

* input drivers; a zero-volt source in each pin senses the current into the macro
xdrive_clk clk_drive CLK_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_ce ce_drive CE_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_we we_drive WE_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_a3 a3_drive A3_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_a2 a2_drive A2_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_a1 a1_drive A1_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_a0 a0_drive A0_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d7 d7_drive D7_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d6 d6_drive D6_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d5 d5_drive D5_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d4 d4_drive D4_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d3 d3_drive D3_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d2 d2_drive D2_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d1 d1_drive D1_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_d0 d0_drive D0_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_pd pd_drive PD_SOURCE VBENCH VSS sg13g2_buf_1
xdrive_ret ret_drive RET_SOURCE VBENCH VSS sg13g2_buf_1

vsense_clk clk_drive CLK 0
vsense_ce ce_drive CE 0
vsense_we we_drive WE 0
vsense_a3 a3_drive A3 0
vsense_a2 a2_drive A2 0
vsense_a1 a1_drive A1 0
vsense_a0 a0_drive A0 0
vsense_d7 d7_drive D7 0
vsense_d6 d6_drive D6 0
vsense_d5 d5_drive D5 0
vsense_d4 d4_drive D4 0
vsense_d3 d3_drive D3 0
vsense_d2 d2_drive D2 0
vsense_d1 d1_drive D1 0
vsense_d0 d0_drive D0 0
vsense_pd pd_drive PD 0
vsense_ret ret_drive RET 0

* Q loads: wire and one kit inverter
xwire_q7 Q7 VSS cparasitic C=10f
xwire_q6 Q6 VSS cparasitic C=10f
xwire_q5 Q5 VSS cparasitic C=10f
xwire_q4 Q4 VSS cparasitic C=10f
xwire_q3 Q3 VSS cparasitic C=10f
xwire_q2 Q2 VSS cparasitic C=10f
xwire_q1 Q1 VSS cparasitic C=10f
xwire_q0 Q0 VSS cparasitic C=10f
xload_q7 load_q7 Q7 VBENCH VSS sg13g2_inv_1
xload_q6 load_q6 Q6 VBENCH VSS sg13g2_inv_1
xload_q5 load_q5 Q5 VBENCH VSS sg13g2_inv_1
xload_q4 load_q4 Q4 VBENCH VSS sg13g2_inv_1
xload_q3 load_q3 Q3 VBENCH VSS sg13g2_inv_1
xload_q2 load_q2 Q2 VBENCH VSS sg13g2_inv_1
xload_q1 load_q1 Q1 VBENCH VSS sg13g2_inv_1
xload_q0 load_q0 Q0 VBENCH VSS sg13g2_inv_1

.ends harness

* device thresholds for the race margins, at 100 nA W/L
.subckt thresholds VTN VTP VDD VSS
xnmos VTN VTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
inmos VDD VTN 115n
xpmos VTP VTP VDD VDD sg13_lv_pmos w=1u l=0.13u
ipmos VTP VSS 770n
.ends thresholds
