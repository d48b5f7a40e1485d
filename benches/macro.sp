gibkeysram macro bench
* the transistor macro run by the sequencer and a host model in Icarus: checkerboard and inverse
* written and read at all 32 addresses, then a power-down and power-up with the key streamed

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/harness_digital.spice

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness
xd clk rdy q0 q1 q2 q3 q4 q5 q6 q7 pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done vdd 0 gibkeysram_harness_digital

.option method=trap xtrtol=7 chgtol=1e-16

.control
save v(done) v(rdy) v(pwr_en) v(xh.xmacro.sae) v(xh.xmacro.dl0) v(xh.xmacro.dlb0) v(xh.xmacro.dl1) v(xh.xmacro.dlb1) v(xh.xmacro.dl2) v(xh.xmacro.dlb2) v(xh.xmacro.dl3) v(xh.xmacro.dlb3) v(xh.xmacro.dl4) v(xh.xmacro.dlb4) v(xh.xmacro.dl5) v(xh.xmacro.dlb5) v(xh.xmacro.dl6) v(xh.xmacro.dlb6) v(xh.xmacro.dl7) v(xh.xmacro.dlb7)
save v(xh.xmacro.xarray.xbit_0_0.q) v(xh.xmacro.xarray.xbit_0_0.qb) v(xh.xmacro.xarray.xbit_0_1.q) v(xh.xmacro.xarray.xbit_0_1.qb) v(xh.xmacro.xarray.xbit_0_2.q) v(xh.xmacro.xarray.xbit_0_2.qb) v(xh.xmacro.xarray.xbit_0_3.q) v(xh.xmacro.xarray.xbit_0_3.qb) v(xh.xmacro.xarray.xbit_0_4.q) v(xh.xmacro.xarray.xbit_0_4.qb) v(xh.xmacro.xarray.xbit_0_5.q) v(xh.xmacro.xarray.xbit_0_5.qb) v(xh.xmacro.xarray.xbit_0_6.q) v(xh.xmacro.xarray.xbit_0_6.qb) v(xh.xmacro.xarray.xbit_0_7.q) v(xh.xmacro.xarray.xbit_0_7.qb)
save v(xh.xmacro.xarray.xbit_0_8.q) v(xh.xmacro.xarray.xbit_0_8.qb) v(xh.xmacro.xarray.xbit_0_9.q) v(xh.xmacro.xarray.xbit_0_9.qb) v(xh.xmacro.xarray.xbit_0_10.q) v(xh.xmacro.xarray.xbit_0_10.qb) v(xh.xmacro.xarray.xbit_0_11.q) v(xh.xmacro.xarray.xbit_0_11.qb) v(xh.xmacro.xarray.xbit_0_12.q) v(xh.xmacro.xarray.xbit_0_12.qb) v(xh.xmacro.xarray.xbit_0_13.q) v(xh.xmacro.xarray.xbit_0_13.qb) v(xh.xmacro.xarray.xbit_0_14.q) v(xh.xmacro.xarray.xbit_0_14.qb) v(xh.xmacro.xarray.xbit_0_15.q) v(xh.xmacro.xarray.xbit_0_15.qb)
save v(xh.xmacro.xarray.xbit_1_0.q) v(xh.xmacro.xarray.xbit_1_0.qb) v(xh.xmacro.xarray.xbit_1_1.q) v(xh.xmacro.xarray.xbit_1_1.qb) v(xh.xmacro.xarray.xbit_1_2.q) v(xh.xmacro.xarray.xbit_1_2.qb) v(xh.xmacro.xarray.xbit_1_3.q) v(xh.xmacro.xarray.xbit_1_3.qb) v(xh.xmacro.xarray.xbit_1_4.q) v(xh.xmacro.xarray.xbit_1_4.qb) v(xh.xmacro.xarray.xbit_1_5.q) v(xh.xmacro.xarray.xbit_1_5.qb) v(xh.xmacro.xarray.xbit_1_6.q) v(xh.xmacro.xarray.xbit_1_6.qb) v(xh.xmacro.xarray.xbit_1_7.q) v(xh.xmacro.xarray.xbit_1_7.qb)
save v(xh.xmacro.xarray.xbit_1_8.q) v(xh.xmacro.xarray.xbit_1_8.qb) v(xh.xmacro.xarray.xbit_1_9.q) v(xh.xmacro.xarray.xbit_1_9.qb) v(xh.xmacro.xarray.xbit_1_10.q) v(xh.xmacro.xarray.xbit_1_10.qb) v(xh.xmacro.xarray.xbit_1_11.q) v(xh.xmacro.xarray.xbit_1_11.qb) v(xh.xmacro.xarray.xbit_1_12.q) v(xh.xmacro.xarray.xbit_1_12.qb) v(xh.xmacro.xarray.xbit_1_13.q) v(xh.xmacro.xarray.xbit_1_13.qb) v(xh.xmacro.xarray.xbit_1_14.q) v(xh.xmacro.xarray.xbit_1_14.qb) v(xh.xmacro.xarray.xbit_1_15.q) v(xh.xmacro.xarray.xbit_1_15.qb)
save v(xh.xmacro.xarray.xbit_2_0.q) v(xh.xmacro.xarray.xbit_2_0.qb) v(xh.xmacro.xarray.xbit_2_1.q) v(xh.xmacro.xarray.xbit_2_1.qb) v(xh.xmacro.xarray.xbit_2_2.q) v(xh.xmacro.xarray.xbit_2_2.qb) v(xh.xmacro.xarray.xbit_2_3.q) v(xh.xmacro.xarray.xbit_2_3.qb) v(xh.xmacro.xarray.xbit_2_4.q) v(xh.xmacro.xarray.xbit_2_4.qb) v(xh.xmacro.xarray.xbit_2_5.q) v(xh.xmacro.xarray.xbit_2_5.qb) v(xh.xmacro.xarray.xbit_2_6.q) v(xh.xmacro.xarray.xbit_2_6.qb) v(xh.xmacro.xarray.xbit_2_7.q) v(xh.xmacro.xarray.xbit_2_7.qb)
save v(xh.xmacro.xarray.xbit_2_8.q) v(xh.xmacro.xarray.xbit_2_8.qb) v(xh.xmacro.xarray.xbit_2_9.q) v(xh.xmacro.xarray.xbit_2_9.qb) v(xh.xmacro.xarray.xbit_2_10.q) v(xh.xmacro.xarray.xbit_2_10.qb) v(xh.xmacro.xarray.xbit_2_11.q) v(xh.xmacro.xarray.xbit_2_11.qb) v(xh.xmacro.xarray.xbit_2_12.q) v(xh.xmacro.xarray.xbit_2_12.qb) v(xh.xmacro.xarray.xbit_2_13.q) v(xh.xmacro.xarray.xbit_2_13.qb) v(xh.xmacro.xarray.xbit_2_14.q) v(xh.xmacro.xarray.xbit_2_14.qb) v(xh.xmacro.xarray.xbit_2_15.q) v(xh.xmacro.xarray.xbit_2_15.qb)
save v(xh.xmacro.xarray.xbit_3_0.q) v(xh.xmacro.xarray.xbit_3_0.qb) v(xh.xmacro.xarray.xbit_3_1.q) v(xh.xmacro.xarray.xbit_3_1.qb) v(xh.xmacro.xarray.xbit_3_2.q) v(xh.xmacro.xarray.xbit_3_2.qb) v(xh.xmacro.xarray.xbit_3_3.q) v(xh.xmacro.xarray.xbit_3_3.qb) v(xh.xmacro.xarray.xbit_3_4.q) v(xh.xmacro.xarray.xbit_3_4.qb) v(xh.xmacro.xarray.xbit_3_5.q) v(xh.xmacro.xarray.xbit_3_5.qb) v(xh.xmacro.xarray.xbit_3_6.q) v(xh.xmacro.xarray.xbit_3_6.qb) v(xh.xmacro.xarray.xbit_3_7.q) v(xh.xmacro.xarray.xbit_3_7.qb)
save v(xh.xmacro.xarray.xbit_3_8.q) v(xh.xmacro.xarray.xbit_3_8.qb) v(xh.xmacro.xarray.xbit_3_9.q) v(xh.xmacro.xarray.xbit_3_9.qb) v(xh.xmacro.xarray.xbit_3_10.q) v(xh.xmacro.xarray.xbit_3_10.qb) v(xh.xmacro.xarray.xbit_3_11.q) v(xh.xmacro.xarray.xbit_3_11.qb) v(xh.xmacro.xarray.xbit_3_12.q) v(xh.xmacro.xarray.xbit_3_12.qb) v(xh.xmacro.xarray.xbit_3_13.q) v(xh.xmacro.xarray.xbit_3_13.qb) v(xh.xmacro.xarray.xbit_3_14.q) v(xh.xmacro.xarray.xbit_3_14.qb) v(xh.xmacro.xarray.xbit_3_15.q) v(xh.xmacro.xarray.xbit_3_15.qb)
save v(xh.xmacro.xarray.xbit_4_0.q) v(xh.xmacro.xarray.xbit_4_0.qb) v(xh.xmacro.xarray.xbit_4_1.q) v(xh.xmacro.xarray.xbit_4_1.qb) v(xh.xmacro.xarray.xbit_4_2.q) v(xh.xmacro.xarray.xbit_4_2.qb) v(xh.xmacro.xarray.xbit_4_3.q) v(xh.xmacro.xarray.xbit_4_3.qb) v(xh.xmacro.xarray.xbit_4_4.q) v(xh.xmacro.xarray.xbit_4_4.qb) v(xh.xmacro.xarray.xbit_4_5.q) v(xh.xmacro.xarray.xbit_4_5.qb) v(xh.xmacro.xarray.xbit_4_6.q) v(xh.xmacro.xarray.xbit_4_6.qb) v(xh.xmacro.xarray.xbit_4_7.q) v(xh.xmacro.xarray.xbit_4_7.qb)
save v(xh.xmacro.xarray.xbit_4_8.q) v(xh.xmacro.xarray.xbit_4_8.qb) v(xh.xmacro.xarray.xbit_4_9.q) v(xh.xmacro.xarray.xbit_4_9.qb) v(xh.xmacro.xarray.xbit_4_10.q) v(xh.xmacro.xarray.xbit_4_10.qb) v(xh.xmacro.xarray.xbit_4_11.q) v(xh.xmacro.xarray.xbit_4_11.qb) v(xh.xmacro.xarray.xbit_4_12.q) v(xh.xmacro.xarray.xbit_4_12.qb) v(xh.xmacro.xarray.xbit_4_13.q) v(xh.xmacro.xarray.xbit_4_13.qb) v(xh.xmacro.xarray.xbit_4_14.q) v(xh.xmacro.xarray.xbit_4_14.qb) v(xh.xmacro.xarray.xbit_4_15.q) v(xh.xmacro.xarray.xbit_4_15.qb)
save v(xh.xmacro.xarray.xbit_5_0.q) v(xh.xmacro.xarray.xbit_5_0.qb) v(xh.xmacro.xarray.xbit_5_1.q) v(xh.xmacro.xarray.xbit_5_1.qb) v(xh.xmacro.xarray.xbit_5_2.q) v(xh.xmacro.xarray.xbit_5_2.qb) v(xh.xmacro.xarray.xbit_5_3.q) v(xh.xmacro.xarray.xbit_5_3.qb) v(xh.xmacro.xarray.xbit_5_4.q) v(xh.xmacro.xarray.xbit_5_4.qb) v(xh.xmacro.xarray.xbit_5_5.q) v(xh.xmacro.xarray.xbit_5_5.qb) v(xh.xmacro.xarray.xbit_5_6.q) v(xh.xmacro.xarray.xbit_5_6.qb) v(xh.xmacro.xarray.xbit_5_7.q) v(xh.xmacro.xarray.xbit_5_7.qb)
save v(xh.xmacro.xarray.xbit_5_8.q) v(xh.xmacro.xarray.xbit_5_8.qb) v(xh.xmacro.xarray.xbit_5_9.q) v(xh.xmacro.xarray.xbit_5_9.qb) v(xh.xmacro.xarray.xbit_5_10.q) v(xh.xmacro.xarray.xbit_5_10.qb) v(xh.xmacro.xarray.xbit_5_11.q) v(xh.xmacro.xarray.xbit_5_11.qb) v(xh.xmacro.xarray.xbit_5_12.q) v(xh.xmacro.xarray.xbit_5_12.qb) v(xh.xmacro.xarray.xbit_5_13.q) v(xh.xmacro.xarray.xbit_5_13.qb) v(xh.xmacro.xarray.xbit_5_14.q) v(xh.xmacro.xarray.xbit_5_14.qb) v(xh.xmacro.xarray.xbit_5_15.q) v(xh.xmacro.xarray.xbit_5_15.qb)
save v(xh.xmacro.xarray.xbit_6_0.q) v(xh.xmacro.xarray.xbit_6_0.qb) v(xh.xmacro.xarray.xbit_6_1.q) v(xh.xmacro.xarray.xbit_6_1.qb) v(xh.xmacro.xarray.xbit_6_2.q) v(xh.xmacro.xarray.xbit_6_2.qb) v(xh.xmacro.xarray.xbit_6_3.q) v(xh.xmacro.xarray.xbit_6_3.qb) v(xh.xmacro.xarray.xbit_6_4.q) v(xh.xmacro.xarray.xbit_6_4.qb) v(xh.xmacro.xarray.xbit_6_5.q) v(xh.xmacro.xarray.xbit_6_5.qb) v(xh.xmacro.xarray.xbit_6_6.q) v(xh.xmacro.xarray.xbit_6_6.qb) v(xh.xmacro.xarray.xbit_6_7.q) v(xh.xmacro.xarray.xbit_6_7.qb)
save v(xh.xmacro.xarray.xbit_6_8.q) v(xh.xmacro.xarray.xbit_6_8.qb) v(xh.xmacro.xarray.xbit_6_9.q) v(xh.xmacro.xarray.xbit_6_9.qb) v(xh.xmacro.xarray.xbit_6_10.q) v(xh.xmacro.xarray.xbit_6_10.qb) v(xh.xmacro.xarray.xbit_6_11.q) v(xh.xmacro.xarray.xbit_6_11.qb) v(xh.xmacro.xarray.xbit_6_12.q) v(xh.xmacro.xarray.xbit_6_12.qb) v(xh.xmacro.xarray.xbit_6_13.q) v(xh.xmacro.xarray.xbit_6_13.qb) v(xh.xmacro.xarray.xbit_6_14.q) v(xh.xmacro.xarray.xbit_6_14.qb) v(xh.xmacro.xarray.xbit_6_15.q) v(xh.xmacro.xarray.xbit_6_15.qb)
save v(xh.xmacro.xarray.xbit_7_0.q) v(xh.xmacro.xarray.xbit_7_0.qb) v(xh.xmacro.xarray.xbit_7_1.q) v(xh.xmacro.xarray.xbit_7_1.qb) v(xh.xmacro.xarray.xbit_7_2.q) v(xh.xmacro.xarray.xbit_7_2.qb) v(xh.xmacro.xarray.xbit_7_3.q) v(xh.xmacro.xarray.xbit_7_3.qb) v(xh.xmacro.xarray.xbit_7_4.q) v(xh.xmacro.xarray.xbit_7_4.qb) v(xh.xmacro.xarray.xbit_7_5.q) v(xh.xmacro.xarray.xbit_7_5.qb) v(xh.xmacro.xarray.xbit_7_6.q) v(xh.xmacro.xarray.xbit_7_6.qb) v(xh.xmacro.xarray.xbit_7_7.q) v(xh.xmacro.xarray.xbit_7_7.qb)
save v(xh.xmacro.xarray.xbit_7_8.q) v(xh.xmacro.xarray.xbit_7_8.qb) v(xh.xmacro.xarray.xbit_7_9.q) v(xh.xmacro.xarray.xbit_7_9.qb) v(xh.xmacro.xarray.xbit_7_10.q) v(xh.xmacro.xarray.xbit_7_10.qb) v(xh.xmacro.xarray.xbit_7_11.q) v(xh.xmacro.xarray.xbit_7_11.qb) v(xh.xmacro.xarray.xbit_7_12.q) v(xh.xmacro.xarray.xbit_7_12.qb) v(xh.xmacro.xarray.xbit_7_13.q) v(xh.xmacro.xarray.xbit_7_13.qb) v(xh.xmacro.xarray.xbit_7_14.q) v(xh.xmacro.xarray.xbit_7_14.qb) v(xh.xmacro.xarray.xbit_7_15.q) v(xh.xmacro.xarray.xbit_7_15.qb)
save v(xh.xmacro.xarray.xbit_8_0.q) v(xh.xmacro.xarray.xbit_8_0.qb) v(xh.xmacro.xarray.xbit_8_1.q) v(xh.xmacro.xarray.xbit_8_1.qb) v(xh.xmacro.xarray.xbit_8_2.q) v(xh.xmacro.xarray.xbit_8_2.qb) v(xh.xmacro.xarray.xbit_8_3.q) v(xh.xmacro.xarray.xbit_8_3.qb) v(xh.xmacro.xarray.xbit_8_4.q) v(xh.xmacro.xarray.xbit_8_4.qb) v(xh.xmacro.xarray.xbit_8_5.q) v(xh.xmacro.xarray.xbit_8_5.qb) v(xh.xmacro.xarray.xbit_8_6.q) v(xh.xmacro.xarray.xbit_8_6.qb) v(xh.xmacro.xarray.xbit_8_7.q) v(xh.xmacro.xarray.xbit_8_7.qb)
save v(xh.xmacro.xarray.xbit_8_8.q) v(xh.xmacro.xarray.xbit_8_8.qb) v(xh.xmacro.xarray.xbit_8_9.q) v(xh.xmacro.xarray.xbit_8_9.qb) v(xh.xmacro.xarray.xbit_8_10.q) v(xh.xmacro.xarray.xbit_8_10.qb) v(xh.xmacro.xarray.xbit_8_11.q) v(xh.xmacro.xarray.xbit_8_11.qb) v(xh.xmacro.xarray.xbit_8_12.q) v(xh.xmacro.xarray.xbit_8_12.qb) v(xh.xmacro.xarray.xbit_8_13.q) v(xh.xmacro.xarray.xbit_8_13.qb) v(xh.xmacro.xarray.xbit_8_14.q) v(xh.xmacro.xarray.xbit_8_14.qb) v(xh.xmacro.xarray.xbit_8_15.q) v(xh.xmacro.xarray.xbit_8_15.qb)
save v(xh.xmacro.xarray.xbit_9_0.q) v(xh.xmacro.xarray.xbit_9_0.qb) v(xh.xmacro.xarray.xbit_9_1.q) v(xh.xmacro.xarray.xbit_9_1.qb) v(xh.xmacro.xarray.xbit_9_2.q) v(xh.xmacro.xarray.xbit_9_2.qb) v(xh.xmacro.xarray.xbit_9_3.q) v(xh.xmacro.xarray.xbit_9_3.qb) v(xh.xmacro.xarray.xbit_9_4.q) v(xh.xmacro.xarray.xbit_9_4.qb) v(xh.xmacro.xarray.xbit_9_5.q) v(xh.xmacro.xarray.xbit_9_5.qb) v(xh.xmacro.xarray.xbit_9_6.q) v(xh.xmacro.xarray.xbit_9_6.qb) v(xh.xmacro.xarray.xbit_9_7.q) v(xh.xmacro.xarray.xbit_9_7.qb)
save v(xh.xmacro.xarray.xbit_9_8.q) v(xh.xmacro.xarray.xbit_9_8.qb) v(xh.xmacro.xarray.xbit_9_9.q) v(xh.xmacro.xarray.xbit_9_9.qb) v(xh.xmacro.xarray.xbit_9_10.q) v(xh.xmacro.xarray.xbit_9_10.qb) v(xh.xmacro.xarray.xbit_9_11.q) v(xh.xmacro.xarray.xbit_9_11.qb) v(xh.xmacro.xarray.xbit_9_12.q) v(xh.xmacro.xarray.xbit_9_12.qb) v(xh.xmacro.xarray.xbit_9_13.q) v(xh.xmacro.xarray.xbit_9_13.qb) v(xh.xmacro.xarray.xbit_9_14.q) v(xh.xmacro.xarray.xbit_9_14.qb) v(xh.xmacro.xarray.xbit_9_15.q) v(xh.xmacro.xarray.xbit_9_15.qb)
save v(xh.xmacro.xarray.xbit_10_0.q) v(xh.xmacro.xarray.xbit_10_0.qb) v(xh.xmacro.xarray.xbit_10_1.q) v(xh.xmacro.xarray.xbit_10_1.qb) v(xh.xmacro.xarray.xbit_10_2.q) v(xh.xmacro.xarray.xbit_10_2.qb) v(xh.xmacro.xarray.xbit_10_3.q) v(xh.xmacro.xarray.xbit_10_3.qb) v(xh.xmacro.xarray.xbit_10_4.q) v(xh.xmacro.xarray.xbit_10_4.qb) v(xh.xmacro.xarray.xbit_10_5.q) v(xh.xmacro.xarray.xbit_10_5.qb) v(xh.xmacro.xarray.xbit_10_6.q) v(xh.xmacro.xarray.xbit_10_6.qb) v(xh.xmacro.xarray.xbit_10_7.q) v(xh.xmacro.xarray.xbit_10_7.qb)
save v(xh.xmacro.xarray.xbit_10_8.q) v(xh.xmacro.xarray.xbit_10_8.qb) v(xh.xmacro.xarray.xbit_10_9.q) v(xh.xmacro.xarray.xbit_10_9.qb) v(xh.xmacro.xarray.xbit_10_10.q) v(xh.xmacro.xarray.xbit_10_10.qb) v(xh.xmacro.xarray.xbit_10_11.q) v(xh.xmacro.xarray.xbit_10_11.qb) v(xh.xmacro.xarray.xbit_10_12.q) v(xh.xmacro.xarray.xbit_10_12.qb) v(xh.xmacro.xarray.xbit_10_13.q) v(xh.xmacro.xarray.xbit_10_13.qb) v(xh.xmacro.xarray.xbit_10_14.q) v(xh.xmacro.xarray.xbit_10_14.qb) v(xh.xmacro.xarray.xbit_10_15.q) v(xh.xmacro.xarray.xbit_10_15.qb)
save v(xh.xmacro.xarray.xbit_11_0.q) v(xh.xmacro.xarray.xbit_11_0.qb) v(xh.xmacro.xarray.xbit_11_1.q) v(xh.xmacro.xarray.xbit_11_1.qb) v(xh.xmacro.xarray.xbit_11_2.q) v(xh.xmacro.xarray.xbit_11_2.qb) v(xh.xmacro.xarray.xbit_11_3.q) v(xh.xmacro.xarray.xbit_11_3.qb) v(xh.xmacro.xarray.xbit_11_4.q) v(xh.xmacro.xarray.xbit_11_4.qb) v(xh.xmacro.xarray.xbit_11_5.q) v(xh.xmacro.xarray.xbit_11_5.qb) v(xh.xmacro.xarray.xbit_11_6.q) v(xh.xmacro.xarray.xbit_11_6.qb) v(xh.xmacro.xarray.xbit_11_7.q) v(xh.xmacro.xarray.xbit_11_7.qb)
save v(xh.xmacro.xarray.xbit_11_8.q) v(xh.xmacro.xarray.xbit_11_8.qb) v(xh.xmacro.xarray.xbit_11_9.q) v(xh.xmacro.xarray.xbit_11_9.qb) v(xh.xmacro.xarray.xbit_11_10.q) v(xh.xmacro.xarray.xbit_11_10.qb) v(xh.xmacro.xarray.xbit_11_11.q) v(xh.xmacro.xarray.xbit_11_11.qb) v(xh.xmacro.xarray.xbit_11_12.q) v(xh.xmacro.xarray.xbit_11_12.qb) v(xh.xmacro.xarray.xbit_11_13.q) v(xh.xmacro.xarray.xbit_11_13.qb) v(xh.xmacro.xarray.xbit_11_14.q) v(xh.xmacro.xarray.xbit_11_14.qb) v(xh.xmacro.xarray.xbit_11_15.q) v(xh.xmacro.xarray.xbit_11_15.qb)
save v(xh.xmacro.xarray.xbit_12_0.q) v(xh.xmacro.xarray.xbit_12_0.qb) v(xh.xmacro.xarray.xbit_12_1.q) v(xh.xmacro.xarray.xbit_12_1.qb) v(xh.xmacro.xarray.xbit_12_2.q) v(xh.xmacro.xarray.xbit_12_2.qb) v(xh.xmacro.xarray.xbit_12_3.q) v(xh.xmacro.xarray.xbit_12_3.qb) v(xh.xmacro.xarray.xbit_12_4.q) v(xh.xmacro.xarray.xbit_12_4.qb) v(xh.xmacro.xarray.xbit_12_5.q) v(xh.xmacro.xarray.xbit_12_5.qb) v(xh.xmacro.xarray.xbit_12_6.q) v(xh.xmacro.xarray.xbit_12_6.qb) v(xh.xmacro.xarray.xbit_12_7.q) v(xh.xmacro.xarray.xbit_12_7.qb)
save v(xh.xmacro.xarray.xbit_12_8.q) v(xh.xmacro.xarray.xbit_12_8.qb) v(xh.xmacro.xarray.xbit_12_9.q) v(xh.xmacro.xarray.xbit_12_9.qb) v(xh.xmacro.xarray.xbit_12_10.q) v(xh.xmacro.xarray.xbit_12_10.qb) v(xh.xmacro.xarray.xbit_12_11.q) v(xh.xmacro.xarray.xbit_12_11.qb) v(xh.xmacro.xarray.xbit_12_12.q) v(xh.xmacro.xarray.xbit_12_12.qb) v(xh.xmacro.xarray.xbit_12_13.q) v(xh.xmacro.xarray.xbit_12_13.qb) v(xh.xmacro.xarray.xbit_12_14.q) v(xh.xmacro.xarray.xbit_12_14.qb) v(xh.xmacro.xarray.xbit_12_15.q) v(xh.xmacro.xarray.xbit_12_15.qb)
save v(xh.xmacro.xarray.xbit_13_0.q) v(xh.xmacro.xarray.xbit_13_0.qb) v(xh.xmacro.xarray.xbit_13_1.q) v(xh.xmacro.xarray.xbit_13_1.qb) v(xh.xmacro.xarray.xbit_13_2.q) v(xh.xmacro.xarray.xbit_13_2.qb) v(xh.xmacro.xarray.xbit_13_3.q) v(xh.xmacro.xarray.xbit_13_3.qb) v(xh.xmacro.xarray.xbit_13_4.q) v(xh.xmacro.xarray.xbit_13_4.qb) v(xh.xmacro.xarray.xbit_13_5.q) v(xh.xmacro.xarray.xbit_13_5.qb) v(xh.xmacro.xarray.xbit_13_6.q) v(xh.xmacro.xarray.xbit_13_6.qb) v(xh.xmacro.xarray.xbit_13_7.q) v(xh.xmacro.xarray.xbit_13_7.qb)
save v(xh.xmacro.xarray.xbit_13_8.q) v(xh.xmacro.xarray.xbit_13_8.qb) v(xh.xmacro.xarray.xbit_13_9.q) v(xh.xmacro.xarray.xbit_13_9.qb) v(xh.xmacro.xarray.xbit_13_10.q) v(xh.xmacro.xarray.xbit_13_10.qb) v(xh.xmacro.xarray.xbit_13_11.q) v(xh.xmacro.xarray.xbit_13_11.qb) v(xh.xmacro.xarray.xbit_13_12.q) v(xh.xmacro.xarray.xbit_13_12.qb) v(xh.xmacro.xarray.xbit_13_13.q) v(xh.xmacro.xarray.xbit_13_13.qb) v(xh.xmacro.xarray.xbit_13_14.q) v(xh.xmacro.xarray.xbit_13_14.qb) v(xh.xmacro.xarray.xbit_13_15.q) v(xh.xmacro.xarray.xbit_13_15.qb)
save v(xh.xmacro.xarray.xbit_14_0.q) v(xh.xmacro.xarray.xbit_14_0.qb) v(xh.xmacro.xarray.xbit_14_1.q) v(xh.xmacro.xarray.xbit_14_1.qb) v(xh.xmacro.xarray.xbit_14_2.q) v(xh.xmacro.xarray.xbit_14_2.qb) v(xh.xmacro.xarray.xbit_14_3.q) v(xh.xmacro.xarray.xbit_14_3.qb) v(xh.xmacro.xarray.xbit_14_4.q) v(xh.xmacro.xarray.xbit_14_4.qb) v(xh.xmacro.xarray.xbit_14_5.q) v(xh.xmacro.xarray.xbit_14_5.qb) v(xh.xmacro.xarray.xbit_14_6.q) v(xh.xmacro.xarray.xbit_14_6.qb) v(xh.xmacro.xarray.xbit_14_7.q) v(xh.xmacro.xarray.xbit_14_7.qb)
save v(xh.xmacro.xarray.xbit_14_8.q) v(xh.xmacro.xarray.xbit_14_8.qb) v(xh.xmacro.xarray.xbit_14_9.q) v(xh.xmacro.xarray.xbit_14_9.qb) v(xh.xmacro.xarray.xbit_14_10.q) v(xh.xmacro.xarray.xbit_14_10.qb) v(xh.xmacro.xarray.xbit_14_11.q) v(xh.xmacro.xarray.xbit_14_11.qb) v(xh.xmacro.xarray.xbit_14_12.q) v(xh.xmacro.xarray.xbit_14_12.qb) v(xh.xmacro.xarray.xbit_14_13.q) v(xh.xmacro.xarray.xbit_14_13.qb) v(xh.xmacro.xarray.xbit_14_14.q) v(xh.xmacro.xarray.xbit_14_14.qb) v(xh.xmacro.xarray.xbit_14_15.q) v(xh.xmacro.xarray.xbit_14_15.qb)
save v(xh.xmacro.xarray.xbit_15_0.q) v(xh.xmacro.xarray.xbit_15_0.qb) v(xh.xmacro.xarray.xbit_15_1.q) v(xh.xmacro.xarray.xbit_15_1.qb) v(xh.xmacro.xarray.xbit_15_2.q) v(xh.xmacro.xarray.xbit_15_2.qb) v(xh.xmacro.xarray.xbit_15_3.q) v(xh.xmacro.xarray.xbit_15_3.qb) v(xh.xmacro.xarray.xbit_15_4.q) v(xh.xmacro.xarray.xbit_15_4.qb) v(xh.xmacro.xarray.xbit_15_5.q) v(xh.xmacro.xarray.xbit_15_5.qb) v(xh.xmacro.xarray.xbit_15_6.q) v(xh.xmacro.xarray.xbit_15_6.qb) v(xh.xmacro.xarray.xbit_15_7.q) v(xh.xmacro.xarray.xbit_15_7.qb)
save v(xh.xmacro.xarray.xbit_15_8.q) v(xh.xmacro.xarray.xbit_15_8.qb) v(xh.xmacro.xarray.xbit_15_9.q) v(xh.xmacro.xarray.xbit_15_9.qb) v(xh.xmacro.xarray.xbit_15_10.q) v(xh.xmacro.xarray.xbit_15_10.qb) v(xh.xmacro.xarray.xbit_15_11.q) v(xh.xmacro.xarray.xbit_15_11.qb) v(xh.xmacro.xarray.xbit_15_12.q) v(xh.xmacro.xarray.xbit_15_12.qb) v(xh.xmacro.xarray.xbit_15_13.q) v(xh.xmacro.xarray.xbit_15_13.qb) v(xh.xmacro.xarray.xbit_15_14.q) v(xh.xmacro.xarray.xbit_15_14.qb) v(xh.xmacro.xarray.xbit_15_15.q) v(xh.xmacro.xarray.xbit_15_15.qb)
* every state is set while PWR_EN is low at the start, so the run starts from zero (uic); the
* operating point of the whole harness at the slow corner took longer than the transient
* no 0.25 ns step cap here, unlike the wakeup and powerup benches: over 5 us it costs a fifth more
* timepoints; the tight charge tolerance alone carried both typical seeds through the first
* power-up race but not typical seed 1 through the second (design notes, run time of the harness
* benches and the findings of the CI run of 2f69076)
stop when v(done) gt 0.6
tran 1n 8u uic
let last = length(time) - 1
let finish = time[last] * 1e9
echo "t_done_ns = $&finish"

