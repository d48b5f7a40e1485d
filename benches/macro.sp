gibkeysram macro bench
* the transistor macro run by the sequencer and a host model in Icarus: a physical checkerboard
* and its inverse written and read at all 32 addresses, then a power-down and power-up through
* the sequencer with the key streamed

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/harness_digital.spice
.model harness_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/harness_awake"] delay=1p

* the run starts awake, as the read bench does, with the checkerboard stored that the first
* write pass inverts; its one power-up follows stored data, and the first power-up from reset
* is the wake-up bench's
.param stored=1
.include $ROOT/benches/stored_macro.ic
.ic v(xh.xmacro.vdda)={vdd} v(xh.xmacro.xheader.gate)=0 v(pwr_en)={vdd}
.ic v(xh.xmacro.xheader.ready)={vdd} v(xh.xmacro.xheader.ready_b)=0 v(xh.xmacro.xheader.en)={vdd}

* the logic's outputs start low and reach their first values about 2 ns into the run, which
* would clear the array; a kit gate holds PWR_EN high over that time
vawake awake 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xawake pwr_en pwr_en_sequencer awake vdd 0 sg13g2_or2_2

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness
xd clk rdy q0 q1 q2 q3 q4 q5 q6 q7 pwr_en_sequencer ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done mark vdd 0 gibkeysram_harness_digital

.option method=trap xtrtol=7 chgtol=1e-15 reltol=2e-3 klu rshunt=1e11
* the bench judges function, not the race's accuracy: ten times the charge tolerance of the
* powerup bench and twice the default relative one halve the timepoints of the accesses. At
* these tolerances every trial of the race stopped with 0.25 ns steps; with 0.05 ns ones, which
* it takes from PWR_EN's rise to RDY, every race passed (design notes, harness stops: the
* power-up race, and run time of the macro bench: tolerances)
xrace pwr_en rdy 0 gibkeysram_race_steps rate=2e10
* 100 Gohm from every node to ground: the run at slow seed 1 stopped in a read without it and
* completed with it. It draws about 12 pA a node, which no figure of this bench can see
.csparam supply={vdd}

.control
save v(done) v(mark) v(rdy) v(pwr_en) v(xh.xmacro.sae)
save v(xh.xmacro.dl0) v(xh.xmacro.dlb0) v(xh.xmacro.dl1) v(xh.xmacro.dlb1) v(xh.xmacro.dl2) v(xh.xmacro.dlb2) v(xh.xmacro.dl3) v(xh.xmacro.dlb3)
save v(xh.xmacro.dl4) v(xh.xmacro.dlb4) v(xh.xmacro.dl5) v(xh.xmacro.dlb5) v(xh.xmacro.dl6) v(xh.xmacro.dlb6) v(xh.xmacro.dl7) v(xh.xmacro.dlb7)
.include $ROOT/benches/cell_save.inc

* no step cap outside the race: over the whole run it costs a third more timepoints (design
* notes, run time of the harness benches)
* DONE's kit buffer starts from zero and can pass half the supply in its first picoseconds (slow,
* seeds 30001 and 30002 of make robustness), so the stop waits for 20 ns
stop when time gt 20n when v(done) gt 0.6
tran 1n 8u uic
let last = length(time) - 1
let finish = time[last] * 1e9
echo "t_done_ns = $&finish"

* worst bitline split, for the post script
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
wrdata macro_waves.txt split v(xh.xmacro.sae) v(rdy) v(pwr_en)

* cell states after each write pass (at the fall of its mark) and at the end, for the post
* script; a missing pass leaves its column at 0 V, which the post script counts as unresolved
let half = supply / 2
let t_pass_one = 0
let t_pass_two = 0
let pass_one = 0
let pass_two = 0
* the search starts at 20 ns: MARK's buffer starts from zero and can cross half the supply
* downward in the first picoseconds (sf seed 1 at 12 ps, scratch run val1)
meas tran t_pass_one when v(mark)=half fall=1 td=20n
meas tran t_pass_two when v(mark)=half fall=2 td=20n
if t_pass_one gt 0
  let pass_one = floor(mean(time lt t_pass_one) * length(time) + 0.5)
end
if t_pass_two gt 0
  let pass_two = floor(mean(time lt t_pass_two) * length(time) + 0.5)
end
echo "" > cells.txt
.include $ROOT/benches/cell_split.inc
let row = 0
while row lt 16
  let column = 0
  while column lt 16
    set left = split_$&row
    set cell = {$left}_$&column
    let first = 0
    let second = 0
    if pass_one gt 0
      let first = {$cell}[pass_one]
    end
    if pass_two gt 0
      let second = {$cell}[pass_two]
    end
    let state = {$cell}[last]
    echo "$&row $&column $&first $&second $&state" >> cells.txt
    let column = column + 1
  end
  let row = row + 1
end
.endc
.end
