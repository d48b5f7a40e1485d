gibkeysram demo
* the macro's main job in one short run: from reset the sequencer powers the array up, the cells
* race to their fingerprint, and the 32 words are read and streamed

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/harness_digital.spice
.model harness_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/harness"] delay=1p

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness
xd clk rdy q0 q1 q2 q3 q4 q5 q6 q7 pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done mark vdd 0 gibkeysram_harness_digital

* the macro bench's settings, which judge function and not the race's accuracy
.option method=trap xtrtol=7 chgtol=1e-15 reltol=2e-3 klu rshunt=1e11
xrace pwr_en rdy 0 gibkeysram_race_steps rate=2e10

.control
save v(done) v(rdy) v(pwr_en)
.include $ROOT/benches/cell_save.inc
* DONE's buffer can glitch at the start, as in the macro bench
stop when time gt 20n when v(done) gt 0.6
tran 1n 3u uic
let last = length(time) - 1
let finish = time[last] * 1e9
echo "t_done_ns = $&finish"

* cell states at the end, for the post script
echo "" > cells.txt
.include $ROOT/benches/cell_split.inc
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = split_$&row
    set cell = {$left}_$&column
    let state = {$cell}[last]
    echo "$&row $&column $&state" >> cells.txt
    let column = column + 1
  end
  let row = row + 1
end
.endc
.end
