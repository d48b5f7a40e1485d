* gibkeysram bench harness: the macro with its clock buffer, input wiring and output loads
* inputs arrive from kit cells outside; CLK is the buffered bench clock, for the logic too;
* VDD_MACRO is the macro's own supply pin, so that a bench can meter it

.subckt gibkeysram_harness CLK_SOURCE CLK PWR_EN CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 RDY VDD VDD_MACRO VSS

* bench clock through a kit buffer and 30 fF of clock wire
xclock CLK CLK_SOURCE VDD VSS sg13g2_buf_4
cclock CLK VSS 30f

xmacro CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 PWR_EN RDY VDD_MACRO VSS gibkeysram

* estimated input wire
cpwr PWR_EN VSS 10f
cce CE VSS 10f
cwe WE VSS 10f
ca0 A0 VSS 10f
ca1 A1 VSS 10f
ca2 A2 VSS 10f
ca3 A3 VSS 10f
ca4 A4 VSS 10f
cd0 D0 VSS 10f
cd1 D1 VSS 10f
cd2 D2 VSS 10f
cd3 D3 VSS 10f
cd4 D4 VSS 10f
cd5 D5 VSS 10f
cd6 D6 VSS 10f
cd7 D7 VSS 10f

* each output loads a kit cell input and 20 fF of wire
xload0 nc0 Q0 VDD VSS sg13g2_inv_1
cq0 Q0 VSS 20f
xload1 nc1 Q1 VDD VSS sg13g2_inv_1
cq1 Q1 VSS 20f
xload2 nc2 Q2 VDD VSS sg13g2_inv_1
cq2 Q2 VSS 20f
xload3 nc3 Q3 VDD VSS sg13g2_inv_1
cq3 Q3 VSS 20f
xload4 nc4 Q4 VDD VSS sg13g2_inv_1
cq4 Q4 VSS 20f
xload5 nc5 Q5 VDD VSS sg13g2_inv_1
cq5 Q5 VSS 20f
xload6 nc6 Q6 VDD VSS sg13g2_inv_1
cq6 Q6 VSS 20f
xload7 nc7 Q7 VDD VSS sg13g2_inv_1
cq7 Q7 VSS 20f
xloadrdy ncrdy RDY VDD VSS sg13g2_inv_1
crdy RDY VSS 10f
.ends gibkeysram_harness

* the macro's inputs, each through a kit buffer from a bench source
.subckt gibkeysram_drivers PWR_EN_IN CE_IN WE_IN A0_IN A1_IN A2_IN A3_IN A4_IN D0_IN D1_IN D2_IN D3_IN D4_IN D5_IN D6_IN D7_IN
+ PWR_EN CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS
xdrive_pwr_en PWR_EN PWR_EN_IN VDD VSS sg13g2_buf_2
xdrive_ce CE CE_IN VDD VSS sg13g2_buf_2
xdrive_we WE WE_IN VDD VSS sg13g2_buf_2
xdrive_a0 A0 A0_IN VDD VSS sg13g2_buf_2
xdrive_a1 A1 A1_IN VDD VSS sg13g2_buf_2
xdrive_a2 A2 A2_IN VDD VSS sg13g2_buf_2
xdrive_a3 A3 A3_IN VDD VSS sg13g2_buf_2
xdrive_a4 A4 A4_IN VDD VSS sg13g2_buf_2
xdrive_d0 D0 D0_IN VDD VSS sg13g2_buf_2
xdrive_d1 D1 D1_IN VDD VSS sg13g2_buf_2
xdrive_d2 D2 D2_IN VDD VSS sg13g2_buf_2
xdrive_d3 D3 D3_IN VDD VSS sg13g2_buf_2
xdrive_d4 D4 D4_IN VDD VSS sg13g2_buf_2
xdrive_d5 D5 D5_IN VDD VSS sg13g2_buf_2
xdrive_d6 D6 D6_IN VDD VSS sg13g2_buf_2
xdrive_d7 D7 D7_IN VDD VSS sg13g2_buf_2
.ends gibkeysram_drivers

* step limiter of the power-up race, bench machinery only: a triangle oscillator whose corners
* are temporary breakpoints of the analog step, at rate while PWR_EN is high and RDY low (the
* race, from PWR_EN's rise to RDY) and at 1 kHz otherwise. On an RC deck 4 GHz gave one step each
* 0.24 ns and 20 GHz one each 0.05 ns. Its input only senses and its output drives a resistor
* alone. A temporary breakpoint, unlike a source's breakpoint, cuts only the integration order,
* not the next step to a tenth. The benches that use it say why they need its steps (design
* notes, harness stops).
.subckt gibkeysram_race_steps PWR_EN RDY VSS rate=4e9
arace %vd(PWR_EN RDY) wave race_steps
.model race_steps triangle cntl_array=[-2 0.3 0.5 2] freq_array=[1e3 1e3 {rate} {rate}]
+ out_low=0 out_high=1 duty_cycle=0.5
rwave wave VSS 1meg
.ends gibkeysram_race_steps
