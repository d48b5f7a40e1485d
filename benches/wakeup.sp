gibkeysram wake-up bench
* the harness from reset to the first power-up: PWR_EN from the sequencer to a settled,
* precharged array

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/harness_digital.spice
.model harness_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/harness"] delay=1p

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness
xd clk rdy q0 q1 q2 q3 q4 q5 q6 q7 pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done mark vdd 0 gibkeysram_harness_digital

.option method=trap xtrtol=7 chgtol=1e-16
* 0.25 ns steps through the race only (PWR_EN high, RDY low), in place of a 0.25 ns cap on the
* whole run: the 400 ns from reset to PWR_EN's rise take 1 ns steps. At looser tolerances the
* race stopped at slow and sf in most trials, every one with 0.25 ns steps and a ten times larger
* charge tolerance (design notes, harness stops: the power-up race)
xrace pwr_en rdy 0 gibkeysram_race_steps
.csparam supply={vdd}

.control
save v(mark) v(pwr_en) v(rdy) v(xh.xmacro.vdda) v(xh.xmacro.xheader.gate) v(xh.xmacro.xheader.step_done) v(xh.xmacro.xheader.vok)
save v(xh.xmacro.bl0) v(xh.xmacro.blb0) v(xh.xmacro.bl1) v(xh.xmacro.blb1) v(xh.xmacro.bl2) v(xh.xmacro.blb2) v(xh.xmacro.bl3) v(xh.xmacro.blb3) v(xh.xmacro.bl4) v(xh.xmacro.blb4) v(xh.xmacro.bl5) v(xh.xmacro.blb5) v(xh.xmacro.bl6) v(xh.xmacro.blb6) v(xh.xmacro.bl7) v(xh.xmacro.blb7) v(xh.xmacro.bl8) v(xh.xmacro.blb8) v(xh.xmacro.bl9) v(xh.xmacro.blb9) v(xh.xmacro.bl10) v(xh.xmacro.blb10) v(xh.xmacro.bl11) v(xh.xmacro.blb11) v(xh.xmacro.bl12) v(xh.xmacro.blb12) v(xh.xmacro.bl13) v(xh.xmacro.blb13) v(xh.xmacro.bl14) v(xh.xmacro.blb14) v(xh.xmacro.bl15) v(xh.xmacro.blb15)
.include $ROOT/benches/cell_save.inc
* every state is set while PWR_EN is low at the start, so the run starts from zero (uic); an
* operating point of the whole harness at the slow corner took longer than the transient
* the bitlines are precharged only ahead of an access, so the run stops at the harness's mark,
* two cycles after the sequencer's first read; a run without it ends at 2 us, past the limit
* MARK's kit buffer can glitch in its first picoseconds, as DONE's did in the macro bench
stop when time gt 20n when v(mark) gt 0.6
tran 1n 2u uic

let half = supply / 2
let level98 = 0.98 * supply
let level90 = 0.9 * supply

* smallest cell split and lowest bitline
.include $ROOT/benches/cell_split.inc
let split_min = abs(split_0_0)
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = split_$&row
    set cell = {$left}_$&column
    let split = abs({$cell})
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

* waveforms for the datasheet's plots: the header, and the cells of one diagonal resolving
wrdata wakeup_waves.txt v(pwr_en) v(xh.xmacro.vdda) v(xh.xmacro.xheader.gate) v(rdy) split_min split_0_0 split_1_1 split_2_2 split_3_3 split_4_4 split_5_5 split_6_6 split_7_7 split_8_8 split_9_9 split_10_10 split_11_11 split_12_12 split_13_13 split_14_14 split_15_15
.endc
.end
