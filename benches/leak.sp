gibkeysram array retention leakage
* checkerboard stored, wordlines held low by their drivers, bitlines precharged; the array's
* current is VDDA's plus what flows into the 32 bitlines, read at the end of the transient

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram_decoder.spice
.include $ROOT/cells/gibkeysram_prewr.spice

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
+ pre_b wen sel0 sel0 wd wd wd wd wd wd wd wd hold vdd 0 gibkeysram_prewr

* retention: no access, precharge on, no hold
vlow slow 0 0
xbra ra0 slow vdd 0 sg13g2_buf_2
xbwlen wlen slow vdd 0 sg13g2_buf_2
xbclr clr slow vdd 0 sg13g2_buf_2
xbpre pre_b slow vdd 0 sg13g2_buf_2
xbwen wen slow vdd 0 sg13g2_buf_2
xbsel sel0 slow vdd 0 sg13g2_buf_2
xbwd wd slow vdd 0 sg13g2_buf_2
xbhold hold slow vdd 0 sg13g2_buf_2

.param stored=1
.include $ROOT/benches/stored_array.ic
.option method=gear

.control
tran 100p 30n uic
let array_current = -i(vdda) + (i(vmt0) + i(vmc0) + i(vmt1) + i(vmc1) + i(vmt2) + i(vmc2) + i(vmt3) + i(vmc3) + i(vmt4) + i(vmc4) + i(vmt5) + i(vmc5) + i(vmt6) + i(vmc6) + i(vmt7) + i(vmc7) + i(vmt8) + i(vmc8) + i(vmt9) + i(vmc9) + i(vmt10) + i(vmc10) + i(vmt11) + i(vmc11) + i(vmt12) + i(vmc12) + i(vmt13) + i(vmc13) + i(vmt14) + i(vmc14) + i(vmt15) + i(vmc15))
meas tran i_avg avg array_current from=25n to=30n
let i_array = i_avg * 1e9
echo "i_array_na = $&i_array"
.endc
.end
