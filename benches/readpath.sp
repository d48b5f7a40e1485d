read path through the column mux
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* SAE follows the wordline closely, so the split at slow is near the 150 mV design point
.param saedelay=0.15n

vdd vdd 0 {vdd}
vss vss 0 0

* clock rises at 10, 30, 50, 70 and 90 ns
vprechargesource prechargesource 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xprechargebuffer precharge_b prechargesource vdd vss sg13g2_buf_4
vsaesource saesource 0 pulse(0 {vdd} {10.8n+saedelay} 100p 100p {9.1n-saedelay} 20n)
xsaebuffer sae saesource vdd vss sg13g2_buf_4

* rows: read 0 row 1, read 1 row 0, read 2 row 0, read 3 row 1, read 4 row 1
vwordsource0 wordsource0 0 pwl(0 0 30.8n 0 30.9n {vdd} 39.5n {vdd} 39.6n 0 50.8n 0 50.9n {vdd} 59.5n {vdd} 59.6n 0)
vwordsource1 wordsource1 0 pwl(0 0 10.8n 0 10.9n {vdd} 19.5n {vdd} 19.6n 0 70.8n 0 70.9n {vdd} 79.5n {vdd} 79.6n 0 90.8n 0 90.9n {vdd} 99.5n {vdd} 99.6n 0)
xwordbuffer0 wl0 wordsource0 vdd vss sg13g2_buf_4
xwordbuffer1 wl1 wordsource1 vdd vss sg13g2_buf_4
vwordidle wordidle 0 0
* wire and the gates of the 14 cells left out of each row
cwl0 wl0 vss 14f
cwl1 wl1 vss 14f

* selects: column 0 for reads 0, 1 and 3, column 1 for reads 2 and 4
* both low from the end of read 3, before the bitlines are precharged, to exercise the idle pull-up
vselsource0 selsource0 0 pwl(0 {vdd} 50.3n {vdd} 50.4n 0 70.3n 0 70.4n {vdd} 79.6n {vdd} 79.7n 0)
vselsource1 selsource1 0 pwl(0 0 50.3n 0 50.4n {vdd} 70.3n {vdd} 70.4n 0 90.3n 0 90.4n {vdd})
xselbuffer0 sel0 selsource0 vdd vss sg13g2_buf_1
xselbuffer1 sel1 selsource1 vdd vss sg13g2_buf_1

* precharge and equalise of columns 0 and 1
xprecharge0 bl0 precharge_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xprechargeb0 blb0 precharge_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xequalise0 bl0 precharge_b blb0 vdd sg13_lv_pmos w=1u l=0.13u
xprecharge1 bl1 precharge_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xprechargeb1 blb1 precharge_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xequalise1 bl1 precharge_b blb1 vdd sg13_lv_pmos w=1u l=0.13u

* columns 0 and 1: 16 cells and the estimated wire of the array
xcell0_0 bl0 blb0 wl0 vdd vss gibkeysram_bitcell
xcell0_1 bl0 blb0 wl1 vdd vss gibkeysram_bitcell
xcell0_2 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_3 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_4 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_5 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_6 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_7 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_8 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_9 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_10 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_11 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_12 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_13 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_14 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
xcell0_15 bl0 blb0 wordidle vdd vss gibkeysram_bitcell
cbl0 bl0 vss 7.2f
cblb0 blb0 vss 7.2f
xcell1_0 bl1 blb1 wl0 vdd vss gibkeysram_bitcell
xcell1_1 bl1 blb1 wl1 vdd vss gibkeysram_bitcell
xcell1_2 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_3 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_4 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_5 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_6 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_7 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_8 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_9 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_10 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_11 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_12 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_13 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_14 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
xcell1_15 bl1 blb1 wordidle vdd vss gibkeysram_bitcell
cbl1 bl1 vss 7.2f
cblb1 blb1 vss 7.2f

* bits 1 to 7 see a fixed 200 mV split that reads as 1
vbitlineidle bitlineidle 0 {vdd-0.2}

xcolmux bl0 bl1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ blb0 blb1 bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle bitlineidle
+ sel0 sel1 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 vdd vss gibkeysram_colmux

