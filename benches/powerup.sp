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
save v(xh.xmacro.xarray.xbit_0_0_q) v(xh.xmacro.xarray.xbit_0_0_qb) v(xh.xmacro.xarray.xbit_0_1_q) v(xh.xmacro.xarray.xbit_0_1_qb) v(xh.xmacro.xarray.xbit_0_2_q) v(xh.xmacro.xarray.xbit_0_2_qb) v(xh.xmacro.xarray.xbit_0_3_q) v(xh.xmacro.xarray.xbit_0_3_qb) v(xh.xmacro.xarray.xbit_0_4_q) v(xh.xmacro.xarray.xbit_0_4_qb) v(xh.xmacro.xarray.xbit_0_5_q) v(xh.xmacro.xarray.xbit_0_5_qb) v(xh.xmacro.xarray.xbit_0_6_q) v(xh.xmacro.xarray.xbit_0_6_qb) v(xh.xmacro.xarray.xbit_0_7_q) v(xh.xmacro.xarray.xbit_0_7_qb)
save v(xh.xmacro.xarray.xbit_0_8_q) v(xh.xmacro.xarray.xbit_0_8_qb) v(xh.xmacro.xarray.xbit_0_9_q) v(xh.xmacro.xarray.xbit_0_9_qb) v(xh.xmacro.xarray.xbit_0_10_q) v(xh.xmacro.xarray.xbit_0_10_qb) v(xh.xmacro.xarray.xbit_0_11_q) v(xh.xmacro.xarray.xbit_0_11_qb) v(xh.xmacro.xarray.xbit_0_12_q) v(xh.xmacro.xarray.xbit_0_12_qb) v(xh.xmacro.xarray.xbit_0_13_q) v(xh.xmacro.xarray.xbit_0_13_qb) v(xh.xmacro.xarray.xbit_0_14_q) v(xh.xmacro.xarray.xbit_0_14_qb) v(xh.xmacro.xarray.xbit_0_15_q) v(xh.xmacro.xarray.xbit_0_15_qb)
save v(xh.xmacro.xarray.xbit_1_0_q) v(xh.xmacro.xarray.xbit_1_0_qb) v(xh.xmacro.xarray.xbit_1_1_q) v(xh.xmacro.xarray.xbit_1_1_qb) v(xh.xmacro.xarray.xbit_1_2_q) v(xh.xmacro.xarray.xbit_1_2_qb) v(xh.xmacro.xarray.xbit_1_3_q) v(xh.xmacro.xarray.xbit_1_3_qb) v(xh.xmacro.xarray.xbit_1_4_q) v(xh.xmacro.xarray.xbit_1_4_qb) v(xh.xmacro.xarray.xbit_1_5_q) v(xh.xmacro.xarray.xbit_1_5_qb) v(xh.xmacro.xarray.xbit_1_6_q) v(xh.xmacro.xarray.xbit_1_6_qb) v(xh.xmacro.xarray.xbit_1_7_q) v(xh.xmacro.xarray.xbit_1_7_qb)
save v(xh.xmacro.xarray.xbit_1_8_q) v(xh.xmacro.xarray.xbit_1_8_qb) v(xh.xmacro.xarray.xbit_1_9_q) v(xh.xmacro.xarray.xbit_1_9_qb) v(xh.xmacro.xarray.xbit_1_10_q) v(xh.xmacro.xarray.xbit_1_10_qb) v(xh.xmacro.xarray.xbit_1_11_q) v(xh.xmacro.xarray.xbit_1_11_qb) v(xh.xmacro.xarray.xbit_1_12_q) v(xh.xmacro.xarray.xbit_1_12_qb) v(xh.xmacro.xarray.xbit_1_13_q) v(xh.xmacro.xarray.xbit_1_13_qb) v(xh.xmacro.xarray.xbit_1_14_q) v(xh.xmacro.xarray.xbit_1_14_qb) v(xh.xmacro.xarray.xbit_1_15_q) v(xh.xmacro.xarray.xbit_1_15_qb)
save v(xh.xmacro.xarray.xbit_2_0_q) v(xh.xmacro.xarray.xbit_2_0_qb) v(xh.xmacro.xarray.xbit_2_1_q) v(xh.xmacro.xarray.xbit_2_1_qb) v(xh.xmacro.xarray.xbit_2_2_q) v(xh.xmacro.xarray.xbit_2_2_qb) v(xh.xmacro.xarray.xbit_2_3_q) v(xh.xmacro.xarray.xbit_2_3_qb) v(xh.xmacro.xarray.xbit_2_4_q) v(xh.xmacro.xarray.xbit_2_4_qb) v(xh.xmacro.xarray.xbit_2_5_q) v(xh.xmacro.xarray.xbit_2_5_qb) v(xh.xmacro.xarray.xbit_2_6_q) v(xh.xmacro.xarray.xbit_2_6_qb) v(xh.xmacro.xarray.xbit_2_7_q) v(xh.xmacro.xarray.xbit_2_7_qb)
save v(xh.xmacro.xarray.xbit_2_8_q) v(xh.xmacro.xarray.xbit_2_8_qb) v(xh.xmacro.xarray.xbit_2_9_q) v(xh.xmacro.xarray.xbit_2_9_qb) v(xh.xmacro.xarray.xbit_2_10_q) v(xh.xmacro.xarray.xbit_2_10_qb) v(xh.xmacro.xarray.xbit_2_11_q) v(xh.xmacro.xarray.xbit_2_11_qb) v(xh.xmacro.xarray.xbit_2_12_q) v(xh.xmacro.xarray.xbit_2_12_qb) v(xh.xmacro.xarray.xbit_2_13_q) v(xh.xmacro.xarray.xbit_2_13_qb) v(xh.xmacro.xarray.xbit_2_14_q) v(xh.xmacro.xarray.xbit_2_14_qb) v(xh.xmacro.xarray.xbit_2_15_q) v(xh.xmacro.xarray.xbit_2_15_qb)
save v(xh.xmacro.xarray.xbit_3_0_q) v(xh.xmacro.xarray.xbit_3_0_qb) v(xh.xmacro.xarray.xbit_3_1_q) v(xh.xmacro.xarray.xbit_3_1_qb) v(xh.xmacro.xarray.xbit_3_2_q) v(xh.xmacro.xarray.xbit_3_2_qb) v(xh.xmacro.xarray.xbit_3_3_q) v(xh.xmacro.xarray.xbit_3_3_qb) v(xh.xmacro.xarray.xbit_3_4_q) v(xh.xmacro.xarray.xbit_3_4_qb) v(xh.xmacro.xarray.xbit_3_5_q) v(xh.xmacro.xarray.xbit_3_5_qb) v(xh.xmacro.xarray.xbit_3_6_q) v(xh.xmacro.xarray.xbit_3_6_qb) v(xh.xmacro.xarray.xbit_3_7_q) v(xh.xmacro.xarray.xbit_3_7_qb)
save v(xh.xmacro.xarray.xbit_3_8_q) v(xh.xmacro.xarray.xbit_3_8_qb) v(xh.xmacro.xarray.xbit_3_9_q) v(xh.xmacro.xarray.xbit_3_9_qb) v(xh.xmacro.xarray.xbit_3_10_q) v(xh.xmacro.xarray.xbit_3_10_qb) v(xh.xmacro.xarray.xbit_3_11_q) v(xh.xmacro.xarray.xbit_3_11_qb) v(xh.xmacro.xarray.xbit_3_12_q) v(xh.xmacro.xarray.xbit_3_12_qb) v(xh.xmacro.xarray.xbit_3_13_q) v(xh.xmacro.xarray.xbit_3_13_qb) v(xh.xmacro.xarray.xbit_3_14_q) v(xh.xmacro.xarray.xbit_3_14_qb) v(xh.xmacro.xarray.xbit_3_15_q) v(xh.xmacro.xarray.xbit_3_15_qb)
save v(xh.xmacro.xarray.xbit_4_0_q) v(xh.xmacro.xarray.xbit_4_0_qb) v(xh.xmacro.xarray.xbit_4_1_q) v(xh.xmacro.xarray.xbit_4_1_qb) v(xh.xmacro.xarray.xbit_4_2_q) v(xh.xmacro.xarray.xbit_4_2_qb) v(xh.xmacro.xarray.xbit_4_3_q) v(xh.xmacro.xarray.xbit_4_3_qb) v(xh.xmacro.xarray.xbit_4_4_q) v(xh.xmacro.xarray.xbit_4_4_qb) v(xh.xmacro.xarray.xbit_4_5_q) v(xh.xmacro.xarray.xbit_4_5_qb) v(xh.xmacro.xarray.xbit_4_6_q) v(xh.xmacro.xarray.xbit_4_6_qb) v(xh.xmacro.xarray.xbit_4_7_q) v(xh.xmacro.xarray.xbit_4_7_qb)
save v(xh.xmacro.xarray.xbit_4_8_q) v(xh.xmacro.xarray.xbit_4_8_qb) v(xh.xmacro.xarray.xbit_4_9_q) v(xh.xmacro.xarray.xbit_4_9_qb) v(xh.xmacro.xarray.xbit_4_10_q) v(xh.xmacro.xarray.xbit_4_10_qb) v(xh.xmacro.xarray.xbit_4_11_q) v(xh.xmacro.xarray.xbit_4_11_qb) v(xh.xmacro.xarray.xbit_4_12_q) v(xh.xmacro.xarray.xbit_4_12_qb) v(xh.xmacro.xarray.xbit_4_13_q) v(xh.xmacro.xarray.xbit_4_13_qb) v(xh.xmacro.xarray.xbit_4_14_q) v(xh.xmacro.xarray.xbit_4_14_qb) v(xh.xmacro.xarray.xbit_4_15_q) v(xh.xmacro.xarray.xbit_4_15_qb)
save v(xh.xmacro.xarray.xbit_5_0_q) v(xh.xmacro.xarray.xbit_5_0_qb) v(xh.xmacro.xarray.xbit_5_1_q) v(xh.xmacro.xarray.xbit_5_1_qb) v(xh.xmacro.xarray.xbit_5_2_q) v(xh.xmacro.xarray.xbit_5_2_qb) v(xh.xmacro.xarray.xbit_5_3_q) v(xh.xmacro.xarray.xbit_5_3_qb) v(xh.xmacro.xarray.xbit_5_4_q) v(xh.xmacro.xarray.xbit_5_4_qb) v(xh.xmacro.xarray.xbit_5_5_q) v(xh.xmacro.xarray.xbit_5_5_qb) v(xh.xmacro.xarray.xbit_5_6_q) v(xh.xmacro.xarray.xbit_5_6_qb) v(xh.xmacro.xarray.xbit_5_7_q) v(xh.xmacro.xarray.xbit_5_7_qb)
save v(xh.xmacro.xarray.xbit_5_8_q) v(xh.xmacro.xarray.xbit_5_8_qb) v(xh.xmacro.xarray.xbit_5_9_q) v(xh.xmacro.xarray.xbit_5_9_qb) v(xh.xmacro.xarray.xbit_5_10_q) v(xh.xmacro.xarray.xbit_5_10_qb) v(xh.xmacro.xarray.xbit_5_11_q) v(xh.xmacro.xarray.xbit_5_11_qb) v(xh.xmacro.xarray.xbit_5_12_q) v(xh.xmacro.xarray.xbit_5_12_qb) v(xh.xmacro.xarray.xbit_5_13_q) v(xh.xmacro.xarray.xbit_5_13_qb) v(xh.xmacro.xarray.xbit_5_14_q) v(xh.xmacro.xarray.xbit_5_14_qb) v(xh.xmacro.xarray.xbit_5_15_q) v(xh.xmacro.xarray.xbit_5_15_qb)
save v(xh.xmacro.xarray.xbit_6_0_q) v(xh.xmacro.xarray.xbit_6_0_qb) v(xh.xmacro.xarray.xbit_6_1_q) v(xh.xmacro.xarray.xbit_6_1_qb) v(xh.xmacro.xarray.xbit_6_2_q) v(xh.xmacro.xarray.xbit_6_2_qb) v(xh.xmacro.xarray.xbit_6_3_q) v(xh.xmacro.xarray.xbit_6_3_qb) v(xh.xmacro.xarray.xbit_6_4_q) v(xh.xmacro.xarray.xbit_6_4_qb) v(xh.xmacro.xarray.xbit_6_5_q) v(xh.xmacro.xarray.xbit_6_5_qb) v(xh.xmacro.xarray.xbit_6_6_q) v(xh.xmacro.xarray.xbit_6_6_qb) v(xh.xmacro.xarray.xbit_6_7_q) v(xh.xmacro.xarray.xbit_6_7_qb)
save v(xh.xmacro.xarray.xbit_6_8_q) v(xh.xmacro.xarray.xbit_6_8_qb) v(xh.xmacro.xarray.xbit_6_9_q) v(xh.xmacro.xarray.xbit_6_9_qb) v(xh.xmacro.xarray.xbit_6_10_q) v(xh.xmacro.xarray.xbit_6_10_qb) v(xh.xmacro.xarray.xbit_6_11_q) v(xh.xmacro.xarray.xbit_6_11_qb) v(xh.xmacro.xarray.xbit_6_12_q) v(xh.xmacro.xarray.xbit_6_12_qb) v(xh.xmacro.xarray.xbit_6_13_q) v(xh.xmacro.xarray.xbit_6_13_qb) v(xh.xmacro.xarray.xbit_6_14_q) v(xh.xmacro.xarray.xbit_6_14_qb) v(xh.xmacro.xarray.xbit_6_15_q) v(xh.xmacro.xarray.xbit_6_15_qb)
save v(xh.xmacro.xarray.xbit_7_0_q) v(xh.xmacro.xarray.xbit_7_0_qb) v(xh.xmacro.xarray.xbit_7_1_q) v(xh.xmacro.xarray.xbit_7_1_qb) v(xh.xmacro.xarray.xbit_7_2_q) v(xh.xmacro.xarray.xbit_7_2_qb) v(xh.xmacro.xarray.xbit_7_3_q) v(xh.xmacro.xarray.xbit_7_3_qb) v(xh.xmacro.xarray.xbit_7_4_q) v(xh.xmacro.xarray.xbit_7_4_qb) v(xh.xmacro.xarray.xbit_7_5_q) v(xh.xmacro.xarray.xbit_7_5_qb) v(xh.xmacro.xarray.xbit_7_6_q) v(xh.xmacro.xarray.xbit_7_6_qb) v(xh.xmacro.xarray.xbit_7_7_q) v(xh.xmacro.xarray.xbit_7_7_qb)
save v(xh.xmacro.xarray.xbit_7_8_q) v(xh.xmacro.xarray.xbit_7_8_qb) v(xh.xmacro.xarray.xbit_7_9_q) v(xh.xmacro.xarray.xbit_7_9_qb) v(xh.xmacro.xarray.xbit_7_10_q) v(xh.xmacro.xarray.xbit_7_10_qb) v(xh.xmacro.xarray.xbit_7_11_q) v(xh.xmacro.xarray.xbit_7_11_qb) v(xh.xmacro.xarray.xbit_7_12_q) v(xh.xmacro.xarray.xbit_7_12_qb) v(xh.xmacro.xarray.xbit_7_13_q) v(xh.xmacro.xarray.xbit_7_13_qb) v(xh.xmacro.xarray.xbit_7_14_q) v(xh.xmacro.xarray.xbit_7_14_qb) v(xh.xmacro.xarray.xbit_7_15_q) v(xh.xmacro.xarray.xbit_7_15_qb)
save v(xh.xmacro.xarray.xbit_8_0_q) v(xh.xmacro.xarray.xbit_8_0_qb) v(xh.xmacro.xarray.xbit_8_1_q) v(xh.xmacro.xarray.xbit_8_1_qb) v(xh.xmacro.xarray.xbit_8_2_q) v(xh.xmacro.xarray.xbit_8_2_qb) v(xh.xmacro.xarray.xbit_8_3_q) v(xh.xmacro.xarray.xbit_8_3_qb) v(xh.xmacro.xarray.xbit_8_4_q) v(xh.xmacro.xarray.xbit_8_4_qb) v(xh.xmacro.xarray.xbit_8_5_q) v(xh.xmacro.xarray.xbit_8_5_qb) v(xh.xmacro.xarray.xbit_8_6_q) v(xh.xmacro.xarray.xbit_8_6_qb) v(xh.xmacro.xarray.xbit_8_7_q) v(xh.xmacro.xarray.xbit_8_7_qb)
save v(xh.xmacro.xarray.xbit_8_8_q) v(xh.xmacro.xarray.xbit_8_8_qb) v(xh.xmacro.xarray.xbit_8_9_q) v(xh.xmacro.xarray.xbit_8_9_qb) v(xh.xmacro.xarray.xbit_8_10_q) v(xh.xmacro.xarray.xbit_8_10_qb) v(xh.xmacro.xarray.xbit_8_11_q) v(xh.xmacro.xarray.xbit_8_11_qb) v(xh.xmacro.xarray.xbit_8_12_q) v(xh.xmacro.xarray.xbit_8_12_qb) v(xh.xmacro.xarray.xbit_8_13_q) v(xh.xmacro.xarray.xbit_8_13_qb) v(xh.xmacro.xarray.xbit_8_14_q) v(xh.xmacro.xarray.xbit_8_14_qb) v(xh.xmacro.xarray.xbit_8_15_q) v(xh.xmacro.xarray.xbit_8_15_qb)
save v(xh.xmacro.xarray.xbit_9_0_q) v(xh.xmacro.xarray.xbit_9_0_qb) v(xh.xmacro.xarray.xbit_9_1_q) v(xh.xmacro.xarray.xbit_9_1_qb) v(xh.xmacro.xarray.xbit_9_2_q) v(xh.xmacro.xarray.xbit_9_2_qb) v(xh.xmacro.xarray.xbit_9_3_q) v(xh.xmacro.xarray.xbit_9_3_qb) v(xh.xmacro.xarray.xbit_9_4_q) v(xh.xmacro.xarray.xbit_9_4_qb) v(xh.xmacro.xarray.xbit_9_5_q) v(xh.xmacro.xarray.xbit_9_5_qb) v(xh.xmacro.xarray.xbit_9_6_q) v(xh.xmacro.xarray.xbit_9_6_qb) v(xh.xmacro.xarray.xbit_9_7_q) v(xh.xmacro.xarray.xbit_9_7_qb)
save v(xh.xmacro.xarray.xbit_9_8_q) v(xh.xmacro.xarray.xbit_9_8_qb) v(xh.xmacro.xarray.xbit_9_9_q) v(xh.xmacro.xarray.xbit_9_9_qb) v(xh.xmacro.xarray.xbit_9_10_q) v(xh.xmacro.xarray.xbit_9_10_qb) v(xh.xmacro.xarray.xbit_9_11_q) v(xh.xmacro.xarray.xbit_9_11_qb) v(xh.xmacro.xarray.xbit_9_12_q) v(xh.xmacro.xarray.xbit_9_12_qb) v(xh.xmacro.xarray.xbit_9_13_q) v(xh.xmacro.xarray.xbit_9_13_qb) v(xh.xmacro.xarray.xbit_9_14_q) v(xh.xmacro.xarray.xbit_9_14_qb) v(xh.xmacro.xarray.xbit_9_15_q) v(xh.xmacro.xarray.xbit_9_15_qb)
save v(xh.xmacro.xarray.xbit_10_0_q) v(xh.xmacro.xarray.xbit_10_0_qb) v(xh.xmacro.xarray.xbit_10_1_q) v(xh.xmacro.xarray.xbit_10_1_qb) v(xh.xmacro.xarray.xbit_10_2_q) v(xh.xmacro.xarray.xbit_10_2_qb) v(xh.xmacro.xarray.xbit_10_3_q) v(xh.xmacro.xarray.xbit_10_3_qb) v(xh.xmacro.xarray.xbit_10_4_q) v(xh.xmacro.xarray.xbit_10_4_qb) v(xh.xmacro.xarray.xbit_10_5_q) v(xh.xmacro.xarray.xbit_10_5_qb) v(xh.xmacro.xarray.xbit_10_6_q) v(xh.xmacro.xarray.xbit_10_6_qb) v(xh.xmacro.xarray.xbit_10_7_q) v(xh.xmacro.xarray.xbit_10_7_qb)
save v(xh.xmacro.xarray.xbit_10_8_q) v(xh.xmacro.xarray.xbit_10_8_qb) v(xh.xmacro.xarray.xbit_10_9_q) v(xh.xmacro.xarray.xbit_10_9_qb) v(xh.xmacro.xarray.xbit_10_10_q) v(xh.xmacro.xarray.xbit_10_10_qb) v(xh.xmacro.xarray.xbit_10_11_q) v(xh.xmacro.xarray.xbit_10_11_qb) v(xh.xmacro.xarray.xbit_10_12_q) v(xh.xmacro.xarray.xbit_10_12_qb) v(xh.xmacro.xarray.xbit_10_13_q) v(xh.xmacro.xarray.xbit_10_13_qb) v(xh.xmacro.xarray.xbit_10_14_q) v(xh.xmacro.xarray.xbit_10_14_qb) v(xh.xmacro.xarray.xbit_10_15_q) v(xh.xmacro.xarray.xbit_10_15_qb)
save v(xh.xmacro.xarray.xbit_11_0_q) v(xh.xmacro.xarray.xbit_11_0_qb) v(xh.xmacro.xarray.xbit_11_1_q) v(xh.xmacro.xarray.xbit_11_1_qb) v(xh.xmacro.xarray.xbit_11_2_q) v(xh.xmacro.xarray.xbit_11_2_qb) v(xh.xmacro.xarray.xbit_11_3_q) v(xh.xmacro.xarray.xbit_11_3_qb) v(xh.xmacro.xarray.xbit_11_4_q) v(xh.xmacro.xarray.xbit_11_4_qb) v(xh.xmacro.xarray.xbit_11_5_q) v(xh.xmacro.xarray.xbit_11_5_qb) v(xh.xmacro.xarray.xbit_11_6_q) v(xh.xmacro.xarray.xbit_11_6_qb) v(xh.xmacro.xarray.xbit_11_7_q) v(xh.xmacro.xarray.xbit_11_7_qb)
save v(xh.xmacro.xarray.xbit_11_8_q) v(xh.xmacro.xarray.xbit_11_8_qb) v(xh.xmacro.xarray.xbit_11_9_q) v(xh.xmacro.xarray.xbit_11_9_qb) v(xh.xmacro.xarray.xbit_11_10_q) v(xh.xmacro.xarray.xbit_11_10_qb) v(xh.xmacro.xarray.xbit_11_11_q) v(xh.xmacro.xarray.xbit_11_11_qb) v(xh.xmacro.xarray.xbit_11_12_q) v(xh.xmacro.xarray.xbit_11_12_qb) v(xh.xmacro.xarray.xbit_11_13_q) v(xh.xmacro.xarray.xbit_11_13_qb) v(xh.xmacro.xarray.xbit_11_14_q) v(xh.xmacro.xarray.xbit_11_14_qb) v(xh.xmacro.xarray.xbit_11_15_q) v(xh.xmacro.xarray.xbit_11_15_qb)
save v(xh.xmacro.xarray.xbit_12_0_q) v(xh.xmacro.xarray.xbit_12_0_qb) v(xh.xmacro.xarray.xbit_12_1_q) v(xh.xmacro.xarray.xbit_12_1_qb) v(xh.xmacro.xarray.xbit_12_2_q) v(xh.xmacro.xarray.xbit_12_2_qb) v(xh.xmacro.xarray.xbit_12_3_q) v(xh.xmacro.xarray.xbit_12_3_qb) v(xh.xmacro.xarray.xbit_12_4_q) v(xh.xmacro.xarray.xbit_12_4_qb) v(xh.xmacro.xarray.xbit_12_5_q) v(xh.xmacro.xarray.xbit_12_5_qb) v(xh.xmacro.xarray.xbit_12_6_q) v(xh.xmacro.xarray.xbit_12_6_qb) v(xh.xmacro.xarray.xbit_12_7_q) v(xh.xmacro.xarray.xbit_12_7_qb)
save v(xh.xmacro.xarray.xbit_12_8_q) v(xh.xmacro.xarray.xbit_12_8_qb) v(xh.xmacro.xarray.xbit_12_9_q) v(xh.xmacro.xarray.xbit_12_9_qb) v(xh.xmacro.xarray.xbit_12_10_q) v(xh.xmacro.xarray.xbit_12_10_qb) v(xh.xmacro.xarray.xbit_12_11_q) v(xh.xmacro.xarray.xbit_12_11_qb) v(xh.xmacro.xarray.xbit_12_12_q) v(xh.xmacro.xarray.xbit_12_12_qb) v(xh.xmacro.xarray.xbit_12_13_q) v(xh.xmacro.xarray.xbit_12_13_qb) v(xh.xmacro.xarray.xbit_12_14_q) v(xh.xmacro.xarray.xbit_12_14_qb) v(xh.xmacro.xarray.xbit_12_15_q) v(xh.xmacro.xarray.xbit_12_15_qb)
save v(xh.xmacro.xarray.xbit_13_0_q) v(xh.xmacro.xarray.xbit_13_0_qb) v(xh.xmacro.xarray.xbit_13_1_q) v(xh.xmacro.xarray.xbit_13_1_qb) v(xh.xmacro.xarray.xbit_13_2_q) v(xh.xmacro.xarray.xbit_13_2_qb) v(xh.xmacro.xarray.xbit_13_3_q) v(xh.xmacro.xarray.xbit_13_3_qb) v(xh.xmacro.xarray.xbit_13_4_q) v(xh.xmacro.xarray.xbit_13_4_qb) v(xh.xmacro.xarray.xbit_13_5_q) v(xh.xmacro.xarray.xbit_13_5_qb) v(xh.xmacro.xarray.xbit_13_6_q) v(xh.xmacro.xarray.xbit_13_6_qb) v(xh.xmacro.xarray.xbit_13_7_q) v(xh.xmacro.xarray.xbit_13_7_qb)
save v(xh.xmacro.xarray.xbit_13_8_q) v(xh.xmacro.xarray.xbit_13_8_qb) v(xh.xmacro.xarray.xbit_13_9_q) v(xh.xmacro.xarray.xbit_13_9_qb) v(xh.xmacro.xarray.xbit_13_10_q) v(xh.xmacro.xarray.xbit_13_10_qb) v(xh.xmacro.xarray.xbit_13_11_q) v(xh.xmacro.xarray.xbit_13_11_qb) v(xh.xmacro.xarray.xbit_13_12_q) v(xh.xmacro.xarray.xbit_13_12_qb) v(xh.xmacro.xarray.xbit_13_13_q) v(xh.xmacro.xarray.xbit_13_13_qb) v(xh.xmacro.xarray.xbit_13_14_q) v(xh.xmacro.xarray.xbit_13_14_qb) v(xh.xmacro.xarray.xbit_13_15_q) v(xh.xmacro.xarray.xbit_13_15_qb)
save v(xh.xmacro.xarray.xbit_14_0_q) v(xh.xmacro.xarray.xbit_14_0_qb) v(xh.xmacro.xarray.xbit_14_1_q) v(xh.xmacro.xarray.xbit_14_1_qb) v(xh.xmacro.xarray.xbit_14_2_q) v(xh.xmacro.xarray.xbit_14_2_qb) v(xh.xmacro.xarray.xbit_14_3_q) v(xh.xmacro.xarray.xbit_14_3_qb) v(xh.xmacro.xarray.xbit_14_4_q) v(xh.xmacro.xarray.xbit_14_4_qb) v(xh.xmacro.xarray.xbit_14_5_q) v(xh.xmacro.xarray.xbit_14_5_qb) v(xh.xmacro.xarray.xbit_14_6_q) v(xh.xmacro.xarray.xbit_14_6_qb) v(xh.xmacro.xarray.xbit_14_7_q) v(xh.xmacro.xarray.xbit_14_7_qb)
save v(xh.xmacro.xarray.xbit_14_8_q) v(xh.xmacro.xarray.xbit_14_8_qb) v(xh.xmacro.xarray.xbit_14_9_q) v(xh.xmacro.xarray.xbit_14_9_qb) v(xh.xmacro.xarray.xbit_14_10_q) v(xh.xmacro.xarray.xbit_14_10_qb) v(xh.xmacro.xarray.xbit_14_11_q) v(xh.xmacro.xarray.xbit_14_11_qb) v(xh.xmacro.xarray.xbit_14_12_q) v(xh.xmacro.xarray.xbit_14_12_qb) v(xh.xmacro.xarray.xbit_14_13_q) v(xh.xmacro.xarray.xbit_14_13_qb) v(xh.xmacro.xarray.xbit_14_14_q) v(xh.xmacro.xarray.xbit_14_14_qb) v(xh.xmacro.xarray.xbit_14_15_q) v(xh.xmacro.xarray.xbit_14_15_qb)
save v(xh.xmacro.xarray.xbit_15_0_q) v(xh.xmacro.xarray.xbit_15_0_qb) v(xh.xmacro.xarray.xbit_15_1_q) v(xh.xmacro.xarray.xbit_15_1_qb) v(xh.xmacro.xarray.xbit_15_2_q) v(xh.xmacro.xarray.xbit_15_2_qb) v(xh.xmacro.xarray.xbit_15_3_q) v(xh.xmacro.xarray.xbit_15_3_qb) v(xh.xmacro.xarray.xbit_15_4_q) v(xh.xmacro.xarray.xbit_15_4_qb) v(xh.xmacro.xarray.xbit_15_5_q) v(xh.xmacro.xarray.xbit_15_5_qb) v(xh.xmacro.xarray.xbit_15_6_q) v(xh.xmacro.xarray.xbit_15_6_qb) v(xh.xmacro.xarray.xbit_15_7_q) v(xh.xmacro.xarray.xbit_15_7_qb)
save v(xh.xmacro.xarray.xbit_15_8_q) v(xh.xmacro.xarray.xbit_15_8_qb) v(xh.xmacro.xarray.xbit_15_9_q) v(xh.xmacro.xarray.xbit_15_9_qb) v(xh.xmacro.xarray.xbit_15_10_q) v(xh.xmacro.xarray.xbit_15_10_qb) v(xh.xmacro.xarray.xbit_15_11_q) v(xh.xmacro.xarray.xbit_15_11_qb) v(xh.xmacro.xarray.xbit_15_12_q) v(xh.xmacro.xarray.xbit_15_12_qb) v(xh.xmacro.xarray.xbit_15_13_q) v(xh.xmacro.xarray.xbit_15_13_qb) v(xh.xmacro.xarray.xbit_15_14_q) v(xh.xmacro.xarray.xbit_15_14_qb) v(xh.xmacro.xarray.xbit_15_15_q) v(xh.xmacro.xarray.xbit_15_15_qb)
stop when v(rdy) gt 0.8
tran 1n 1500n 0 0.25n uic
let last = length(time) - 1
let ready = time[last] * 1e9
let thermometer = v(therm)[last] * 1e3
echo "t_ready_point_ns = $&ready"
echo "therm_point_mv = $&thermometer"
echo "" > point.txt
.include $ROOT/benches/cell_split.inc
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = split_$&row
    set cell = {$left}_$&column
    let state = {$cell}[last]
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
.include $ROOT/benches/cell_split.inc
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = split_$&row
    set cell = {$left}_$&column
    let state = {$cell}[last]
    echo "$&row $&column $&state" >> enroll.txt
    let column = column + 1
  end
  let row = row + 1
end
.endc
.end
