gibkeysram_header bench: power-up, power-down clear and second power-up into the array
.include $ROOT/cells/gibkeysram_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* lower chgtol so that truncation control covers the small latch nodes. At the default, one
* long step across the step-done edge left the ready latch at its metastable point.
* trtol=1 holds the step shorter through the detector edges: at the default the fs run stopped
* with timestep too small just after vok rose.
.option method=gear rshunt=1e12 chgtol=1e-16 trtol=1

.param ton1=100n toff=1.6u ton2=2.3u tend=3.4u

* supplies, 10 mv of clock ripple on the header supply
vhdr vdd_hdr 0 sin({vdd} 0.01 50meg)
vdig vdd_dig 0 {vdd}

* pwr_en through a kit buffer
vpen pen_src 0 pwl(0 0 {ton1} 0 {ton1+0.2n} {vdd} {toff} {vdd} {toff+0.2n} 0 {ton2} 0 {ton2+0.2n} {vdd})
xpen pwr_en pen_src vdd_dig 0 sg13g2_buf_1

xhdr pwr_en vdd_hdr vdda clr rdy 0 gibkeysram_header

* rdy into a kit flop input and wire
xrdyload rdy_q rdy vdd_dig 0 sg13g2_buf_1
crdy rdy 0 10f

* wordline drivers follow clr: high while off, low through the race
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
* blb sits 10 mv up: a mismatch-free array otherwise stays metastable and resolves all 256 cells in one step, which stops the transient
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

* read current on vdda in retention: 300 ua peaks at 50 mhz
iread vdda 0 pwl(0 0 1.30u 0 1.301u 300u 1.302u 0 1.32u 0 1.321u 300u 1.322u 0
+ 1.34u 0 1.341u 300u 1.342u 0 1.36u 0 1.361u 300u 1.362u 0 1.38u 0 1.381u 300u 1.382u 0)

.control
save v(pwr_en) v(vdda) v(vdd_hdr) v(vdd_dig) v(rdy) v(clr) i(vhdr)
save v(xhdr.gate) v(xhdr.step_done) v(xhdr.step_seen) v(xhdr.vok) v(xhdr.gate_low)
let row = 0
while row lt 16
  let col = 0
  while col lt 16
    save v(xarr.xbit_{$&row}_{$&col}_q) v(xarr.xbit_{$&row}_{$&col}_qb)
    let col = col + 1
  end
  let row = row + 1
end

* 1 ns steps keep the integral of the ripple current accurate to well under 1 na
tran 2n 3.4u 0 1n

meas tran supply avg v(vdd_dig) from=10n to=90n
let half = supply/2
let level98 = 0.98*supply
let level90 = 0.9*supply

* smallest split and highest node over the array
let split_min = abs(v(xarr.xbit_0_0_q) - v(xarr.xbit_0_0_qb))
let node_max = v(vdda)
let row = 0
while row lt 16
  let col = 0
  while col lt 16
    let q = v(xarr.xbit_{$&row}_{$&col}_q)
    let qb = v(xarr.xbit_{$&row}_{$&col}_qb)
    let split = abs(q - qb)
    let split_min = (split lt split_min)*split + (split ge split_min)*split_min
    let node_max = (q gt node_max)*q + (q le node_max)*node_max
    let node_max = (qb gt node_max)*qb + (qb le node_max)*node_max
    let col = col + 1
  end
  let row = row + 1
end

* a failed measure leaves these at 1 s
let t_en1 = 1
let t_off_en = 1
let t_en2 = 1
let t_done1 = 1
let t_vok1 = 1
let t_rdy1 = 1
let t_vdda1 = 1
let t_cells1 = 1
let t_rdy2 = 1
let t_vdda2 = 1
let t_cells2 = 1
let t_cleared = 1
let gate_end = 1
let droop = 1
let q_ret = 1
let clr_on = 0
let clr_off = 1