* sense amplifiers and the q pin loads
xsa0 dl0 dlb0 sae q0 vdd vss gibkeysram_sa
xload0 loadout0 q0 vdd vss sg13g2_inv_1
cwire0 q0 vss 20f
xsa1 dl1 dlb1 sae q1 vdd vss gibkeysram_sa
xload1 loadout1 q1 vdd vss sg13g2_inv_1
cwire1 q1 vss 20f
xsa2 dl2 dlb2 sae q2 vdd vss gibkeysram_sa
xload2 loadout2 q2 vdd vss sg13g2_inv_1
cwire2 q2 vss 20f
xsa3 dl3 dlb3 sae q3 vdd vss gibkeysram_sa
xload3 loadout3 q3 vdd vss sg13g2_inv_1
cwire3 q3 vss 20f
xsa4 dl4 dlb4 sae q4 vdd vss gibkeysram_sa
xload4 loadout4 q4 vdd vss sg13g2_inv_1
cwire4 q4 vss 20f
xsa5 dl5 dlb5 sae q5 vdd vss gibkeysram_sa
xload5 loadout5 q5 vdd vss sg13g2_inv_1
cwire5 q5 vss 20f
xsa6 dl6 dlb6 sae q6 vdd vss gibkeysram_sa
xload6 loadout6 q6 vdd vss sg13g2_inv_1
cwire6 q6 vss 20f
xsa7 dl7 dlb7 sae q7 vdd vss gibkeysram_sa
xload7 loadout7 q7 vdd vss sg13g2_inv_1
cwire7 q7 vss 20f

* stored data: column 0 holds 1 in row 0, column 1 holds 1 in row 1, the rest a checkerboard
.ic v(xcell0_0.q)={vdd} v(xcell0_0.qb)=0 v(xcell0_1.q)=0 v(xcell0_1.qb)={vdd}
.ic v(xcell0_2.q)=0 v(xcell0_2.qb)={vdd} v(xcell0_3.q)={vdd} v(xcell0_3.qb)=0
.ic v(xcell0_4.q)=0 v(xcell0_4.qb)={vdd} v(xcell0_5.q)={vdd} v(xcell0_5.qb)=0
.ic v(xcell0_6.q)=0 v(xcell0_6.qb)={vdd} v(xcell0_7.q)={vdd} v(xcell0_7.qb)=0
.ic v(xcell0_8.q)=0 v(xcell0_8.qb)={vdd} v(xcell0_9.q)={vdd} v(xcell0_9.qb)=0
.ic v(xcell0_10.q)=0 v(xcell0_10.qb)={vdd} v(xcell0_11.q)={vdd} v(xcell0_11.qb)=0
.ic v(xcell0_12.q)=0 v(xcell0_12.qb)={vdd} v(xcell0_13.q)={vdd} v(xcell0_13.qb)=0
.ic v(xcell0_14.q)=0 v(xcell0_14.qb)={vdd} v(xcell0_15.q)={vdd} v(xcell0_15.qb)=0
.ic v(xcell1_0.q)=0 v(xcell1_0.qb)={vdd} v(xcell1_1.q)={vdd} v(xcell1_1.qb)=0
.ic v(xcell1_2.q)={vdd} v(xcell1_2.qb)=0 v(xcell1_3.q)=0 v(xcell1_3.qb)={vdd}
.ic v(xcell1_4.q)={vdd} v(xcell1_4.qb)=0 v(xcell1_5.q)=0 v(xcell1_5.qb)={vdd}
.ic v(xcell1_6.q)={vdd} v(xcell1_6.qb)=0 v(xcell1_7.q)=0 v(xcell1_7.qb)={vdd}
.ic v(xcell1_8.q)={vdd} v(xcell1_8.qb)=0 v(xcell1_9.q)=0 v(xcell1_9.qb)={vdd}
.ic v(xcell1_10.q)={vdd} v(xcell1_10.qb)=0 v(xcell1_11.q)=0 v(xcell1_11.qb)={vdd}
.ic v(xcell1_12.q)={vdd} v(xcell1_12.qb)=0 v(xcell1_13.q)=0 v(xcell1_13.qb)={vdd}
.ic v(xcell1_14.q)={vdd} v(xcell1_14.qb)=0 v(xcell1_15.q)=0 v(xcell1_15.qb)={vdd}