* worst bitline split, for the post script
let split = abs(v(xh.xmacro.dl0) - v(xh.xmacro.dlb0))
let pair = abs(v(xh.xmacro.dl1) - v(xh.xmacro.dlb1))
let split = 0.5 * (split + pair - abs(split - pair))
let pair = abs(v(xh.xmacro.dl2) - v(xh.xmacro.dlb2))
let split = 0.5 * (split + pair - abs(split - pair))
let pair = abs(v(xh.xmacro.dl3) - v(xh.xmacro.dlb3))
let split = 0.5 * (split + pair - abs(split - pair))
let pair = abs(v(xh.xmacro.dl4) - v(xh.xmacro.dlb4))
let split = 0.5 * (split + pair - abs(split - pair))
let pair = abs(v(xh.xmacro.dl5) - v(xh.xmacro.dlb5))
let split = 0.5 * (split + pair - abs(split - pair))
let pair = abs(v(xh.xmacro.dl6) - v(xh.xmacro.dlb6))
let split = 0.5 * (split + pair - abs(split - pair))
let pair = abs(v(xh.xmacro.dl7) - v(xh.xmacro.dlb7))
let split = 0.5 * (split + pair - abs(split - pair))
wrdata macro_waves.txt split v(xh.xmacro.sae) v(rdy) v(pwr_en)

* cell states at the end, for the post script
echo "" > cells.txt
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = xh.xmacro.xarray.xbit_$&row
    set cell = {$left}_$&column
    let state = v({$cell}.q)[last] - v({$cell}.qb)[last]
    echo "$&row $&column $&state" >> cells.txt
    let column = column + 1
  end
  let row = row + 1
end
.endc
.end