meas tran t_en1 when v(pwr_en)=$&half rise=1
meas tran t_off_en when v(pwr_en)=$&half fall=1
meas tran t_en2 when v(pwr_en)=$&half rise=2
meas tran t_done1 when v(xhdr.step_done)=$&half rise=1
meas tran t_vok1 when v(xhdr.vok)=$&half rise=1
meas tran t_rdy1 when v(rdy)=$&half rise=1
meas tran t_vdda1 when v(vdda)=$&level98 rise=1
meas tran t_cells1 when split_min=$&level90 rise=1
meas tran t_rdy2 when v(rdy)=$&half rise=2
meas tran t_vdda2 when v(vdda)=$&level98 rise=1 td=2.0u
meas tran t_cells2 when split_min=$&level90 rise=1 td=2.0u
meas tran t_cleared when node_max=10m fall=1 td=1.6u
let vdrop = v(vdd_hdr) - v(vdda)
meas tran droop max vdrop from=1.29u to=1.40u
* integrate over whole ripple periods, crest to crest, because meas avg was off by up to 20 na
* on the ripple current.
meas tran q_ret integ i(vhdr) from=3.105u to=3.385u
let i_ret = q_ret/280n
meas tran gate_end avg v(xhdr.gate) from=3.32u to=3.40u
meas tran clr_on max v(clr) from=1.7u to=2.2u
meas tran clr_off max v(clr) from=1.0u to=1.5u

* power-up times
let settle1 = (t_vdda1 gt t_cells1)*t_vdda1 + (t_vdda1 le t_cells1)*t_cells1
let last1 = (settle1 gt t_rdy1)*settle1 + (settle1 le t_rdy1)*t_rdy1
let settle2 = (t_vdda2 gt t_cells2)*t_vdda2 + (t_vdda2 le t_cells2)*t_cells2
let last2 = (settle2 gt t_rdy2)*settle2 + (settle2 le t_rdy2)*t_rdy2
let t_wake_ns = (last1 - t_en1)*1e9
let t_wake2_ns = (last2 - t_en2)*1e9
let t_step_ns = (t_done1 - t_en1)*1e9
let t_plateau_ns = (t_vok1 - t_done1)*1e9
let t_clamp_ns = (t_rdy1 - t_vok1)*1e9
let rdy_margin_ns = (t_rdy1 - settle1)*1e9
let t_vdda_ns = (t_vdda1 - t_en1)*1e9
let t_cells_ns = (t_cells1 - t_en1)*1e9
let t_off_ns = (t_cleared - t_off_en)*1e9
let vdda_droop_mv = droop*1e3
let i_vdd_retention_na = -i_ret*1e9
let gate_retention_mv = gate_end*1e3
let clr_low_mv = clr_off*1e3
let clr_high_mv = clr_on*1e3

