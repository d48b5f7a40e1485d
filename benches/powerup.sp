gibkeysram power-up response against the enrollment
* one mismatch draw, powered up first at the row's temperature and supply, then at the enrollment
* point (25 C, 1.2 V); each power-up runs from a cleared array with the clock running until RDY

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness

* PWR_EN rises at 20 ns, once the header's gate is up from the zero start; no access
vpwr spwr 0 pwl(0 0 20n 0 20.1n {vdd})
vlow slow 0 0
xdrive spwr slow slow slow slow slow slow slow slow slow slow slow slow slow slow slow
+ pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 gibkeysram_drivers

* thermometer: a diode-connected device on 1 uA shows which temperature each run had
itherm vdd therm 1u
xtherm therm therm 0 0 sg13_lv_nmos w=1u l=1u

.option method=trap chgtol=1e-16 reltol=5e-4 klu
* half the default relative tolerance: at the default the decided cells moved by up to 3 of 256
* against a tighter run, at half of it by at most 1 (design notes, convergence of the response);
* the KLU solver gave the same counts in about a tenth less time
* both runs start from zero (uic): every state is set while PWR_EN is low, and the operating
* point of the harness failed at several corners

.control
save v(rdy) v(therm)
.include $ROOT/benches/cell_save.inc
stop when v(rdy) gt 0.8
tran 1n 1500n 0 0.25n uic
let last = length(time) - 1
let ready = time[last] * 1e9
let thermometer = v(therm)[last] * 1e3
echo "t_ready_point_ns = $&ready"
echo "therm_point_mv = $&thermometer"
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

alterparam vdd = 1.2
reset
option temp = 25
stop when v(rdy) gt 0.8
tran 1n 1500n 0 0.25n uic
let last = length(time) - 1
let ready = time[last] * 1e9
let thermometer = v(therm)[last] * 1e3
echo "t_ready_enroll_ns = $&ready"
echo "therm_enroll_mv = $&thermometer"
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
