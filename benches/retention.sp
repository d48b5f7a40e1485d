gibkeysram_header retention: the header and the array held for 1 ms after a power-up
.include $ROOT/cells/gibkeysram_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear rshunt=1e12 chgtol=1e-16

* a quiet supply: a clock ripple would hold the step near 1 ns for the whole millisecond
vhdr vdd_hdr 0 {vdd}
vdig vdd_dig 0 {vdd}

* pwr_en through a kit buffer
vpen pen_src 0 pwl(0 0 100n 0 100.2n {vdd})
xpen pwr_en pen_src vdd_dig 0 sg13g2_buf_1

xhdr pwr_en vdd_hdr vdda clr rdy 0 gibkeysram_header

* rdy into a kit flop input and wire
xrdyload rdy_q rdy vdd_dig 0 sg13g2_buf_1
crdy rdy 0 10f

* wordline drivers follow clr
xwd0 wl0 clr vdd_dig 0 sg13g2_buf_1
xwd1 wl1 clr vdd_dig 0 sg13g2_buf_1
xwd2 wl2 clr vdd_dig 0 sg13g2_buf_1
xwd3 wl3 clr vdd_dig 0 sg13g2_buf_1
xwd4 wl4 clr vdd_dig 0 sg13g2_buf_1
xwd5 wl5 clr vdd_dig 0 sg13g2_buf_1
xwd6 wl6 clr vdd_dig 0 sg13g2_buf_1
xwd7 wl7 clr vdd_dig 0 sg13g2_buf_1
xwd8 wl8 clr vdd_dig 0 sg13g2_buf_1
xwd9 wl9 clr vdd_dig 0 sg13g2_buf_1
xwd10 wl10 clr vdd_dig 0 sg13g2_buf_1
xwd11 wl11 clr vdd_dig 0 sg13g2_buf_1
xwd12 wl12 clr vdd_dig 0 sg13g2_buf_1
xwd13 wl13 clr vdd_dig 0 sg13g2_buf_1
xwd14 wl14 clr vdd_dig 0 sg13g2_buf_1
xwd15 wl15 clr vdd_dig 0 sg13g2_buf_1
cclr clr 0 20f

* bitlines held at vss by the hold devices
* blb sits 10 mv up: a mismatch-free array otherwise stays metastable and resolves all 256 cells in one step
vblbhold blb_hold 0 10m
rbl0 bl0 0 1k
rbl1 bl1 0 1k
rbl2 bl2 0 1k
rbl3 bl3 0 1k
rbl4 bl4 0 1k
rbl5 bl5 0 1k
rbl6 bl6 0 1k
rbl7 bl7 0 1k
rbl8 bl8 0 1k
rbl9 bl9 0 1k
rbl10 bl10 0 1k
rbl11 bl11 0 1k
rbl12 bl12 0 1k
rbl13 bl13 0 1k
rbl14 bl14 0 1k
rbl15 bl15 0 1k
rblb0 blb0 blb_hold 1k
rblb1 blb1 blb_hold 1k
rblb2 blb2 blb_hold 1k
rblb3 blb3 blb_hold 1k
rblb4 blb4 blb_hold 1k
rblb5 blb5 blb_hold 1k
rblb6 blb6 blb_hold 1k
rblb7 blb7 blb_hold 1k
rblb8 blb8 blb_hold 1k
rblb9 blb9 blb_hold 1k
rblb10 blb10 blb_hold 1k
rblb11 blb11 blb_hold 1k
rblb12 blb12 blb_hold 1k
rblb13 blb13 blb_hold 1k
rblb14 blb14 blb_hold 1k
rblb15 blb15 blb_hold 1k

xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 gibkeysram_array
cvdda vdda 0 50f

* step guard: its corners hold every step to 1 ns for the first 1.1 us, through the power-up
* and the setting of rdy, and the long maximum step of the hold applies only after it
vguard guard 0 pulse(0 1 0 1n 1n 1n 4n 275)
rguard guard 0 1meg

.control
save v(pwr_en) v(vdda) v(vdd_hdr) v(vdd_dig) v(rdy) v(xhdr.gate) i(vhdr)

tran 10n 1.0012m 0 10u

meas tran supply avg v(vdd_dig) from=10n to=90n
let half = supply/2

* a failed measure leaves these at 1 s, or at the rail that fails the check
let t_en = 1
let t_rdy = 1
let gate_max = 1
let gate_end = 1
let rdy_min = 0
let vdda_min = 0
let i_end = 1
meas tran t_en when v(pwr_en)=$&half rise=1
meas tran t_rdy when v(rdy)=$&half rise=1
meas tran gate_max max v(xhdr.gate) from=1.1u to=1.0011m
meas tran gate_end find v(xhdr.gate) at=1.0011m
meas tran rdy_min min v(rdy) from=1.1u to=1.0011m
meas tran vdda_min min v(vdda) from=1.1u to=1.0011m
meas tran i_end avg i(vhdr) from=0.9011m to=1.0011m

* every transition of rdy over the whole run, rising or falling
let high = v(rdy) gt half
let points = length(high)
let change = abs(high[1,points-1] - high[0,points-2])
let rdy_edges = mean(change)*length(change)

* points of the hold with the gate off vss or rdy off vdd
let hold = (time ge 1.1u) * (time le 1.0011m)
let gate_off = v(xhdr.gate) gt 10m
let rdy_off = v(rdy) lt 0.9*supply
let faults = gate_off + rdy_off
let hold_points = mean(hold)*length(hold)
let hold_faults = mean((faults gt 0)*hold)*length(hold)

let t_rdy_ns = (t_rdy - t_en)*1e9
let hold_ms = (1.0011m - 1.1u)*1e3
let gate_max_mv = gate_max*1e3
let gate_end_mv = gate_end*1e3
let rdy_min_mv = rdy_min*1e3
let rdy_min_pct = rdy_min/supply*100
let vdda_min_pct = vdda_min/supply*100
let i_vdd_na = -i_end*1e9
echo "t_rdy_ns = $&t_rdy_ns"
echo "rdy_edges = $&rdy_edges"
echo "hold_ms = $&hold_ms"
echo "hold_points = $&hold_points"
echo "hold_faults = $&hold_faults"
echo "gate_max_mv = $&gate_max_mv"
echo "gate_end_mv = $&gate_end_mv"
echo "rdy_min_mv = $&rdy_min_mv"
echo "rdy_min_pct = $&rdy_min_pct"
echo "vdda_min_pct = $&vdda_min_pct"
echo "i_vdd_hold_na = $&i_vdd_na"
.endc
.end