* transitions of each detector's output and of rdy in each power-up and in the power-down
* between them, counted at 20, 50 and 80% of the supply so that a runt shows up as a mismatch
let step_seen = v(xhdr.step_seen)
let gate_low = v(xhdr.gate_low)
let vok = v(xhdr.vok)
let points = length(time)
let stamp = time[1,points-1]
let first = stamp lt t_off_en
let down = (stamp ge t_off_en) * (stamp lt t_en2)
let second = stamp ge t_en2
foreach label step_seen gate_low vok rdy
  let s = {$label}
  let edges1 = 0
  let edges_down = 0
  let edges2 = 0
  let fewest = 1e3
  foreach fraction 0.2 0.5 0.8
    let level = $fraction*supply
    let above = s gt level
    let change = abs(above[1,points-1] - above[0,points-2])
    let count1 = mean(change*first)*length(change)
    let count_down = mean(change*down)*length(change)
    let count2 = mean(change*second)*length(change)
    let edges1 = (count1 gt edges1)*count1 + (count1 le edges1)*edges1
    let edges_down = (count_down gt edges_down)*count_down + (count_down le edges_down)*edges_down
    let edges2 = (count2 gt edges2)*count2 + (count2 le edges2)*edges2
    let fewest = (count1 lt fewest)*count1 + (count1 ge fewest)*fewest
    let fewest = (count2 lt fewest)*count2 + (count2 ge fewest)*fewest
  end

  * time of the edge from pwr_en rise, and its 20 to 80% rise time
  let level20 = 0.2*supply
  let level80 = 0.8*supply
  let mid1_{$label} = 1
  let mid2_{$label} = 1
  let low1_{$label} = 0
  let high1_{$label} = 1
  let low2_{$label} = 0
  let high2_{$label} = 1
  meas tran mid1_{$label} when s=$&half rise=1
  meas tran low1_{$label} when s=$&level20 rise=1
  meas tran high1_{$label} when s=$&level80 rise=1
  meas tran mid2_{$label} when s=$&half rise=1 td=$&t_en2
  meas tran low2_{$label} when s=$&level20 rise=1 td=$&t_en2
  meas tran high2_{$label} when s=$&level80 rise=1 td=$&t_en2
  let at1 = (mid1_{$label} - t_en1)*1e9
  let at2 = (mid2_{$label} - t_en2)*1e9
  let rise1 = (high1_{$label} - low1_{$label})*1e9
  let rise2 = (high2_{$label} - low2_{$label})*1e9
  let rise = (rise1 gt rise2)*rise1 + (rise1 le rise2)*rise2
  echo "edges1_{$label} = $&edges1"
  echo "edges2_{$label} = $&edges2"
  echo "edges_down_{$label} = $&edges_down"
  echo "edges_min_{$label} = $&fewest"
  echo "t1_{$label}_ns = $&at1"
  echo "t2_{$label}_ns = $&at2"
  echo "rise_{$label}_ns = $&rise"
end

* rdy after the later of its two set inputs, so negative if the latch set before its inputs did
let later1 = (mid1_gate_low gt mid1_vok)*mid1_gate_low + (mid1_gate_low le mid1_vok)*mid1_vok
let later2 = (mid2_gate_low gt mid2_vok)*mid2_gate_low + (mid2_gate_low le mid2_vok)*mid2_vok
let lag1 = mid1_rdy - later1
let lag2 = mid2_rdy - later2
let rdy_lag_ns = ((lag1 lt lag2)*lag1 + (lag1 ge lag2)*lag2)*1e9
echo "rdy_lag_ns = $&rdy_lag_ns"

* gate and vdda where their detectors trip in the first power-up
let t_gate_trip = 1
let t_vdda_trip = 1
let gate_trip = 1
let vdda_trip = 0
meas tran t_gate_trip when gate_low=$&half rise=1
meas tran t_vdda_trip when vok=$&half rise=1
meas tran gate_trip find v(xhdr.gate) at=$&t_gate_trip
meas tran vdda_trip find v(vdda) at=$&t_vdda_trip
let gate_trip_mv = gate_trip*1e3
let vdda_trip_pct = vdda_trip/supply*100
echo "gate_trip_mv = $&gate_trip_mv"
echo "vdda_trip_pct = $&vdda_trip_pct"

echo "t_wake_ns = $&t_wake_ns"
echo "t_wake2_ns = $&t_wake2_ns"
echo "t_step_ns = $&t_step_ns"
echo "t_plateau_ns = $&t_plateau_ns"
echo "t_clamp_ns = $&t_clamp_ns"
echo "t_vdda_ns = $&t_vdda_ns"
echo "t_cells_ns = $&t_cells_ns"
echo "rdy_margin_ns = $&rdy_margin_ns"
echo "vdda_droop_mv = $&vdda_droop_mv"
echo "i_vdd_retention_na = $&i_vdd_retention_na"
echo "gate_retention_mv = $&gate_retention_mv"
echo "t_off_ns = $&t_off_ns"
echo "clr_low_mv = $&clr_low_mv"
echo "clr_high_mv = $&clr_high_mv"
.endc
.end
