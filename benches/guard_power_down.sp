gibkeysram power-down in the middle of a write
* awake with data, writing 00 to address 0 on every rising edge, and the clock runs on with CE
* and WE high after PWR_EN falls. It falls 2 ns after the rise at 70 ns (mid, with the wordline up
* and the write drivers on) and in a second run 2 ns after the fall at 80 ns (low, with the
* precharge on and CK forced high by HOLD). While HOLD, no access may fire, the write drivers
* and the precharge must stay off and every bitline must stay low.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

.param stored=1 off=72e-9

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness

vpwr spwr 0 pwl(0 {vdd} {off} {vdd} {off+0.1n} 0)
vhigh shigh 0 {vdd}
vlow slow 0 0
xpwr_endrive pwr_en spwr vdd 0 sg13g2_buf_2
xcedrive ce shigh vdd 0 sg13g2_buf_2
xwedrive we shigh vdd 0 sg13g2_buf_2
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
.option method=trap chgtol=1e-16

.control
save v(clk) v(pwr_en) v(rdy) v(xh.xmacro.vdda) v(xh.xmacro.hold) v(xh.xmacro.wlen) v(xh.xmacro.wen) v(xh.xmacro.sae) v(xh.xmacro.pre_b)
save v(xh.xmacro.xprewr.wes0) v(xh.xmacro.xprewr.wes1) v(xh.xmacro.wl0)
save v(xh.xmacro.bl0) v(xh.xmacro.blb0) v(xh.xmacro.bl1) v(xh.xmacro.blb1) v(xh.xmacro.bl2) v(xh.xmacro.blb2) v(xh.xmacro.bl3) v(xh.xmacro.blb3) v(xh.xmacro.bl4) v(xh.xmacro.blb4) v(xh.xmacro.bl5) v(xh.xmacro.blb5) v(xh.xmacro.bl6) v(xh.xmacro.blb6) v(xh.xmacro.bl7) v(xh.xmacro.blb7)
save v(xh.xmacro.bl8) v(xh.xmacro.blb8) v(xh.xmacro.bl9) v(xh.xmacro.blb9) v(xh.xmacro.bl10) v(xh.xmacro.blb10) v(xh.xmacro.bl11) v(xh.xmacro.blb11) v(xh.xmacro.bl12) v(xh.xmacro.blb12) v(xh.xmacro.bl13) v(xh.xmacro.blb13) v(xh.xmacro.bl14) v(xh.xmacro.blb14) v(xh.xmacro.bl15) v(xh.xmacro.blb15)
foreach offtime 72e-9 82e-9
  set case = low
  if $offtime lt 80e-9
    set case = mid
  end
  alterparam off = $offtime
  reset
  tran 1n 172n 0 1n uic

  let half = supply / 2
  let points = length(time)

  * a failed measure keeps its old value, so each starts far out
  let t_off = 1
  let t_hold = 1
  meas tran t_off when v(pwr_en)=$&half fall=1
  meas tran t_hold when v(xh.xmacro.hold)=$&half rise=1 td=60n

  * write enable when PWR_EN fell, and from then until it is below 10%
  let index = vector(points)
  let k = vecmax(index * (time le t_off))
  let wen_at_off_v = v(xh.xmacro.wen)[k]
  let off = (time gt t_off) * (v(xh.xmacro.wen) lt 0.1 * supply)
  let wen_off_ns = (time[vecmin(index + points * (1 - off))] - t_off) * 1e9

  * from 1 ns after HOLD rises to the end
  let held = time gt (t_hold + 1e-9)
  let wen_hold_v = vecmax(v(xh.xmacro.wen) * held)
  let wes = 0.5 * (v(xh.xmacro.xprewr.wes0) + v(xh.xmacro.xprewr.wes1) + abs(v(xh.xmacro.xprewr.wes0) - v(xh.xmacro.xprewr.wes1)))
  let wes_hold_v = vecmax(wes * held)
  let wlen_hold_v = vecmax(v(xh.xmacro.wlen) * held)
  let sae_hold_v = vecmax(v(xh.xmacro.sae) * held)
  let pre_b_hold_v = vecmin(v(xh.xmacro.pre_b) + supply * (1 - held))

  * highest bitline from 5 ns after HOLD rises
  let bitline = v(xh.xmacro.bl0)
  let column = 0
  while column lt 16
    set line = xh.xmacro.bl$&column
    let bitline = 0.5 * (bitline + v({$line}) + abs(bitline - v({$line})))
    set line = xh.xmacro.blb$&column
    let bitline = 0.5 * (bitline + v({$line}) + abs(bitline - v({$line})))
    let column = column + 1
  end
  let settled = time gt (t_hold + 5e-9)
  let bitline_hold_v = vecmax(bitline * settled)

  * rising clock edges while HOLD, so that the case is exercised
  let high = v(clk) gt half
  let rising = high[1,points-1] gt high[0,points-2]
  let clock_edges_hold = mean(rising * held[1,points-1]) * length(rising)
  let vdda_end_v = v(xh.xmacro.vdda)[points - 1]

  echo "wen_at_off_v_$case = $&wen_at_off_v"
  echo "wen_off_ns_$case = $&wen_off_ns"
  echo "wen_hold_v_$case = $&wen_hold_v"
  echo "wes_hold_v_$case = $&wes_hold_v"
  echo "wlen_hold_v_$case = $&wlen_hold_v"
  echo "sae_hold_v_$case = $&sae_hold_v"
  echo "pre_b_hold_v_$case = $&pre_b_hold_v"
  echo "bitline_hold_v_$case = $&bitline_hold_v"
  echo "clock_edges_hold_$case = $&clock_edges_hold"
  echo "vdda_end_v_$case = $&vdda_end_v"
end
.endc
.end
