gibkeysram wake-up bench
* the harness from reset to the first power-up: PWR_EN from the sequencer to a settled,
* precharged array

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/harness_digital.spice

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness
xd clk rdy q0 q1 q2 q3 q4 q5 q6 q7 pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done vdd 0 gibkeysram_harness_digital

.option method=trap xtrtol=7 chgtol=1e-16
.csparam supply={vdd}

.control
save v(pwr_en) v(rdy) v(xh.xmacro.vdda) v(xh.xmacro.xheader.gate) v(xh.xmacro.xheader.step_done) v(xh.xmacro.xheader.vok)
save v(xh.xmacro.bl0) v(xh.xmacro.blb0) v(xh.xmacro.bl1) v(xh.xmacro.blb1) v(xh.xmacro.bl2) v(xh.xmacro.blb2) v(xh.xmacro.bl3) v(xh.xmacro.blb3) v(xh.xmacro.bl4) v(xh.xmacro.blb4) v(xh.xmacro.bl5) v(xh.xmacro.blb5) v(xh.xmacro.bl6) v(xh.xmacro.blb6) v(xh.xmacro.bl7) v(xh.xmacro.blb7) v(xh.xmacro.bl8) v(xh.xmacro.blb8) v(xh.xmacro.bl9) v(xh.xmacro.blb9) v(xh.xmacro.bl10) v(xh.xmacro.blb10) v(xh.xmacro.bl11) v(xh.xmacro.blb11) v(xh.xmacro.bl12) v(xh.xmacro.blb12) v(xh.xmacro.bl13) v(xh.xmacro.blb13) v(xh.xmacro.bl14) v(xh.xmacro.blb14) v(xh.xmacro.bl15) v(xh.xmacro.blb15)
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
* every state is set while PWR_EN is low at the start, so the run starts from zero (uic); an
* operating point of the whole harness at the slow corner took longer than the transient
* the run stops three clock periods after RDY rises, which leaves a CLK low phase for the
* precharge with two to spare; a RDY that never rises leaves the run at 1.5 us, past the limit
stop when v(rdy) gt 0.8
tran 1n 1.5u 0 0.25n uic
let finish = time[length(time) - 1]
if finish lt 1.49e-6
  let until = finish + 60e-9
  delete all
  stop when time gt $&until
  resume
end

let half = supply / 2
let level98 = 0.98 * supply
let level90 = 0.9 * supply

* smallest cell split and lowest bitline
let split_min = abs(v(xh.xmacro.xarray.xbit_0_0.q) - v(xh.xmacro.xarray.xbit_0_0.qb))
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = xh.xmacro.xarray.xbit_$&row
    set cell = {$left}_$&column
    let split = abs(v({$cell}.q) - v({$cell}.qb))
    let split_min = 0.5 * (split + split_min - abs(split - split_min))
    let column = column + 1
  end
  let row = row + 1
end
let bitline_min = v(xh.xmacro.bl0)
let column = 0
while column lt 16
  set line = xh.xmacro.bl$&column
  let bitline_min = 0.5 * (bitline_min + v({$line}) - abs(bitline_min - v({$line})))
  set line = xh.xmacro.blb$&column
  let bitline_min = 0.5 * (bitline_min + v({$line}) - abs(bitline_min - v({$line})))
  let column = column + 1
end

* a failed measure keeps its old value, so each starts far out
let t_enable = 1
let t_step = 1
let t_vok = 1
let t_rdy = 1
let t_vdda = 1
let t_cells = 1
let t_bitlines = 1
meas tran t_enable when v(pwr_en)=$&half rise=1
meas tran t_step when v(xh.xmacro.xheader.step_done)=$&half rise=1
meas tran t_vok when v(xh.xmacro.xheader.vok)=$&half rise=1
meas tran t_rdy when v(rdy)=$&half rise=1
meas tran t_vdda when v(xh.xmacro.vdda)=$&level98 rise=1
meas tran t_cells when split_min=$&level90 rise=1
meas tran t_bitlines when bitline_min=$&level90 rise=1

let settled = 0.5 * (t_vdda + t_cells + abs(t_vdda - t_cells))
let last = 0.5 * (settled + t_rdy + abs(settled - t_rdy))
let last = 0.5 * (last + t_bitlines + abs(last - t_bitlines))
let t_wake_ns = (last - t_enable) * 1e9
let t_step_ns = (t_step - t_enable) * 1e9
let t_plateau_ns = (t_vok - t_step) * 1e9
let t_clamp_ns = (t_rdy - t_vok) * 1e9
let rdy_margin_ns = (t_rdy - settled) * 1e9
let t_vdda_ns = (t_vdda - t_enable) * 1e9
let t_cells_ns = (t_cells - t_enable) * 1e9
let t_bitlines_ns = (t_bitlines - t_enable) * 1e9

* rising edges of rdy
let high = v(rdy) gt half
let points = length(high)
let rising = high[1,points-1] gt high[0,points-2]
let rdy_edges = mean(rising) * length(rising)

echo "t_wake_ns = $&t_wake_ns"
echo "t_step_ns = $&t_step_ns"
echo "t_plateau_ns = $&t_plateau_ns"
echo "t_clamp_ns = $&t_clamp_ns"
echo "rdy_margin_ns = $&rdy_margin_ns"
echo "t_vdda_ns = $&t_vdda_ns"
echo "t_cells_ns = $&t_cells_ns"
echo "t_bitlines_ns = $&t_bitlines_ns"
echo "rdy_edges = $&rdy_edges"
.endc
.end
