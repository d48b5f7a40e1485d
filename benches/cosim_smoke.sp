co-simulation smoke test of the sequencer harness

.include $ROOT/benches/harness_digital.spice

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclock clk clock_source vdd 0 sg13g2_buf_4

xharness clk rdy q0 q1 q2 q3 q4 q5 q6 q7 pwr_en ce we a0 a1 a2 a3 a4
+ d0 d1 d2 d3 d4 d5 d6 d7 done vdd 0 gibkeysram_harness_digital

* stand-in macro: rdy follows pwr_en, q returns the address taken at clk rise over a fixed high bit
xready1 ready_delayed pwr_en vdd 0 sg13g2_buf_2
xready2 rdy ready_delayed vdd 0 sg13g2_buf_2
xlatch0 q0 clk a0 vdd vdd 0 sg13g2_dfrbpq_1
xlatch1 q1 clk a1 vdd vdd 0 sg13g2_dfrbpq_1
xlatch2 q2 clk a2 vdd vdd 0 sg13g2_dfrbpq_1
xlatch3 q3 clk a3 vdd vdd 0 sg13g2_dfrbpq_1
xlatch4 q4 clk a4 vdd vdd 0 sg13g2_dfrbpq_1
xlow5 q5 vdd 0 sg13g2_tielo
xlow6 q6 vdd 0 sg13g2_tielo
xhigh7 q7 vdd 0 sg13g2_tiehi

* macro input loads
xload_we we_load we vdd 0 sg13g2_inv_1
xload_d0 d0_load d0 vdd 0 sg13g2_inv_1
xload_d7 d7_load d7 vdd 0 sg13g2_inv_1

.save v(vdd) v(pwr_en) v(ce) v(done)

.control
tran 1n 5.3u

* a failed measure leaves these at 1 s
let supply = 1
let t_power_off = 1
let t_power_again = 1
let t_read_start = 1
let t_read_end = 1
let done_level = 0

meas tran supply find v(vdd) at=100n
let half = supply/2
meas tran t_read_start when v(ce)=half rise=1
meas tran t_read_end when v(ce)=half fall=1
meas tran t_power_off when v(pwr_en)=half fall=1
meas tran t_power_again when v(pwr_en)=half rise=2
meas tran done_level find v(done) at=5.25u

let stream_words = floor((t_read_end - t_read_start)/20e-9 + 0.5)
let off_cycles = floor((t_power_again - t_power_off)/20e-9 + 0.5)
let done = done_level gt half
echo "stream_words = $&stream_words"
echo "off_cycles = $&off_cycles"
echo "done = $&done"
echo "done_level_v = $&done_level"
.endc
.end
