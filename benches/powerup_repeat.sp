gibkeysram power-up after stored data
* the array holds a checkerboard, PWR_EN drops for the minimum low time of 320 ns (16 cycles at
* 50 MHz) and rises again; a second run holds the inverse first. With a working clear both
* power-ups give the same response, so any differing bit is old data surviving the clear

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

.param stored=1

vdd vdd 0 {vdd}
* the clock is stopped across the sleep and starts two cycles before PWR_EN rises. The clear
* needs no clock (HOLD holds the control's clock), and at this bench's tolerances the edges of a
* running clock over the sleep took a quarter of each run's timepoints
vclock clock_source 0 pulse(0 {vdd} 290n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness

* powered with data, off from 5 ns to 325 ns, then on
vpwr spwr 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 325n 0 325.1n {vdd})
vlow slow 0 0
xdrive spwr slow slow slow slow slow slow slow slow slow slow slow slow slow slow slow
+ pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 gibkeysram_drivers

* stored data, with the array supply up and the switch on; the run starts from these values
* (uic) because an operating point with them takes longer than the transient
.include $ROOT/benches/stored_macro.ic
.ic v(xh.xmacro.vdda)={vdd} v(xh.xmacro.xheader.gate)=0

.option method=trap chgtol=1e-16 reltol=5e-4 klu
* the powerup bench's relative tolerance (half the default) and its 0.25 ns steps through the
* race (PWR_EN high, RDY low), under which its response moved by at most 1 of 256 cells against a
* tighter run: the two power-ups here are compared bit by bit, so they need that accuracy too
* (design notes, convergence of the response)
xrace pwr_en rdy 0 gibkeysram_race_steps

.control

* the two runs are written out, because vectors made by let vanish with the plot of each tran;
* each stops once RDY rises after the power-up (PWR_EN rises at 325 ns), as the powerup bench's do
stop when time gt 330n when v(rdy) gt 0.8
tran 1n 700n uic
let last = length(time) - 1
let points = length(time)
let index = vector(points)

* data held just before PWR_EN falls, as a share of the cells
let k = vecmin(index + points * (time lt 4e-9))
let held = 0
.include $ROOT/benches/cell_split.inc
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = split_$&row
    set cell = {$left}_$&column
    let one = {$cell}[k] gt 0
    let even = ((row + column) / 2) eq floor((row + column) / 2)
    let held = held + (one eq (even))
    let column = column + 1
  end
  let row = row + 1
end
let held_pct = held / 2.56
echo "held_first_pct = $&held_pct"

* rdy rising edges after PWR_EN falls, and the time of the last one
let half = 0.5 * v(vdd)[0]
let high = (v(rdy) gt half) * (time gt 10e-9)
let rising = high[1,points-1] gt high[0,points-2]
let rdy_edges = mean(rising) * length(rising)
let ready = 1e9
if rdy_edges gt 0
  let ready = time[vecmax(index[0,points-2] * rising) + 1] * 1e9
end
echo "rdy_edges_first = $&rdy_edges"
echo "t_ready_first_ns = $&ready"

* the response at the end of the run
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

alterparam stored = 0
reset
stop when time gt 330n when v(rdy) gt 0.8
tran 1n 700n uic
let last = length(time) - 1
let points = length(time)
let index = vector(points)

* data held just before PWR_EN falls, as a share of the cells
let k = vecmin(index + points * (time lt 4e-9))
let held = 0
.include $ROOT/benches/cell_split.inc
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = split_$&row
    set cell = {$left}_$&column
    let one = {$cell}[k] gt 0
    let even = ((row + column) / 2) eq floor((row + column) / 2)
    let held = held + (one eq (1 - even))
    let column = column + 1
  end
  let row = row + 1
end
let held_pct = held / 2.56
echo "held_second_pct = $&held_pct"

* rdy rising edges after PWR_EN falls, and the time of the last one
let half = 0.5 * v(vdd)[0]
let high = (v(rdy) gt half) * (time gt 10e-9)
let rising = high[1,points-1] gt high[0,points-2]
let rdy_edges = mean(rising) * length(rising)
let ready = 1e9
if rdy_edges gt 0
  let ready = time[vecmax(index[0,points-2] * rising) + 1] * 1e9
end
echo "rdy_edges_second = $&rdy_edges"
echo "t_ready_second_ns = $&ready"

* the response at the end of the run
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
