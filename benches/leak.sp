gibkeysram array retention leakage
* checkerboard stored, wordlines held low by their drivers, bitlines precharged; the array's
* current is VDDA's plus what flows into the 32 bitlines, read at the end of the transient

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

.ic v(xarray.xbit_0_0.q)={vdd} v(xarray.xbit_0_0.qb)=0 v(xarray.xbit_0_1.q)=0 v(xarray.xbit_0_1.qb)={vdd} v(xarray.xbit_0_2.q)={vdd} v(xarray.xbit_0_2.qb)=0 v(xarray.xbit_0_3.q)=0 v(xarray.xbit_0_3.qb)={vdd}
.ic v(xarray.xbit_0_4.q)={vdd} v(xarray.xbit_0_4.qb)=0 v(xarray.xbit_0_5.q)=0 v(xarray.xbit_0_5.qb)={vdd} v(xarray.xbit_0_6.q)={vdd} v(xarray.xbit_0_6.qb)=0 v(xarray.xbit_0_7.q)=0 v(xarray.xbit_0_7.qb)={vdd}
.ic v(xarray.xbit_0_8.q)={vdd} v(xarray.xbit_0_8.qb)=0 v(xarray.xbit_0_9.q)=0 v(xarray.xbit_0_9.qb)={vdd} v(xarray.xbit_0_10.q)={vdd} v(xarray.xbit_0_10.qb)=0 v(xarray.xbit_0_11.q)=0 v(xarray.xbit_0_11.qb)={vdd}
.ic v(xarray.xbit_0_12.q)={vdd} v(xarray.xbit_0_12.qb)=0 v(xarray.xbit_0_13.q)=0 v(xarray.xbit_0_13.qb)={vdd} v(xarray.xbit_0_14.q)={vdd} v(xarray.xbit_0_14.qb)=0 v(xarray.xbit_0_15.q)=0 v(xarray.xbit_0_15.qb)={vdd}
.ic v(xarray.xbit_1_0.q)=0 v(xarray.xbit_1_0.qb)={vdd} v(xarray.xbit_1_1.q)={vdd} v(xarray.xbit_1_1.qb)=0 v(xarray.xbit_1_2.q)=0 v(xarray.xbit_1_2.qb)={vdd} v(xarray.xbit_1_3.q)={vdd} v(xarray.xbit_1_3.qb)=0
.ic v(xarray.xbit_1_4.q)=0 v(xarray.xbit_1_4.qb)={vdd} v(xarray.xbit_1_5.q)={vdd} v(xarray.xbit_1_5.qb)=0 v(xarray.xbit_1_6.q)=0 v(xarray.xbit_1_6.qb)={vdd} v(xarray.xbit_1_7.q)={vdd} v(xarray.xbit_1_7.qb)=0
.ic v(xarray.xbit_1_8.q)=0 v(xarray.xbit_1_8.qb)={vdd} v(xarray.xbit_1_9.q)={vdd} v(xarray.xbit_1_9.qb)=0 v(xarray.xbit_1_10.q)=0 v(xarray.xbit_1_10.qb)={vdd} v(xarray.xbit_1_11.q)={vdd} v(xarray.xbit_1_11.qb)=0
.ic v(xarray.xbit_1_12.q)=0 v(xarray.xbit_1_12.qb)={vdd} v(xarray.xbit_1_13.q)={vdd} v(xarray.xbit_1_13.qb)=0 v(xarray.xbit_1_14.q)=0 v(xarray.xbit_1_14.qb)={vdd} v(xarray.xbit_1_15.q)={vdd} v(xarray.xbit_1_15.qb)=0
.ic v(xarray.xbit_2_0.q)={vdd} v(xarray.xbit_2_0.qb)=0 v(xarray.xbit_2_1.q)=0 v(xarray.xbit_2_1.qb)={vdd} v(xarray.xbit_2_2.q)={vdd} v(xarray.xbit_2_2.qb)=0 v(xarray.xbit_2_3.q)=0 v(xarray.xbit_2_3.qb)={vdd}
.ic v(xarray.xbit_2_4.q)={vdd} v(xarray.xbit_2_4.qb)=0 v(xarray.xbit_2_5.q)=0 v(xarray.xbit_2_5.qb)={vdd} v(xarray.xbit_2_6.q)={vdd} v(xarray.xbit_2_6.qb)=0 v(xarray.xbit_2_7.q)=0 v(xarray.xbit_2_7.qb)={vdd}
.ic v(xarray.xbit_2_8.q)={vdd} v(xarray.xbit_2_8.qb)=0 v(xarray.xbit_2_9.q)=0 v(xarray.xbit_2_9.qb)={vdd} v(xarray.xbit_2_10.q)={vdd} v(xarray.xbit_2_10.qb)=0 v(xarray.xbit_2_11.q)=0 v(xarray.xbit_2_11.qb)={vdd}
.ic v(xarray.xbit_2_12.q)={vdd} v(xarray.xbit_2_12.qb)=0 v(xarray.xbit_2_13.q)=0 v(xarray.xbit_2_13.qb)={vdd} v(xarray.xbit_2_14.q)={vdd} v(xarray.xbit_2_14.qb)=0 v(xarray.xbit_2_15.q)=0 v(xarray.xbit_2_15.qb)={vdd}
.ic v(xarray.xbit_3_0.q)=0 v(xarray.xbit_3_0.qb)={vdd} v(xarray.xbit_3_1.q)={vdd} v(xarray.xbit_3_1.qb)=0 v(xarray.xbit_3_2.q)=0 v(xarray.xbit_3_2.qb)={vdd} v(xarray.xbit_3_3.q)={vdd} v(xarray.xbit_3_3.qb)=0
.ic v(xarray.xbit_3_4.q)=0 v(xarray.xbit_3_4.qb)={vdd} v(xarray.xbit_3_5.q)={vdd} v(xarray.xbit_3_5.qb)=0 v(xarray.xbit_3_6.q)=0 v(xarray.xbit_3_6.qb)={vdd} v(xarray.xbit_3_7.q)={vdd} v(xarray.xbit_3_7.qb)=0
.ic v(xarray.xbit_3_8.q)=0 v(xarray.xbit_3_8.qb)={vdd} v(xarray.xbit_3_9.q)={vdd} v(xarray.xbit_3_9.qb)=0 v(xarray.xbit_3_10.q)=0 v(xarray.xbit_3_10.qb)={vdd} v(xarray.xbit_3_11.q)={vdd} v(xarray.xbit_3_11.qb)=0
.ic v(xarray.xbit_3_12.q)=0 v(xarray.xbit_3_12.qb)={vdd} v(xarray.xbit_3_13.q)={vdd} v(xarray.xbit_3_13.qb)=0 v(xarray.xbit_3_14.q)=0 v(xarray.xbit_3_14.qb)={vdd} v(xarray.xbit_3_15.q)={vdd} v(xarray.xbit_3_15.qb)=0
.ic v(xarray.xbit_4_0.q)={vdd} v(xarray.xbit_4_0.qb)=0 v(xarray.xbit_4_1.q)=0 v(xarray.xbit_4_1.qb)={vdd} v(xarray.xbit_4_2.q)={vdd} v(xarray.xbit_4_2.qb)=0 v(xarray.xbit_4_3.q)=0 v(xarray.xbit_4_3.qb)={vdd}
.ic v(xarray.xbit_4_4.q)={vdd} v(xarray.xbit_4_4.qb)=0 v(xarray.xbit_4_5.q)=0 v(xarray.xbit_4_5.qb)={vdd} v(xarray.xbit_4_6.q)={vdd} v(xarray.xbit_4_6.qb)=0 v(xarray.xbit_4_7.q)=0 v(xarray.xbit_4_7.qb)={vdd}
.ic v(xarray.xbit_4_8.q)={vdd} v(xarray.xbit_4_8.qb)=0 v(xarray.xbit_4_9.q)=0 v(xarray.xbit_4_9.qb)={vdd} v(xarray.xbit_4_10.q)={vdd} v(xarray.xbit_4_10.qb)=0 v(xarray.xbit_4_11.q)=0 v(xarray.xbit_4_11.qb)={vdd}
.ic v(xarray.xbit_4_12.q)={vdd} v(xarray.xbit_4_12.qb)=0 v(xarray.xbit_4_13.q)=0 v(xarray.xbit_4_13.qb)={vdd} v(xarray.xbit_4_14.q)={vdd} v(xarray.xbit_4_14.qb)=0 v(xarray.xbit_4_15.q)=0 v(xarray.xbit_4_15.qb)={vdd}
.ic v(xarray.xbit_5_0.q)=0 v(xarray.xbit_5_0.qb)={vdd} v(xarray.xbit_5_1.q)={vdd} v(xarray.xbit_5_1.qb)=0 v(xarray.xbit_5_2.q)=0 v(xarray.xbit_5_2.qb)={vdd} v(xarray.xbit_5_3.q)={vdd} v(xarray.xbit_5_3.qb)=0
.ic v(xarray.xbit_5_4.q)=0 v(xarray.xbit_5_4.qb)={vdd} v(xarray.xbit_5_5.q)={vdd} v(xarray.xbit_5_5.qb)=0 v(xarray.xbit_5_6.q)=0 v(xarray.xbit_5_6.qb)={vdd} v(xarray.xbit_5_7.q)={vdd} v(xarray.xbit_5_7.qb)=0
.ic v(xarray.xbit_5_8.q)=0 v(xarray.xbit_5_8.qb)={vdd} v(xarray.xbit_5_9.q)={vdd} v(xarray.xbit_5_9.qb)=0 v(xarray.xbit_5_10.q)=0 v(xarray.xbit_5_10.qb)={vdd} v(xarray.xbit_5_11.q)={vdd} v(xarray.xbit_5_11.qb)=0
.ic v(xarray.xbit_5_12.q)=0 v(xarray.xbit_5_12.qb)={vdd} v(xarray.xbit_5_13.q)={vdd} v(xarray.xbit_5_13.qb)=0 v(xarray.xbit_5_14.q)=0 v(xarray.xbit_5_14.qb)={vdd} v(xarray.xbit_5_15.q)={vdd} v(xarray.xbit_5_15.qb)=0
.ic v(xarray.xbit_6_0.q)={vdd} v(xarray.xbit_6_0.qb)=0 v(xarray.xbit_6_1.q)=0 v(xarray.xbit_6_1.qb)={vdd} v(xarray.xbit_6_2.q)={vdd} v(xarray.xbit_6_2.qb)=0 v(xarray.xbit_6_3.q)=0 v(xarray.xbit_6_3.qb)={vdd}
.ic v(xarray.xbit_6_4.q)={vdd} v(xarray.xbit_6_4.qb)=0 v(xarray.xbit_6_5.q)=0 v(xarray.xbit_6_5.qb)={vdd} v(xarray.xbit_6_6.q)={vdd} v(xarray.xbit_6_6.qb)=0 v(xarray.xbit_6_7.q)=0 v(xarray.xbit_6_7.qb)={vdd}
.ic v(xarray.xbit_6_8.q)={vdd} v(xarray.xbit_6_8.qb)=0 v(xarray.xbit_6_9.q)=0 v(xarray.xbit_6_9.qb)={vdd} v(xarray.xbit_6_10.q)={vdd} v(xarray.xbit_6_10.qb)=0 v(xarray.xbit_6_11.q)=0 v(xarray.xbit_6_11.qb)={vdd}
.ic v(xarray.xbit_6_12.q)={vdd} v(xarray.xbit_6_12.qb)=0 v(xarray.xbit_6_13.q)=0 v(xarray.xbit_6_13.qb)={vdd} v(xarray.xbit_6_14.q)={vdd} v(xarray.xbit_6_14.qb)=0 v(xarray.xbit_6_15.q)=0 v(xarray.xbit_6_15.qb)={vdd}
.ic v(xarray.xbit_7_0.q)=0 v(xarray.xbit_7_0.qb)={vdd} v(xarray.xbit_7_1.q)={vdd} v(xarray.xbit_7_1.qb)=0 v(xarray.xbit_7_2.q)=0 v(xarray.xbit_7_2.qb)={vdd} v(xarray.xbit_7_3.q)={vdd} v(xarray.xbit_7_3.qb)=0
.ic v(xarray.xbit_7_4.q)=0 v(xarray.xbit_7_4.qb)={vdd} v(xarray.xbit_7_5.q)={vdd} v(xarray.xbit_7_5.qb)=0 v(xarray.xbit_7_6.q)=0 v(xarray.xbit_7_6.qb)={vdd} v(xarray.xbit_7_7.q)={vdd} v(xarray.xbit_7_7.qb)=0
.ic v(xarray.xbit_7_8.q)=0 v(xarray.xbit_7_8.qb)={vdd} v(xarray.xbit_7_9.q)={vdd} v(xarray.xbit_7_9.qb)=0 v(xarray.xbit_7_10.q)=0 v(xarray.xbit_7_10.qb)={vdd} v(xarray.xbit_7_11.q)={vdd} v(xarray.xbit_7_11.qb)=0
.ic v(xarray.xbit_7_12.q)=0 v(xarray.xbit_7_12.qb)={vdd} v(xarray.xbit_7_13.q)={vdd} v(xarray.xbit_7_13.qb)=0 v(xarray.xbit_7_14.q)=0 v(xarray.xbit_7_14.qb)={vdd} v(xarray.xbit_7_15.q)={vdd} v(xarray.xbit_7_15.qb)=0
.ic v(xarray.xbit_8_0.q)={vdd} v(xarray.xbit_8_0.qb)=0 v(xarray.xbit_8_1.q)=0 v(xarray.xbit_8_1.qb)={vdd} v(xarray.xbit_8_2.q)={vdd} v(xarray.xbit_8_2.qb)=0 v(xarray.xbit_8_3.q)=0 v(xarray.xbit_8_3.qb)={vdd}
.ic v(xarray.xbit_8_4.q)={vdd} v(xarray.xbit_8_4.qb)=0 v(xarray.xbit_8_5.q)=0 v(xarray.xbit_8_5.qb)={vdd} v(xarray.xbit_8_6.q)={vdd} v(xarray.xbit_8_6.qb)=0 v(xarray.xbit_8_7.q)=0 v(xarray.xbit_8_7.qb)={vdd}
.ic v(xarray.xbit_8_8.q)={vdd} v(xarray.xbit_8_8.qb)=0 v(xarray.xbit_8_9.q)=0 v(xarray.xbit_8_9.qb)={vdd} v(xarray.xbit_8_10.q)={vdd} v(xarray.xbit_8_10.qb)=0 v(xarray.xbit_8_11.q)=0 v(xarray.xbit_8_11.qb)={vdd}
.ic v(xarray.xbit_8_12.q)={vdd} v(xarray.xbit_8_12.qb)=0 v(xarray.xbit_8_13.q)=0 v(xarray.xbit_8_13.qb)={vdd} v(xarray.xbit_8_14.q)={vdd} v(xarray.xbit_8_14.qb)=0 v(xarray.xbit_8_15.q)=0 v(xarray.xbit_8_15.qb)={vdd}
.ic v(xarray.xbit_9_0.q)=0 v(xarray.xbit_9_0.qb)={vdd} v(xarray.xbit_9_1.q)={vdd} v(xarray.xbit_9_1.qb)=0 v(xarray.xbit_9_2.q)=0 v(xarray.xbit_9_2.qb)={vdd} v(xarray.xbit_9_3.q)={vdd} v(xarray.xbit_9_3.qb)=0
.ic v(xarray.xbit_9_4.q)=0 v(xarray.xbit_9_4.qb)={vdd} v(xarray.xbit_9_5.q)={vdd} v(xarray.xbit_9_5.qb)=0 v(xarray.xbit_9_6.q)=0 v(xarray.xbit_9_6.qb)={vdd} v(xarray.xbit_9_7.q)={vdd} v(xarray.xbit_9_7.qb)=0
.ic v(xarray.xbit_9_8.q)=0 v(xarray.xbit_9_8.qb)={vdd} v(xarray.xbit_9_9.q)={vdd} v(xarray.xbit_9_9.qb)=0 v(xarray.xbit_9_10.q)=0 v(xarray.xbit_9_10.qb)={vdd} v(xarray.xbit_9_11.q)={vdd} v(xarray.xbit_9_11.qb)=0
.ic v(xarray.xbit_9_12.q)=0 v(xarray.xbit_9_12.qb)={vdd} v(xarray.xbit_9_13.q)={vdd} v(xarray.xbit_9_13.qb)=0 v(xarray.xbit_9_14.q)=0 v(xarray.xbit_9_14.qb)={vdd} v(xarray.xbit_9_15.q)={vdd} v(xarray.xbit_9_15.qb)=0
.ic v(xarray.xbit_10_0.q)={vdd} v(xarray.xbit_10_0.qb)=0 v(xarray.xbit_10_1.q)=0 v(xarray.xbit_10_1.qb)={vdd} v(xarray.xbit_10_2.q)={vdd} v(xarray.xbit_10_2.qb)=0 v(xarray.xbit_10_3.q)=0 v(xarray.xbit_10_3.qb)={vdd}
.ic v(xarray.xbit_10_4.q)={vdd} v(xarray.xbit_10_4.qb)=0 v(xarray.xbit_10_5.q)=0 v(xarray.xbit_10_5.qb)={vdd} v(xarray.xbit_10_6.q)={vdd} v(xarray.xbit_10_6.qb)=0 v(xarray.xbit_10_7.q)=0 v(xarray.xbit_10_7.qb)={vdd}
.ic v(xarray.xbit_10_8.q)={vdd} v(xarray.xbit_10_8.qb)=0 v(xarray.xbit_10_9.q)=0 v(xarray.xbit_10_9.qb)={vdd} v(xarray.xbit_10_10.q)={vdd} v(xarray.xbit_10_10.qb)=0 v(xarray.xbit_10_11.q)=0 v(xarray.xbit_10_11.qb)={vdd}
.ic v(xarray.xbit_10_12.q)={vdd} v(xarray.xbit_10_12.qb)=0 v(xarray.xbit_10_13.q)=0 v(xarray.xbit_10_13.qb)={vdd} v(xarray.xbit_10_14.q)={vdd} v(xarray.xbit_10_14.qb)=0 v(xarray.xbit_10_15.q)=0 v(xarray.xbit_10_15.qb)={vdd}
.ic v(xarray.xbit_11_0.q)=0 v(xarray.xbit_11_0.qb)={vdd} v(xarray.xbit_11_1.q)={vdd} v(xarray.xbit_11_1.qb)=0 v(xarray.xbit_11_2.q)=0 v(xarray.xbit_11_2.qb)={vdd} v(xarray.xbit_11_3.q)={vdd} v(xarray.xbit_11_3.qb)=0
.ic v(xarray.xbit_11_4.q)=0 v(xarray.xbit_11_4.qb)={vdd} v(xarray.xbit_11_5.q)={vdd} v(xarray.xbit_11_5.qb)=0 v(xarray.xbit_11_6.q)=0 v(xarray.xbit_11_6.qb)={vdd} v(xarray.xbit_11_7.q)={vdd} v(xarray.xbit_11_7.qb)=0
.ic v(xarray.xbit_11_8.q)=0 v(xarray.xbit_11_8.qb)={vdd} v(xarray.xbit_11_9.q)={vdd} v(xarray.xbit_11_9.qb)=0 v(xarray.xbit_11_10.q)=0 v(xarray.xbit_11_10.qb)={vdd} v(xarray.xbit_11_11.q)={vdd} v(xarray.xbit_11_11.qb)=0
.ic v(xarray.xbit_11_12.q)=0 v(xarray.xbit_11_12.qb)={vdd} v(xarray.xbit_11_13.q)={vdd} v(xarray.xbit_11_13.qb)=0 v(xarray.xbit_11_14.q)=0 v(xarray.xbit_11_14.qb)={vdd} v(xarray.xbit_11_15.q)={vdd} v(xarray.xbit_11_15.qb)=0
.ic v(xarray.xbit_12_0.q)={vdd} v(xarray.xbit_12_0.qb)=0 v(xarray.xbit_12_1.q)=0 v(xarray.xbit_12_1.qb)={vdd} v(xarray.xbit_12_2.q)={vdd} v(xarray.xbit_12_2.qb)=0 v(xarray.xbit_12_3.q)=0 v(xarray.xbit_12_3.qb)={vdd}
.ic v(xarray.xbit_12_4.q)={vdd} v(xarray.xbit_12_4.qb)=0 v(xarray.xbit_12_5.q)=0 v(xarray.xbit_12_5.qb)={vdd} v(xarray.xbit_12_6.q)={vdd} v(xarray.xbit_12_6.qb)=0 v(xarray.xbit_12_7.q)=0 v(xarray.xbit_12_7.qb)={vdd}
.ic v(xarray.xbit_12_8.q)={vdd} v(xarray.xbit_12_8.qb)=0 v(xarray.xbit_12_9.q)=0 v(xarray.xbit_12_9.qb)={vdd} v(xarray.xbit_12_10.q)={vdd} v(xarray.xbit_12_10.qb)=0 v(xarray.xbit_12_11.q)=0 v(xarray.xbit_12_11.qb)={vdd}
.ic v(xarray.xbit_12_12.q)={vdd} v(xarray.xbit_12_12.qb)=0 v(xarray.xbit_12_13.q)=0 v(xarray.xbit_12_13.qb)={vdd} v(xarray.xbit_12_14.q)={vdd} v(xarray.xbit_12_14.qb)=0 v(xarray.xbit_12_15.q)=0 v(xarray.xbit_12_15.qb)={vdd}
.ic v(xarray.xbit_13_0.q)=0 v(xarray.xbit_13_0.qb)={vdd} v(xarray.xbit_13_1.q)={vdd} v(xarray.xbit_13_1.qb)=0 v(xarray.xbit_13_2.q)=0 v(xarray.xbit_13_2.qb)={vdd} v(xarray.xbit_13_3.q)={vdd} v(xarray.xbit_13_3.qb)=0
.ic v(xarray.xbit_13_4.q)=0 v(xarray.xbit_13_4.qb)={vdd} v(xarray.xbit_13_5.q)={vdd} v(xarray.xbit_13_5.qb)=0 v(xarray.xbit_13_6.q)=0 v(xarray.xbit_13_6.qb)={vdd} v(xarray.xbit_13_7.q)={vdd} v(xarray.xbit_13_7.qb)=0
.ic v(xarray.xbit_13_8.q)=0 v(xarray.xbit_13_8.qb)={vdd} v(xarray.xbit_13_9.q)={vdd} v(xarray.xbit_13_9.qb)=0 v(xarray.xbit_13_10.q)=0 v(xarray.xbit_13_10.qb)={vdd} v(xarray.xbit_13_11.q)={vdd} v(xarray.xbit_13_11.qb)=0
.ic v(xarray.xbit_13_12.q)=0 v(xarray.xbit_13_12.qb)={vdd} v(xarray.xbit_13_13.q)={vdd} v(xarray.xbit_13_13.qb)=0 v(xarray.xbit_13_14.q)=0 v(xarray.xbit_13_14.qb)={vdd} v(xarray.xbit_13_15.q)={vdd} v(xarray.xbit_13_15.qb)=0
.ic v(xarray.xbit_14_0.q)={vdd} v(xarray.xbit_14_0.qb)=0 v(xarray.xbit_14_1.q)=0 v(xarray.xbit_14_1.qb)={vdd} v(xarray.xbit_14_2.q)={vdd} v(xarray.xbit_14_2.qb)=0 v(xarray.xbit_14_3.q)=0 v(xarray.xbit_14_3.qb)={vdd}
.ic v(xarray.xbit_14_4.q)={vdd} v(xarray.xbit_14_4.qb)=0 v(xarray.xbit_14_5.q)=0 v(xarray.xbit_14_5.qb)={vdd} v(xarray.xbit_14_6.q)={vdd} v(xarray.xbit_14_6.qb)=0 v(xarray.xbit_14_7.q)=0 v(xarray.xbit_14_7.qb)={vdd}
.ic v(xarray.xbit_14_8.q)={vdd} v(xarray.xbit_14_8.qb)=0 v(xarray.xbit_14_9.q)=0 v(xarray.xbit_14_9.qb)={vdd} v(xarray.xbit_14_10.q)={vdd} v(xarray.xbit_14_10.qb)=0 v(xarray.xbit_14_11.q)=0 v(xarray.xbit_14_11.qb)={vdd}
.ic v(xarray.xbit_14_12.q)={vdd} v(xarray.xbit_14_12.qb)=0 v(xarray.xbit_14_13.q)=0 v(xarray.xbit_14_13.qb)={vdd} v(xarray.xbit_14_14.q)={vdd} v(xarray.xbit_14_14.qb)=0 v(xarray.xbit_14_15.q)=0 v(xarray.xbit_14_15.qb)={vdd}
.ic v(xarray.xbit_15_0.q)=0 v(xarray.xbit_15_0.qb)={vdd} v(xarray.xbit_15_1.q)={vdd} v(xarray.xbit_15_1.qb)=0 v(xarray.xbit_15_2.q)=0 v(xarray.xbit_15_2.qb)={vdd} v(xarray.xbit_15_3.q)={vdd} v(xarray.xbit_15_3.qb)=0
.ic v(xarray.xbit_15_4.q)=0 v(xarray.xbit_15_4.qb)={vdd} v(xarray.xbit_15_5.q)={vdd} v(xarray.xbit_15_5.qb)=0 v(xarray.xbit_15_6.q)=0 v(xarray.xbit_15_6.qb)={vdd} v(xarray.xbit_15_7.q)={vdd} v(xarray.xbit_15_7.qb)=0
.ic v(xarray.xbit_15_8.q)=0 v(xarray.xbit_15_8.qb)={vdd} v(xarray.xbit_15_9.q)={vdd} v(xarray.xbit_15_9.qb)=0 v(xarray.xbit_15_10.q)=0 v(xarray.xbit_15_10.qb)={vdd} v(xarray.xbit_15_11.q)={vdd} v(xarray.xbit_15_11.qb)=0
.ic v(xarray.xbit_15_12.q)=0 v(xarray.xbit_15_12.qb)={vdd} v(xarray.xbit_15_13.q)={vdd} v(xarray.xbit_15_13.qb)=0 v(xarray.xbit_15_14.q)=0 v(xarray.xbit_15_14.qb)={vdd} v(xarray.xbit_15_15.q)={vdd} v(xarray.xbit_15_15.qb)=0
.option method=gear

.control
tran 100p 30n uic
let array_current = -i(vdda) + (i(vmt0) + i(vmc0) + i(vmt1) + i(vmc1) + i(vmt2) + i(vmc2) + i(vmt3) + i(vmc3) + i(vmt4) + i(vmc4) + i(vmt5) + i(vmc5) + i(vmt6) + i(vmc6) + i(vmt7) + i(vmc7) + i(vmt8) + i(vmc8) + i(vmt9) + i(vmc9) + i(vmt10) + i(vmc10) + i(vmt11) + i(vmc11) + i(vmt12) + i(vmc12) + i(vmt13) + i(vmc13) + i(vmt14) + i(vmc14) + i(vmt15) + i(vmc15))
meas tran i_avg avg array_current from=25n to=30n
let i_array = i_avg * 1e9
echo "i_array_na = $&i_array"
meas tran i_vdda avg i(vdda) from=25n to=30n
.endc
.end
