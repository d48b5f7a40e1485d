gibkeysram power-up with the clock stopped across a sleep
* awake with data, CE high and reading address 0, the clock stops high after its third rise;
* PWR_EN falls for the minimum low time and rises at 380 ns, and the clock restarts at 400 ns,
* inside the power-up race. No wordline may rise from the end of the clear until RDY, and the
* first read after RDY must still come.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

.param stored=1

vdd vdd 0 {vdd}

* the clock is the sum of its first part, stopped high from 50 to 400 ns, and the restarted one
vclockfirst clock_source clock_restart pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 400n {vdd} 400.1n 0)
vclockrestart clock_restart 0 pulse(0 {vdd} 410n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness

* off from 60 to 380 ns, the minimum low time
vpwr spwr 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 380n 0 380.1n {vdd})
vhigh shigh 0 {vdd}
vlow slow 0 0
xpwr_endrive pwr_en spwr vdd 0 sg13g2_buf_2
xcedrive ce shigh vdd 0 sg13g2_buf_2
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

* awake with data, the RDY latch set; the run starts from these values (uic)
.include $ROOT/benches/stored_macro.ic
.ic v(xh.xmacro.vdda)={vdd} v(xh.xmacro.xheader.gate)=0
.ic v(xh.xmacro.xheader.ready)={vdd} v(xh.xmacro.xheader.ready_b)=0

.csparam supply={vdd}
.option method=trap xtrtol=7 chgtol=1e-16

.control
save v(clk) v(pwr_en) v(rdy) v(xh.xmacro.clr) v(xh.xmacro.wlen) v(xh.xmacro.hold) v(xh.xmacro.xctrl.ck)
save v(xh.xmacro.wl0) v(xh.xmacro.wl1) v(xh.xmacro.wl2) v(xh.xmacro.wl3) v(xh.xmacro.wl4) v(xh.xmacro.wl5) v(xh.xmacro.wl6) v(xh.xmacro.wl7)
save v(xh.xmacro.wl8) v(xh.xmacro.wl9) v(xh.xmacro.wl10) v(xh.xmacro.wl11) v(xh.xmacro.wl12) v(xh.xmacro.wl13) v(xh.xmacro.wl14) v(xh.xmacro.wl15)

* a fixed end, three clock periods after RDY at slow; a stop at the RDY edge with a resume was
* followed by timestep too small in one fast run
tran 1n 760n 0 0.25n uic

let half = supply / 2
let points = length(time)
let index = vector(points)

* highest wordline
let wordline = v(xh.xmacro.wl0)
let line = 1
while line lt 16
  set name = xh.xmacro.wl$&line
  let wordline = 0.5 * (wordline + v({$name}) + abs(wordline - v({$name})))
  let line = line + 1
end

* a failed measure keeps its old value, so each starts far out
let t_off = 1
let t_on = 1
let t_rdy = 1
meas tran t_off when v(pwr_en)=$&half fall=1
meas tran t_on when v(pwr_en)=$&half rise=1 td=100n
meas tran t_rdy when v(rdy)=$&half rise=1 td=100n

* the race runs from the end of the clear, 5 ns after PWR_EN rises, until RDY
let race = (time gt (t_on + 5e-9)) * (time lt t_rdy)
let wl_race_v = vecmax(wordline * race)
let wlen_race_v = vecmax(v(xh.xmacro.wlen) * race)

* rising clock edges inside the race, so that the case is exercised
let high = v(clk) gt half
let rising = high[1,points-1] gt high[0,points-2]
let inrace = race[1,points-1]
let clock_edges_race = mean(rising * inrace) * length(rising)

* the internal clock must stay still while HOLD: its edges from PWR_EN falling until RDY
let high = v(xh.xmacro.xctrl.ck) gt half
let changed = abs(high[1,points-1] - high[0,points-2])
let held = (time gt (t_off + 5e-9)) * (time lt t_rdy)
let ck_edges_hold = mean(changed * held[1,points-1]) * length(changed)

* the first read after RDY, from RDY to the wordline's rise
let after = time gt t_rdy
let wl_after_v = vecmax(wordline * after)
let t_access = 1
meas tran t_access when v(xh.xmacro.wl0)=$&half rise=1 td=$&t_rdy
let t_first_wl_ns = (t_access - t_rdy) * 1e9
if wl_after_v lt half
  let t_first_wl_ns = 1000
end
let t_rdy_ns = (t_rdy - t_on) * 1e9

echo "wl_race_v = $&wl_race_v"
echo "wlen_race_v = $&wlen_race_v"
echo "clock_edges_race = $&clock_edges_race"
echo "ck_edges_hold = $&ck_edges_hold"
echo "t_rdy_ns = $&t_rdy_ns"
echo "wl_after_v = $&wl_after_v"
echo "t_first_wl_ns = $&t_first_wl_ns"
.endc
.end
