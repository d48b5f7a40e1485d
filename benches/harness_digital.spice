* the sequencer and host model run in Icarus through d_cosim; the deck gives the model
* harness_model its compiled harness (build/sim/harness from reset, build/sim/harness_awake
* from an awake start)
.subckt gibkeysram_harness_digital CLK RDY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 PWR_EN CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 DONE MARK VDD VSS

* vectors run in the module's port order, each bus msb first
ainputs [CLK RDY] [clk_digital rdy_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the logic's quarter-cycle events (A and D change, the mark) follow CLK by a digital delay, so
* that the logic never acts on a delay of its own (benches/harness_top.sv)
aquarter clk_digital quarter_digital quarter_delay
.model quarter_delay d_buffer rise_delay=5n fall_delay=5n

* the logic keeps whole nanoseconds, so a Q edge less than 1 ns after CLK would reach it in the
* same tick as that edge and be taken as the old data; Q comes 2 ns late instead, well inside
* the cycle, as the hold of a sampling flop keeps the old data in silicon
aq [Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] [q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital] q_bridge
.model q_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n

asequencer [clk_digital quarter_digital rdy_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital] [pwr_en_digital ce_digital we_digital a4_digital a3_digital a2_digital a1_digital a0_digital d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital done_digital mark_digital] harness_model

aoutputs [pwr_en_digital ce_digital we_digital a4_digital a3_digital a2_digital a1_digital a0_digital d7_digital d6_digital d5_digital d4_digital d3_digital d2_digital d1_digital d0_digital done_digital mark_digital] [pwr_en_ideal ce_ideal we_ideal a4_ideal a3_ideal a2_ideal a1_ideal a0_ideal d7_ideal d6_ideal d5_ideal d4_ideal d3_ideal d2_ideal d1_ideal d0_ideal done_ideal mark_ideal] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* kit buffers give the macro real edges and a real source
xdrive pwr_en_ideal ce_ideal we_ideal a0_ideal a1_ideal a2_ideal a3_ideal a4_ideal d0_ideal d1_ideal d2_ideal d3_ideal d4_ideal d5_ideal d6_ideal d7_ideal
+ PWR_EN CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS gibkeysram_drivers
xdrive_done DONE done_ideal VDD VSS sg13g2_buf_2
xdrive_mark MARK mark_ideal VDD VSS sg13g2_buf_2
.ends
