gibkeysram input latches, setup and hold to CLK rise
* the control block alone, with the macro's clock buffer in front and its outputs loaded by the
* next stages; every input is driven through a kit buffer and 10 fF of wire as in the harness

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* clock edge 0 settles the latches, edges 1 to 4 hold one trial each for every input: setup of a
* rising and of a falling input, then hold of a rising and of a falling input; the clock runs at
* 100 MHz to keep the trials short, since the latches settle well within a 5 ns low phase
.param period=10n first=5n ramp=100p
.param e1={first+period} e2={first+2*period} e3={first+3*period} e4={first+4*period}

* trial offsets at the sources, set by the search below
.param setup_rise_ce=0 setup_rise_we=0 setup_rise_a0=0 setup_rise_a1=0 setup_rise_a2=0
+ setup_rise_a3=0 setup_rise_a4=0 setup_rise_d0=0 setup_rise_d1=0 setup_rise_d2=0
+ setup_rise_d3=0 setup_rise_d4=0 setup_rise_d5=0 setup_rise_d6=0 setup_rise_d7=0
.param setup_fall_ce=0 setup_fall_we=0 setup_fall_a0=0 setup_fall_a1=0 setup_fall_a2=0
+ setup_fall_a3=0 setup_fall_a4=0 setup_fall_d0=0 setup_fall_d1=0 setup_fall_d2=0
+ setup_fall_d3=0 setup_fall_d4=0 setup_fall_d5=0 setup_fall_d6=0 setup_fall_d7=0
.param hold_rise_ce=0 hold_rise_we=0 hold_rise_a0=0 hold_rise_a1=0 hold_rise_a2=0
+ hold_rise_a3=0 hold_rise_a4=0 hold_rise_d0=0 hold_rise_d1=0 hold_rise_d2=0
+ hold_rise_d3=0 hold_rise_d4=0 hold_rise_d5=0 hold_rise_d6=0 hold_rise_d7=0
.param hold_fall_ce=0 hold_fall_we=0 hold_fall_a0=0 hold_fall_a1=0 hold_fall_a2=0
+ hold_fall_a3=0 hold_fall_a4=0 hold_fall_d0=0 hold_fall_d1=0 hold_fall_d2=0
+ hold_fall_d3=0 hold_fall_d4=0 hold_fall_d5=0 hold_fall_d6=0 hold_fall_d7=0

vdd vdd 0 {vdd}

* clock through a kit buffer and 30 fF of clock wire, as in the harness
vclock clock_source 0 pulse(0 {vdd} {first} {ramp} {ramp} {period/2-ramp} {period})
xclock clk clock_source vdd 0 sg13g2_buf_4
cclock clk 0 30f

* awake: rdy high, clr low
vrdy srdy 0 {vdd}
vclr sclr 0 0
xrdydrive rdy srdy vdd 0 sg13g2_buf_2
xclrdrive clr sclr vdd 0 sg13g2_buf_2