.control
set noaskquit
save v(vdd) v(sae) v(q0) v(q7) v(dl0) v(dlb0) v(bl0) v(blb0)
tran 20p 108n
meas tran supply find v(vdd) at=1n
let half = supply / 2
set halfsupply = $&half
let datasplit = v(dl0) - v(dlb0)
let bitlinesplit = v(bl0) - v(blb0)

* split at SAE and q at the end of each read, expected 0 1 0 0 1
meas tran split0 find datasplit when v(sae)=$halfsupply rise=1
meas tran columnsplit0 find bitlinesplit when v(sae)=$halfsupply rise=1
meas tran readq0 find v(q0) at=19n
meas tran split1 find datasplit when v(sae)=$halfsupply rise=2
meas tran columnsplit1 find bitlinesplit when v(sae)=$halfsupply rise=2
meas tran readq1 find v(q0) at=39n
meas tran split2 find datasplit when v(sae)=$halfsupply rise=3
meas tran columnsplit2 find bitlinesplit when v(sae)=$halfsupply rise=3
meas tran readq2 find v(q0) at=59n
meas tran split3 find datasplit when v(sae)=$halfsupply rise=4
meas tran columnsplit3 find bitlinesplit when v(sae)=$halfsupply rise=4
meas tran readq3 find v(q0) at=79n
meas tran split4 find datasplit when v(sae)=$halfsupply rise=5
meas tran columnsplit4 find bitlinesplit when v(sae)=$halfsupply rise=5
meas tran readq4 find v(q0) at=99n
meas tran qother find v(q7) at=99n
meas tran idledata find v(dl0) at=90.3n
meas tran idledatab find v(dlb0) at=90.3n
let idlev = idledata
if idledatab lt idlev
  let idlev = idledatab
end
let errors = abs((readq0 gt half) - 0) + abs((readq1 gt half) - 1) + abs((readq2 gt half) - 0) + abs((readq3 gt half) - 0) + abs((readq4 gt half) - 1) + abs((qother gt half) - 1)
let splitmv = abs(split0)
if abs(split1) lt splitmv
  let splitmv = abs(split1)
end
if abs(split2) lt splitmv
  let splitmv = abs(split2)
end
if abs(split3) lt splitmv
  let splitmv = abs(split3)
end
if abs(split4) lt splitmv
  let splitmv = abs(split4)
end
let splitmv = splitmv * 1000
let bitlinemv = abs(columnsplit1) * 1000

* SAE to q0 for reads 1 (rise), 2 (fall) and 4 (rise)
meas tran saerise1 when v(sae)=$halfsupply rise=2
meas tran qrise1 when v(q0)=$halfsupply rise=1 td=30n
meas tran saerise2 when v(sae)=$halfsupply rise=3
meas tran qfall2 when v(q0)=$halfsupply fall=1 td=50n
meas tran saerise4 when v(sae)=$halfsupply rise=5
meas tran qrise4 when v(q0)=$halfsupply rise=1 td=90n
let delay1 = qrise1 - saerise1
let delay2 = qfall2 - saerise2
let delay4 = qrise4 - saerise4
let tsa = delay1
if delay2 gt tsa
  let tsa = delay2
end
if delay4 gt tsa
  let tsa = delay4
end
if delay1 <= 0 or delay2 <= 0 or delay4 <= 0
  let tsa = 1e-6
end
let tsans = tsa * 1e9
let delay1ns = delay1 * 1e9
let delay2ns = delay2 * 1e9
let delay4ns = delay4 * 1e9
echo "read_errors = $&errors"
echo "split_mv = $&splitmv"
echo "bitline_split_mv = $&bitlinemv"
echo "idle_dl_v = $&idlev"
echo "t_sa_ns = $&tsans"
echo "t_sa_read1_ns = $&delay1ns"
echo "t_sa_read2_ns = $&delay2ns"
echo "t_sa_read4_ns = $&delay4ns"
.endc
.end
