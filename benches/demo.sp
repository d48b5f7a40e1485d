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
.csparam supply={vdd}

.control
* progress stops
* They are set ahead of every other stop and save, so that they hold the numbers 1 to 300 (a tick
* every 10 ns), 301 (PWR_EN) and 302 (RDY) by which the loop below deletes each once passed. A
* stop whose first condition is on time also sets a breakpoint there, so time goes second in these
* and the run keeps the timepoints it had without them.
let tick = 1
while tick le 300
  let limit = tick * 10n
  stop when v(pwr_en) gt -1 when time gt $&limit
  let tick = tick + 1
end
let half = supply / 2
stop when v(pwr_en) gt $&half when time gt 20n
stop when v(rdy) gt $&half when time gt 20n

save v(done) v(rdy) v(pwr_en) v(xh.xmacro.vdda)
.include $ROOT/benches/cell_save.inc
* DONE's buffer can glitch at the start, as in the macro bench
stop when time gt 20n when v(done) gt 0.6
tran 1n 3u uic

* one pass for each pause, until DONE or the end of the analysis
let tick = 1
let report = 100n
let powered = 0
let decided = 0
let ready = 0
let previous = -1
let pauses = 0
while pauses lt 400
  let last = length(time) - 1
  let now = time[last]
  let shown = floor(now * 1e9 + 0.5)
  let vdda_mv = floor(v(xh.xmacro.vdda)[last] * 1000 + 0.5)
  let paused = 0
  let event = 0
  if now le previous
    echo "demo: no progress past t = $&shown ns"
    break
  end
  let previous = now

  if v(done)[last] gt 0.6
    if now gt 20n
      echo "demo: DONE at t = $&shown ns, the stream has ended"
      break
    end
  end
  if now ge 2999n
    echo "demo: the analysis ended at t = $&shown ns without DONE"
    break
  end

  if powered eq 0
    if v(pwr_en)[last] gt half
      if now gt 20n
        delete 301
        let powered = 1
        let paused = 1
        let report = (floor((now + 1f) / 20n) + 1) * 20n
        echo "demo: PWR_EN rose at t = $&shown ns, power-up race"
      end
    end
  end

  * the race is decided once every cell is split by half the supply, which shows the response
  * well before RDY; the cells at RDY and the stream then confirm it
  if ready eq 0
    if v(rdy)[last] gt half
      if now gt 20n
        delete 302
        let ready = 1
        let paused = 1
        let event = 2
        set snapshot = cells_rdy.txt
        let report = (floor((now + 1f) / 100n) + 1) * 100n
      end
    end
  end
  let split_min = 0
  if powered eq 1
    if decided eq 0
      if ready eq 0
        .include $ROOT/benches/cell_split.inc
        let split_min = supply
        let row = 0
        while row lt 16
          let column = 0
          while column lt 16
            set left = split_$&row
            set cell = {$left}_$&column
            let split = abs({$cell}[last])
            let split_min = 0.5 * (split + split_min - abs(split - split_min))
            let column = column + 1
          end
          let row = row + 1
        end
        if split_min ge half
          let decided = 1
          let event = 1
          set snapshot = cells_race.txt
          let report = (floor((now + 1f) / 20n) + 1) * 20n
        end
      end
    end
  end

  if event gt 0
    .include $ROOT/benches/cell_split.inc
    echo "" > $snapshot
    let row = 0
    while row lt 16
      let column = 0
      while column lt 16
        set left = split_$&row
        set cell = {$left}_$&column
        let state = {$cell}[last]
        echo "$&row $&column $&state" >> $snapshot
        let column = column + 1
      end
      let row = row + 1
    end
    let split_mv = floor(split_min * 1000 + 0.5)
    if event eq 1
      echo "demo: race decided at t = $&shown ns, every cell split by $&split_mv mV or more, cell states in cells_race.txt"
    else
      echo "demo: RDY at t = $&shown ns, cell states in cells_rdy.txt, reading and streaming the 32 words"
    end
  end

  * a line every 100 ns, and every 20 ns in the race, which takes most of the run's time
  if tick * 10n le now + 1f
    let paused = 1
  end
  if report le now + 1f
    if ready eq 1
      echo "demo: reading and streaming, t = $&shown ns of about 1400 ns"
      let report = (floor((now + 1f) / 100n) + 1) * 100n
    else
      if powered eq 1
        if decided eq 1
          echo "demo: race decided, waiting for RDY, VDDA at $&vdda_mv mV, t = $&shown ns of about 1400 ns"
        else
          let split_mv = floor(split_min * 1000 + 0.5)
          echo "demo: power-up race, VDDA at $&vdda_mv mV, smallest cell split $&split_mv mV, t = $&shown ns of about 1400 ns"
        end
        let report = (floor((now + 1f) / 20n) + 1) * 20n
      else
        echo "demo: array off and cleared, t = $&shown ns of about 1400 ns"
        let report = (floor((now + 1f) / 100n) + 1) * 100n
      end
    end
  end
  while tick le 300
    if tick * 10n gt now + 1f
      break
    end
    delete $&tick
    let tick = tick + 1
  end

  * a pause that none of the stops explains is an analysis that ended in an error
  if paused eq 0
    echo "demo: the analysis stopped at t = $&shown ns"
    break
  end
  resume
  let pauses = pauses + 1
end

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