* inputs
vce sce 0 pwl(0 0 {e1-setup_rise_ce} 0 {e1-setup_rise_ce+ramp} {vdd}
+ {e2-setup_fall_ce} {vdd} {e2-setup_fall_ce+ramp} 0 {e3+hold_rise_ce} 0 {e3+hold_rise_ce+ramp} {vdd}
+ {e4+hold_fall_ce} {vdd} {e4+hold_fall_ce+ramp} 0)
vwe swe 0 pwl(0 0 {e1-setup_rise_we} 0 {e1-setup_rise_we+ramp} {vdd}
+ {e2-setup_fall_we} {vdd} {e2-setup_fall_we+ramp} 0 {e3+hold_rise_we} 0 {e3+hold_rise_we+ramp} {vdd}
+ {e4+hold_fall_we} {vdd} {e4+hold_fall_we+ramp} 0)
va0 sa0 0 pwl(0 0 {e1-setup_rise_a0} 0 {e1-setup_rise_a0+ramp} {vdd}
+ {e2-setup_fall_a0} {vdd} {e2-setup_fall_a0+ramp} 0 {e3+hold_rise_a0} 0 {e3+hold_rise_a0+ramp} {vdd}
+ {e4+hold_fall_a0} {vdd} {e4+hold_fall_a0+ramp} 0)
va1 sa1 0 pwl(0 0 {e1-setup_rise_a1} 0 {e1-setup_rise_a1+ramp} {vdd}
+ {e2-setup_fall_a1} {vdd} {e2-setup_fall_a1+ramp} 0 {e3+hold_rise_a1} 0 {e3+hold_rise_a1+ramp} {vdd}
+ {e4+hold_fall_a1} {vdd} {e4+hold_fall_a1+ramp} 0)
va2 sa2 0 pwl(0 0 {e1-setup_rise_a2} 0 {e1-setup_rise_a2+ramp} {vdd}
+ {e2-setup_fall_a2} {vdd} {e2-setup_fall_a2+ramp} 0 {e3+hold_rise_a2} 0 {e3+hold_rise_a2+ramp} {vdd}
+ {e4+hold_fall_a2} {vdd} {e4+hold_fall_a2+ramp} 0)
va3 sa3 0 pwl(0 0 {e1-setup_rise_a3} 0 {e1-setup_rise_a3+ramp} {vdd}
+ {e2-setup_fall_a3} {vdd} {e2-setup_fall_a3+ramp} 0 {e3+hold_rise_a3} 0 {e3+hold_rise_a3+ramp} {vdd}
+ {e4+hold_fall_a3} {vdd} {e4+hold_fall_a3+ramp} 0)
va4 sa4 0 pwl(0 0 {e1-setup_rise_a4} 0 {e1-setup_rise_a4+ramp} {vdd}
+ {e2-setup_fall_a4} {vdd} {e2-setup_fall_a4+ramp} 0 {e3+hold_rise_a4} 0 {e3+hold_rise_a4+ramp} {vdd}
+ {e4+hold_fall_a4} {vdd} {e4+hold_fall_a4+ramp} 0)
vd0 sd0 0 pwl(0 0 {e1-setup_rise_d0} 0 {e1-setup_rise_d0+ramp} {vdd}
+ {e2-setup_fall_d0} {vdd} {e2-setup_fall_d0+ramp} 0 {e3+hold_rise_d0} 0 {e3+hold_rise_d0+ramp} {vdd}
+ {e4+hold_fall_d0} {vdd} {e4+hold_fall_d0+ramp} 0)
vd1 sd1 0 pwl(0 0 {e1-setup_rise_d1} 0 {e1-setup_rise_d1+ramp} {vdd}
+ {e2-setup_fall_d1} {vdd} {e2-setup_fall_d1+ramp} 0 {e3+hold_rise_d1} 0 {e3+hold_rise_d1+ramp} {vdd}
+ {e4+hold_fall_d1} {vdd} {e4+hold_fall_d1+ramp} 0)
vd2 sd2 0 pwl(0 0 {e1-setup_rise_d2} 0 {e1-setup_rise_d2+ramp} {vdd}
+ {e2-setup_fall_d2} {vdd} {e2-setup_fall_d2+ramp} 0 {e3+hold_rise_d2} 0 {e3+hold_rise_d2+ramp} {vdd}
+ {e4+hold_fall_d2} {vdd} {e4+hold_fall_d2+ramp} 0)
vd3 sd3 0 pwl(0 0 {e1-setup_rise_d3} 0 {e1-setup_rise_d3+ramp} {vdd}
+ {e2-setup_fall_d3} {vdd} {e2-setup_fall_d3+ramp} 0 {e3+hold_rise_d3} 0 {e3+hold_rise_d3+ramp} {vdd}
+ {e4+hold_fall_d3} {vdd} {e4+hold_fall_d3+ramp} 0)
vd4 sd4 0 pwl(0 0 {e1-setup_rise_d4} 0 {e1-setup_rise_d4+ramp} {vdd}
+ {e2-setup_fall_d4} {vdd} {e2-setup_fall_d4+ramp} 0 {e3+hold_rise_d4} 0 {e3+hold_rise_d4+ramp} {vdd}
+ {e4+hold_fall_d4} {vdd} {e4+hold_fall_d4+ramp} 0)
vd5 sd5 0 pwl(0 0 {e1-setup_rise_d5} 0 {e1-setup_rise_d5+ramp} {vdd}
+ {e2-setup_fall_d5} {vdd} {e2-setup_fall_d5+ramp} 0 {e3+hold_rise_d5} 0 {e3+hold_rise_d5+ramp} {vdd}
+ {e4+hold_fall_d5} {vdd} {e4+hold_fall_d5+ramp} 0)
vd6 sd6 0 pwl(0 0 {e1-setup_rise_d6} 0 {e1-setup_rise_d6+ramp} {vdd}
+ {e2-setup_fall_d6} {vdd} {e2-setup_fall_d6+ramp} 0 {e3+hold_rise_d6} 0 {e3+hold_rise_d6+ramp} {vdd}
+ {e4+hold_fall_d6} {vdd} {e4+hold_fall_d6+ramp} 0)
vd7 sd7 0 pwl(0 0 {e1-setup_rise_d7} 0 {e1-setup_rise_d7+ramp} {vdd}
+ {e2-setup_fall_d7} {vdd} {e2-setup_fall_d7+ramp} 0 {e3+hold_rise_d7} 0 {e3+hold_rise_d7+ramp} {vdd}
+ {e4+hold_fall_d7} {vdd} {e4+hold_fall_d7+ramp} 0)

