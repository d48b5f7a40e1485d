gibkeysram power-up response against the enrollment
* one mismatch draw, powered up first at the row's temperature and supply, then at the enrollment
* point (25 C, 1.2 V); each power-up runs from a cleared array with the clock running until RDY

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness

* PWR_EN rises at 20 ns, once the header's gate is up from the zero start; no access
vpwr spwr 0 pwl(0 0 20n 0 20.1n {vdd})
vlow slow 0 0
xpwr_endrive pwr_en spwr vdd 0 sg13g2_buf_2
xcedrive ce slow vdd 0 sg13g2_buf_2
xwedrive we slow vdd 0 sg13g2_buf_2
xa0drive a0 slow vdd 0 sg13g2_buf_2
xa1drive a1 slow vdd 0 sg13g2_buf_2
xa2drive a2 slow vdd 0 sg13g2_buf_2
xa3drive a3 slow vdd 0 sg13g2_buf_2
xa4drive a4 slow vdd 0 sg13g2_buf_2
xd0drive d0 slow vdd 0 sg13g2_buf_2
xd1drive d1 slow vdd 0 sg13g2_buf_2
xd2drive d2 slow vdd 0 sg13g2_buf_2
xd3drive d3 slow vdd 0 sg13g2_buf_2
xd4drive d4 slow vdd 0 sg13g2_buf_2
xd5drive d5 slow vdd 0 sg13g2_buf_2
xd6drive d6 slow vdd 0 sg13g2_buf_2
xd7drive d7 slow vdd 0 sg13g2_buf_2

* thermometer: a diode-connected device on 1 uA shows which temperature each run had
itherm vdd therm 1u
xtherm therm therm 0 0 sg13_lv_nmos w=1u l=1u

.option method=trap chgtol=1e-16
* both runs start from zero (uic): every state is set while PWR_EN is low, and the operating
* point of the harness failed at several corners

.control
save v(rdy) v(therm)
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
stop when v(rdy) gt 0.8
tran 1n 1500n 0 0.25n uic
let last = length(time) - 1
let ready = time[last] * 1e9
let thermometer = v(therm)[last] * 1e3
echo "t_ready_point_ns = $&ready"
echo "therm_point_mv = $&thermometer"
echo "" > point.txt
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = xh.xmacro.xarray.xbit_$&row
    set cell = {$left}_$&column
    let state = v({$cell}.q)[last] - v({$cell}.qb)[last]
    echo "$&row $&column $&state" >> point.txt
    let column = column + 1
  end
  let row = row + 1
end

alterparam vdd = 1.2
reset
option temp = 25
stop when v(rdy) gt 0.8
tran 1n 1500n 0 0.25n uic
let last = length(time) - 1
let ready = time[last] * 1e9
let thermometer = v(therm)[last] * 1e3
echo "t_ready_enroll_ns = $&ready"
echo "therm_enroll_mv = $&thermometer"
echo "" > enroll.txt
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = xh.xmacro.xarray.xbit_$&row
    set cell = {$left}_$&column
    let state = v({$cell}.q)[last] - v({$cell}.qb)[last]
    echo "$&row $&column $&state" >> enroll.txt
    let column = column + 1
  end
  let row = row + 1
end
.endc
.end
