gibkeysram clock to Q
* start awake with the checkerboard stored and read addresses 0 and 1 in turn, so that every Q bit
* toggles on every read; CLK is taken at the macro pin and Q at the harness's output load

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

.param first=40n stored=1

* powered and ready from the start, as in the read bench
.include $ROOT/benches/stored_macro.ic
.ic v(xh.xmacro.vdda)={vdd} v(xh.xmacro.xheader.gate)=0
.ic v(xh.xmacro.xheader.ready)={vdd} v(xh.xmacro.xheader.ready_b)=0

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {first} 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness

* reads from the second rising edge on; A0 changes 5 ns after each rising edge
vpwr spwr 0 {vdd}
vce sce 0 pwl(0 0 {first+5n} 0 {first+5.1n} {vdd})
vaddr saddr 0 pulse(0 {vdd} {first+25n} 100p 100p 19.9n 40n)
vlow slow 0 0
xpwr_endrive pwr_en spwr vdd 0 sg13g2_buf_2
xcedrive ce sce vdd 0 sg13g2_buf_2
xwedrive we slow vdd 0 sg13g2_buf_2
xa0drive a0 saddr vdd 0 sg13g2_buf_2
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

.option method=gear

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
tran 500p 185n uic
wrdata timing_read_waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
.endc
.end