xcedrive ce sce vdd 0 sg13g2_buf_2
cce ce 0 10f
xwedrive we swe vdd 0 sg13g2_buf_2
cwe we 0 10f
xa0drive a0 sa0 vdd 0 sg13g2_buf_2
ca0 a0 0 10f
xa1drive a1 sa1 vdd 0 sg13g2_buf_2
ca1 a1 0 10f
xa2drive a2 sa2 vdd 0 sg13g2_buf_2
ca2 a2 0 10f
xa3drive a3 sa3 vdd 0 sg13g2_buf_2
ca3 a3 0 10f
xa4drive a4 sa4 vdd 0 sg13g2_buf_2
ca4 a4 0 10f
xd0drive d0 sd0 vdd 0 sg13g2_buf_2
cd0 d0 0 10f
xd1drive d1 sd1 vdd 0 sg13g2_buf_2
cd1 d1 0 10f
xd2drive d2 sd2 vdd 0 sg13g2_buf_2
cd2 d2 0 10f
xd3drive d3 sd3 vdd 0 sg13g2_buf_2
cd3 d3 0 10f
xd4drive d4 sd4 vdd 0 sg13g2_buf_2
cd4 d4 0 10f
xd5drive d5 sd5 vdd 0 sg13g2_buf_2
cd5 d5 0 10f
xd6drive d6 sd6 vdd 0 sg13g2_buf_2
cd6 d6 0 10f
xd7drive d7 sd7 vdd 0 sg13g2_buf_2
cd7 d7 0 10f

* the latched address and data nets are named after their inputs
xctrl clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 rdy clr
+ latched_a1 latched_a2 latched_a3 latched_a4
+ latched_d0 latched_d1 latched_d2 latched_d3 latched_d4 latched_d5 latched_d6 latched_d7
+ sel0 latched_a0 pre_b wlen sae wen hold vdd 0 gibkeysram_ctrl

* next-stage gate loads, about 1 fF per um of gate width with its wire
cra1 latched_a1 0 5f
cra2 latched_a2 0 5f
cra3 latched_a3 0 5f
cra4 latched_a4 0 5f
cwd0 latched_d0 0 5f
cwd1 latched_d1 0 5f
cwd2 latched_d2 0 5f
cwd3 latched_d3 0 5f
cwd4 latched_d4 0 5f
cwd5 latched_d5 0 5f
cwd6 latched_d6 0 5f
cwd7 latched_d7 0 5f
csel0 sel0 0 10f
csel1 latched_a0 0 10f
cpre pre_b 0 30f
cwlen wlen 0 20f
csae sae 0 25f
cwen wen 0 5f
chold hold 0 15f

* gear with a 20 ps step cap: the trapezoidal rule with a 10 ps cap and gear with a 5 ps cap each
* stopped with 'timestep too small' at a source corner
.option method=gear

.control
set numdgt=10
set inputs = ( ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 )
set tests = ( setup_rise setup_fall hold_rise hold_fall )

* every offset is searched between lowest and highest (a later input edge for a larger setup
* offset, an earlier one for a larger hold offset); trial 0 tries lowest, which must fail, the
* trials between halve the brackets, and the last trial tries the passing ends plus a guard,
* which must pass; the guard covers the few ps by which an outcome at the boundary moves with the
* step sequence
setplot new
set state = $curplot
let count = 60
let steps = 10
let lowest = -1n
let highest = 2n
let judge = 4n
let guard = 10p
let low = vector(count) * 0 + lowest
let high = vector(count) * 0 + highest
let failed_low = vector(count) * 0
let passed_high = vector(count) * 0
let figure = vector(count) * 0
let faults = 0
let trial = 0

