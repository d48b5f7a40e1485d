gibkeysram sleep current
* one power-up through PWR_EN, then PWR_EN low: the macro's current from its own supply pin once the
* clear has discharged VDDA (header switch off, periphery leaking); the clock stays low throughout,
* since the header sets RDY without it

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vmacro vdd_macro 0 {vdd}

vclock clock_source 0 0

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd_macro 0 gibkeysram_harness

* PWR_EN high from 20 ns to 800 ns, longer than the slowest wake-up; no access
vpwr spwr 0 pwl(0 0 20n 0 20.1n {vdd} 800n {vdd} 800.1n 0)
vlow slow 0 0
xdrive spwr slow slow slow slow slow slow slow slow slow slow slow slow slow slow slow
+ pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 gibkeysram_drivers

.option method=trap chgtol=1e-16 reltol=5e-4 klu

.control
save v(rdy) v(xh.xmacro.vdda) i(vmacro)
tran 1n 3u 0 0.25n uic
meas tran t_ready when v(rdy)=0.6 rise=1
meas tran vdda_end find v(xh.xmacro.vdda) at=3u
meas tran i_early avg i(vmacro) from=2u to=2.5u
meas tran i_late avg i(vmacro) from=2.5u to=3u
let sleep_na = -i_late * 1e9
let settle_pct = 100 * abs(i_early - i_late) / abs(i_late)
let vdda_end_mv = vdda_end * 1e3
let ready_ns = t_ready * 1e9
echo "t_ready_ns = $&ready_ns"
echo "vdda_end_mv = $&vdda_end_mv"
echo "sleep_na = $&sleep_na"
echo "sleep_settle_pct = $&settle_pct"
.endc
.end
