gibkeysram array retention leakage
* checkerboard stored, wordlines held low by their drivers, bitlines left floating as an idle
* macro leaves them (no precharge, no hold, write drivers off, column 0 of each pair selected);
* the array's current is VDDA's plus what flows into the 32 bitlines, read at the end of a
* transient long enough for the floating bitlines to settle

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram_decoder.spice
.include $ROOT/cells/gibkeysram_prewr.spice
.include $ROOT/cells/gibkeysram_colmux.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

xarray abl0 abl1 abl2 abl3 abl4 abl5 abl6 abl7 abl8 abl9 abl10 abl11 abl12 abl13 abl14 abl15
+ ablb0 ablb1 ablb2 ablb3 ablb4 ablb5 ablb6 ablb7 ablb8 ablb9 ablb10 ablb11 ablb12 ablb13 ablb14 ablb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 gibkeysram_array

* bitline current meters
vmt0 bl0 abl0 0
vmc0 blb0 ablb0 0
vmt1 bl1 abl1 0
vmc1 blb1 ablb1 0
vmt2 bl2 abl2 0
vmc2 blb2 ablb2 0
vmt3 bl3 abl3 0
vmc3 blb3 ablb3 0
vmt4 bl4 abl4 0
vmc4 blb4 ablb4 0
vmt5 bl5 abl5 0
vmc5 blb5 ablb5 0
vmt6 bl6 abl6 0
vmc6 blb6 ablb6 0
vmt7 bl7 abl7 0
vmc7 blb7 ablb7 0
vmt8 bl8 abl8 0
vmc8 blb8 ablb8 0
vmt9 bl9 abl9 0
vmc9 blb9 ablb9 0
vmt10 bl10 abl10 0
vmc10 blb10 ablb10 0
vmt11 bl11 abl11 0
vmc11 blb11 ablb11 0
vmt12 bl12 abl12 0
vmc12 blb12 ablb12 0
vmt13 bl13 abl13 0
vmc13 blb13 ablb13 0
vmt14 bl14 abl14 0
vmc14 blb14 ablb14 0
vmt15 bl15 abl15 0
vmc15 blb15 ablb15 0

xdec ra0 ra0 ra0 ra0 wlen clr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 gibkeysram_decoder
xprewr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pre_b wen sel0 sel1 wd wd wd wd wd wd wd wd hold vdd 0 gibkeysram_prewr

xcolmux bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sel0 sel1 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 vdd 0 gibkeysram_colmux

* retention: no access, no precharge, no hold, write drivers off
vlow slow 0 0
vhigh shigh 0 {vdd}
xbra ra0 slow vdd 0 sg13g2_buf_2
xbwlen wlen slow vdd 0 sg13g2_buf_2
xbclr clr slow vdd 0 sg13g2_buf_2
xbpre pre_b shigh vdd 0 sg13g2_buf_2
xbwen wen slow vdd 0 sg13g2_buf_2
xbsel0 sel0 shigh vdd 0 sg13g2_buf_2
xbsel1 sel1 slow vdd 0 sg13g2_buf_2
xbwd wd slow vdd 0 sg13g2_buf_2
xbhold hold slow vdd 0 sg13g2_buf_2

.param stored=1
.include $ROOT/benches/stored_array.ic
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
.option method=gear

.control
* the bitlines start precharged, as a read leaves them, and float down to where the leakage
* of their own cells and drivers balances; this takes microseconds at fast and longer when
* cold, so the run is long and its steps grow once nothing moves
tran 100p 400u 0 20u uic
let array_current = -i(vdda) + (i(vmt0) + i(vmc0) + i(vmt1) + i(vmc1) + i(vmt2) + i(vmc2) + i(vmt3) + i(vmc3) + i(vmt4) + i(vmc4) + i(vmt5) + i(vmc5) + i(vmt6) + i(vmc6) + i(vmt7) + i(vmc7) + i(vmt8) + i(vmc8) + i(vmt9) + i(vmc9) + i(vmt10) + i(vmc10) + i(vmt11) + i(vmc11) + i(vmt12) + i(vmc12) + i(vmt13) + i(vmc13) + i(vmt14) + i(vmc14) + i(vmt15) + i(vmc15))
meas tran i_avg avg array_current from=320u to=400u
let i_array = i_avg * 1e9
echo "i_array_na = $&i_array"

* drift of each bitline over the last fifth of the run, and where the lines ended
let last = length(time) - 1
let index = vector(length(time))
let k = vecmax(index * (time le 320e-6))
let drift = 0
let lowest = v(bl0)[last]
let highest = v(bl0)[last]
let column = 0
while column lt 16
  set line = bl$&column
  let change = abs(v({$line})[last] - v({$line})[k])
  let drift = 0.5 * (drift + change + abs(drift - change))
  let lowest = 0.5 * (lowest + v({$line})[last] - abs(lowest - v({$line})[last]))
  let highest = 0.5 * (highest + v({$line})[last] + abs(highest - v({$line})[last]))
  set line = blb$&column
  let change = abs(v({$line})[last] - v({$line})[k])
  let drift = 0.5 * (drift + change + abs(drift - change))
  let lowest = 0.5 * (lowest + v({$line})[last] - abs(lowest - v({$line})[last]))
  let highest = 0.5 * (highest + v({$line})[last] + abs(highest - v({$line})[last]))
  let column = column + 1
end
let drift_mv = drift * 1000
let window_us = (time[last] - time[k]) * 1e6
echo "bitline_drift_mv = $&drift_mv"
echo "drift_window_us = $&window_us"
echo "bitline_low_v = $&lowest"
echo "bitline_high_v = $&highest"
.endc
.end