* a measurement that fails keeps its last value, so each is preset out of range and counted
while trial le steps + 1
  if trial eq 0
    let offset = low
  else
    if trial eq steps + 1
      let offset = high + guard
    else
      let offset = 0.5 * (low + high)
    end
  end
  let k = 0
  foreach test $tests
    foreach input $inputs
      let value = offset[k]
      alterparam $test[1]_$input = $&value
      let k = k + 1
    end
  end
  reset
  tran 20p 50n

  * each transient opens a new plot, so the search state is carried over from the last one
  set carried = ( count steps lowest highest judge guard low high offset failed_low passed_high figure faults trial )
  foreach name $carried
    let $name = {$state}.$name
  end
  destroy $state
  set state = $curplot
  let reached = time[length(time) - 1]
  if reached lt 49n
    break
  end

  meas tran supply find v(vdd) at=1n
  let half = 0.5 * supply
  let edge1 = 1k
  let edge2 = 1k
  let edge3 = 1k
  let edge4 = 1k
  meas tran edge1 when v(clk)=$&half rise=2
  meas tran edge2 when v(clk)=$&half rise=3
  meas tran edge3 when v(clk)=$&half rise=4
  meas tran edge4 when v(clk)=$&half rise=5
  let faults = faults + (edge1 gt 100) + (edge2 gt 100) + (edge3 gt 100) + (edge4 gt 100)
  let latched_ce = v(xctrl.cel)
  let latched_we = v(xctrl.wel)
  let pass = vector(count) * 0
  let k = 0

  * setup of a rising input: high by the judging instant
  let instant = edge1 + judge
  foreach input $inputs
    let level = 1k
    meas tran level find latched_$input at=$&instant
    let faults = faults + (level gt 100)
    let pass[k] = level gt 0.9 * supply
    let k = k + 1
  end

  * setup of a falling input
  let instant = edge2 + judge
  foreach input $inputs
    let level = 1k
    meas tran level find latched_$input at=$&instant
    let faults = faults + (level gt 100)
    let pass[k] = level lt 0.1 * supply
    let k = k + 1
  end

  * hold of a rising input: the captured low never crosses half supply
  let instant = edge3 + judge
  foreach input $inputs
    let level = 1k
    meas tran level find latched_$input at=$&instant
    let faults = faults + (level gt 100)
    let peak = 1k
    meas tran peak max latched_$input from=$&edge3 to=$&instant
    let faults = faults + (peak gt 100)
    let pass[k] = (level lt 0.1 * supply) * (peak lt half)
    let k = k + 1
  end

  * hold of a falling input
  let instant = edge4 + judge
  foreach input $inputs
    let level = 1k
    meas tran level find latched_$input at=$&instant
    let faults = faults + (level gt 100)
    let dip = 1k
    meas tran dip min latched_$input from=$&edge4 to=$&instant
    let faults = faults + (dip gt 100)
    let pass[k] = (level gt 0.9 * supply) * (dip gt half)
    let k = k + 1
  end

  if trial eq 0
    let failed_low = 1 - pass
  else
    if trial eq steps + 1
      let passed_high = pass
    else
      let high = pass * offset + (1 - pass) * high
      let low = pass * low + (1 - pass) * offset
    end
  end

  * the passing ends timed at the pins, input 50% to CLK 50%
  if trial eq steps + 1
    let k = 0
    let start = edge1 - 4n
    foreach input $inputs
      let arrive = 1k
      meas tran arrive when v($input)=$&half cross=1 td=$&start
      let faults = faults + (arrive gt 100)
      let figure[k] = edge1 - arrive
      let k = k + 1
    end
    let start = edge2 - 4n
    foreach input $inputs
      let arrive = 1k
      meas tran arrive when v($input)=$&half cross=1 td=$&start
      let faults = faults + (arrive gt 100)
      let figure[k] = edge2 - arrive
      let k = k + 1
    end
    let start = edge3 - 4n
    foreach input $inputs
      let arrive = 1k
      meas tran arrive when v($input)=$&half cross=1 td=$&start
      let faults = faults + (arrive gt 100)
      let figure[k] = arrive - edge3
      let k = k + 1
    end
    let start = edge4 - 4n
    foreach input $inputs
      let arrive = 1k
      meas tran arrive when v($input)=$&half cross=1 td=$&start
      let faults = faults + (arrive gt 100)
      let figure[k] = arrive - edge4
      let k = k + 1
    end
  end

  let trial = trial + 1
end

* one line a trial kind and input: the source brackets, both end checks and the figure at the pins
if trial le steps + 1
  echo stopped in trial $&trial > timing_latch.txt
  quit
end
echo test input low_s high_s failed_low passed_high figure_s > timing_latch.txt
let k = 0
foreach test $tests
  foreach input $inputs
    let bracket_low = low[k]
    let bracket_high = high[k]
    let end_low = failed_low[k]
    let end_high = passed_high[k]
    let pins = figure[k]
    echo $test $input $&bracket_low $&bracket_high $&end_low $&end_high $&pins >> timing_latch.txt
    let k = k + 1
  end
end
echo faults $&faults >> timing_latch.txt
.endc

.end
