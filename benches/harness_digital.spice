.subckt gibkeysram_harness_digital CLK RDY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 PWR_EN CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 DONE VDD VSS

* vectors run in the module's port order, each bus msb first
ainputs [CLK RDY Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] [clk_digital rdy_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

asequencer [clk_digital rdy_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital] [pwr_en_digital ce_digital we_digital a4_digital a3_digital a2_digital a1_digital a0_digital d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital done_digital] harness_model
.model harness_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/harness"] delay=1p

aoutputs [pwr_en_digital ce_digital we_digital a4_digital a3_digital a2_digital a1_digital a0_digital d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital done_digital] [pwr_en_ideal ce_ideal we_ideal a4_ideal a3_ideal a2_ideal a1_ideal a0_ideal d7_ideal d6_ideal d5_ideal d4_ideal d3_ideal d2_ideal d1_ideal d0_ideal done_ideal] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* kit buffers give the macro real edges and a real source
xdrive_pwr_en PWR_EN pwr_en_ideal VDD VSS sg13g2_buf_2
xdrive_ce CE ce_ideal VDD VSS sg13g2_buf_2
xdrive_we WE we_ideal VDD VSS sg13g2_buf_2
xdrive_a4 A4 a4_ideal VDD VSS sg13g2_buf_2
xdrive_a3 A3 a3_ideal VDD VSS sg13g2_buf_2
xdrive_a2 A2 a2_ideal VDD VSS sg13g2_buf_2
xdrive_a1 A1 a1_ideal VDD VSS sg13g2_buf_2
xdrive_a0 A0 a0_ideal VDD VSS sg13g2_buf_2
xdrive_d7 D7 d7_ideal VDD VSS sg13g2_buf_2
xdrive_d6 D6 d6_ideal VDD VSS sg13g2_buf_2
xdrive_d5 D5 d5_ideal VDD VSS sg13g2_buf_2
xdrive_d4 D4 d4_ideal VDD VSS sg13g2_buf_2
xdrive_d3 D3 d3_ideal VDD VSS sg13g2_buf_2
xdrive_d2 D2 d2_ideal VDD VSS sg13g2_buf_2
xdrive_d1 D1 d1_ideal VDD VSS sg13g2_buf_2
xdrive_d0 D0 d0_ideal VDD VSS sg13g2_buf_2
xdrive_done DONE done_ideal VDD VSS sg13g2_buf_2
.ends
