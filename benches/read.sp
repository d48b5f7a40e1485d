gibkeysram read access and read power
* start awake with a checkerboard stored, write 55 to address 0 and aa to address 1, then read
* them in turn eight times so that every Q bit toggles on every read

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

.param first=40n stored=1

* the array starts powered with data in it, because a power-up race without mismatch is metastable
* and resolves every cell in one step, which stops the transient; the run starts from these values
* (uic) because the operating point with them fails at the slow corner
.include $ROOT/benches/stored_macro.ic
.ic v(xh.xmacro.vdda)={vdd} v(xh.xmacro.xheader.gate)=0
.ic v(xh.xmacro.xheader.ready)={vdd} v(xh.xmacro.xheader.ready_b)=0

vdd vdd 0 {vdd}
vmeter vdd vdd_macro 0
vclock clock_source 0 pulse(0 {vdd} {first} 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd_macro 0 gibkeysram_harness

* inputs change 5 ns after a rising edge, each through a kit buffer
vpwr spwr 0 {vdd}
vce sce 0 pwl(0 0 {first+5n} 0 {first+5.1n} {vdd} {first+205n} {vdd} {first+205.1n} 0)
vwe swe 0 pwl(0 0 {first+5n} 0 {first+5.1n} {vdd} {first+45n} {vdd} {first+45.1n} 0)
vaddr saddr 0 pulse(0 {vdd} {first+25n} 100p 100p 19.9n 40n)
vdeven sdeven 0 pwl(0 0 {first+5n} 0 {first+5.1n} {vdd} {first+25n} {vdd} {first+25.1n} 0)
vdodd sdodd 0 pwl(0 0 {first+25n} 0 {first+25.1n} {vdd} {first+45n} {vdd} {first+45.1n} 0)
vlow slow 0 0
xdrive spwr sce swe saddr slow slow slow slow sdeven sdodd sdeven sdodd sdeven sdodd sdeven sdodd
+ pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 gibkeysram_drivers

.option method=gear

.control
save v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vmeter) v(xh.xmacro.sae) v(xh.xmacro.dl0) v(xh.xmacro.dlb0) v(xh.xmacro.dl1) v(xh.xmacro.dlb1) v(xh.xmacro.dl2) v(xh.xmacro.dlb2) v(xh.xmacro.dl3) v(xh.xmacro.dlb3) v(xh.xmacro.dl4) v(xh.xmacro.dlb4) v(xh.xmacro.dl5) v(xh.xmacro.dlb5) v(xh.xmacro.dl6) v(xh.xmacro.dlb6) v(xh.xmacro.dl7) v(xh.xmacro.dlb7)
tran 500p 280n uic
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
let supply = i(vmeter)
wrdata read_waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) split v(xh.xmacro.sae) supply
.endc
.end
