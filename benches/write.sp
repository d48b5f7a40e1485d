gibkeysram write time, one column
* 16 cells on column 0, each written from 0 to 1 by its own 2 ns wordline pulse

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram_decoder.spice
.include $ROOT/cells/gibkeysram_prewr.spice

.param period=4n start=4n

vdd vdd 0 {vdd}

* column 0
xc0 bl0 blb0 wl0 vdd 0 gibkeysram_bitcell
xc1 bl0 blb0 wl1 vdd 0 gibkeysram_bitcell
xc2 bl0 blb0 wl2 vdd 0 gibkeysram_bitcell
xc3 bl0 blb0 wl3 vdd 0 gibkeysram_bitcell
xc4 bl0 blb0 wl4 vdd 0 gibkeysram_bitcell
xc5 bl0 blb0 wl5 vdd 0 gibkeysram_bitcell
xc6 bl0 blb0 wl6 vdd 0 gibkeysram_bitcell
xc7 bl0 blb0 wl7 vdd 0 gibkeysram_bitcell
xc8 bl0 blb0 wl8 vdd 0 gibkeysram_bitcell
xc9 bl0 blb0 wl9 vdd 0 gibkeysram_bitcell
xc10 bl0 blb0 wl10 vdd 0 gibkeysram_bitcell
xc11 bl0 blb0 wl11 vdd 0 gibkeysram_bitcell
xc12 bl0 blb0 wl12 vdd 0 gibkeysram_bitcell
xc13 bl0 blb0 wl13 vdd 0 gibkeysram_bitcell
xc14 bl0 blb0 wl14 vdd 0 gibkeysram_bitcell
xc15 bl0 blb0 wl15 vdd 0 gibkeysram_bitcell
* bitline wire of the drawn array, as Magic extracts it
cbl bl0 0 15.5f
cblb blb0 0 15.5f

* wordline drivers and the column's precharge and write driver
xdec ra0 ra1 ra2 ra3 wlen clr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 gibkeysram_decoder
xprewr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pre_b wen sel0 sel1 wd0 wd0 wd0 wd0 wd0 wd0 wd0 wd0 hold vdd 0 gibkeysram_prewr

* stimulus through kit buffers; row r is written in the window start + r * period
vra0 sra0 0 pulse(0 {vdd} {start+1*period-0.5n} 50p 50p {1*period} {2*period})
vra1 sra1 0 pulse(0 {vdd} {start+2*period-0.5n} 50p 50p {2*period} {4*period})
vra2 sra2 0 pulse(0 {vdd} {start+4*period-0.5n} 50p 50p {4*period} {8*period})
vra3 sra3 0 pulse(0 {vdd} {start+8*period-0.5n} 50p 50p {8*period} {16*period})
vwlen swlen 0 pulse(0 {vdd} {start+1n} 50p 50p 2n {period})
vpre spre 0 pulse(0 {vdd} {start+0.5n} 50p 50p 3n {period})
vsel ssel 0 {vdd}
vzero szero 0 0
vwd swd 0 {vdd}
xbra0 ra0 sra0 vdd 0 sg13g2_buf_2
xbra1 ra1 sra1 vdd 0 sg13g2_buf_2
xbra2 ra2 sra2 vdd 0 sg13g2_buf_2
xbra3 ra3 sra3 vdd 0 sg13g2_buf_2
xbwlen wlen swlen vdd 0 sg13g2_buf_4
xbwen wen swlen vdd 0 sg13g2_buf_2
xbpre pre_b spre vdd 0 sg13g2_buf_4
xbsel0 sel0 ssel vdd 0 sg13g2_buf_2
xbsel1 sel1 szero vdd 0 sg13g2_buf_2
xbclr clr szero vdd 0 sg13g2_buf_2
xbhold hold szero vdd 0 sg13g2_buf_2
xbwd wd0 swd vdd 0 sg13g2_buf_2

.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.option method=gear

.control
save v(wl0) v(xc0.q) v(xc0.qb) v(wl1) v(xc1.q) v(xc1.qb) v(wl2) v(xc2.q) v(xc2.qb) v(wl3) v(xc3.q) v(xc3.qb) v(wl4) v(xc4.q) v(xc4.qb) v(wl5) v(xc5.q) v(xc5.qb) v(wl6) v(xc6.q) v(xc6.qb) v(wl7) v(xc7.q) v(xc7.qb) v(wl8) v(xc8.q) v(xc8.qb) v(wl9) v(xc9.q) v(xc9.qb) v(wl10) v(xc10.q) v(xc10.qb) v(wl11) v(xc11.q) v(xc11.qb) v(wl12) v(xc12.q) v(xc12.qb) v(wl13) v(xc13.q) v(xc13.qb) v(wl14) v(xc14.q) v(xc14.qb) v(wl15) v(xc15.q) v(xc15.qb)
tran 100p 70n uic

* timed by measure.write, which takes each row's window from start and period
wrdata write_waves.txt v(wl0) v(xc0.q) v(xc0.qb) v(wl1) v(xc1.q) v(xc1.qb) v(wl2) v(xc2.q) v(xc2.qb) v(wl3) v(xc3.q) v(xc3.qb) v(wl4) v(xc4.q) v(xc4.qb) v(wl5) v(xc5.q) v(xc5.qb) v(wl6) v(xc6.q) v(xc6.qb) v(wl7) v(xc7.q) v(xc7.qb) v(wl8) v(xc8.q) v(xc8.qb) v(wl9) v(xc9.q) v(xc9.qb) v(wl10) v(xc10.q) v(xc10.qb) v(wl11) v(xc11.q) v(xc11.qb) v(wl12) v(xc12.q) v(xc12.qb) v(wl13) v(xc13.q) v(xc13.qb) v(wl14) v(xc14.q) v(xc14.qb) v(wl15) v(xc15.q) v(xc15.qb)
.endc
.end
