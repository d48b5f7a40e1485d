gibkeysram CE lead before the CLK rise
* the reads whose bitlines start lowest, with CE rising lead ahead of the edge that reads
* case 0 is the first access after RDY, with every bitline at VSS, and case 1 is a read right
* after a write to the same column

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gibkeysram.spice
.include $ROOT/benches/harness.spice

.param first=40n edge=120n lead=2n case=0 stored=1
.csparam case_set={case} stored_set={stored}

* awake start as in the read bench (uic, because the operating point fails at slow)
.include $ROOT/benches/stored_macro.ic
.ic v(xh.xmacro.vdda)={vdd} v(xh.xmacro.xheader.gate)=0
.ic v(xh.xmacro.xheader.ready)={vdd} v(xh.xmacro.xheader.ready_b)=0

* bitlines as HOLD leaves them until RDY
.ic v(xh.xmacro.bl0)=0 v(xh.xmacro.bl1)=0 v(xh.xmacro.bl2)=0 v(xh.xmacro.bl3)=0
.ic v(xh.xmacro.bl4)=0 v(xh.xmacro.bl5)=0 v(xh.xmacro.bl6)=0 v(xh.xmacro.bl7)=0
.ic v(xh.xmacro.bl8)=0 v(xh.xmacro.bl9)=0 v(xh.xmacro.bl10)=0 v(xh.xmacro.bl11)=0
.ic v(xh.xmacro.bl12)=0 v(xh.xmacro.bl13)=0 v(xh.xmacro.bl14)=0 v(xh.xmacro.bl15)=0
.ic v(xh.xmacro.blb0)=0 v(xh.xmacro.blb1)=0 v(xh.xmacro.blb2)=0 v(xh.xmacro.blb3)=0
.ic v(xh.xmacro.blb4)=0 v(xh.xmacro.blb5)=0 v(xh.xmacro.blb6)=0 v(xh.xmacro.blb7)=0
.ic v(xh.xmacro.blb8)=0 v(xh.xmacro.blb9)=0 v(xh.xmacro.blb10)=0 v(xh.xmacro.blb11)=0
.ic v(xh.xmacro.blb12)=0 v(xh.xmacro.blb13)=0 v(xh.xmacro.blb14)=0 v(xh.xmacro.blb15)=0

* Q starts as the inverse of the word read at the lead, so a read that does not happen is wrong
.ic v(xh.xmacro.xsa0.holdb)={vdd*stored} v(xh.xmacro.xsa0.hold)={vdd*(1-stored)} v(q0)={vdd*(1-stored)}
.ic v(xh.xmacro.xsa1.holdb)={vdd*stored} v(xh.xmacro.xsa1.hold)={vdd*(1-stored)} v(q1)={vdd*(1-stored)}
.ic v(xh.xmacro.xsa2.holdb)={vdd*stored} v(xh.xmacro.xsa2.hold)={vdd*(1-stored)} v(q2)={vdd*(1-stored)}
.ic v(xh.xmacro.xsa3.holdb)={vdd*stored} v(xh.xmacro.xsa3.hold)={vdd*(1-stored)} v(q3)={vdd*(1-stored)}
.ic v(xh.xmacro.xsa4.holdb)={vdd*stored} v(xh.xmacro.xsa4.hold)={vdd*(1-stored)} v(q4)={vdd*(1-stored)}
.ic v(xh.xmacro.xsa5.holdb)={vdd*stored} v(xh.xmacro.xsa5.hold)={vdd*(1-stored)} v(q5)={vdd*(1-stored)}
.ic v(xh.xmacro.xsa6.holdb)={vdd*stored} v(xh.xmacro.xsa6.hold)={vdd*(1-stored)} v(q6)={vdd*(1-stored)}
.ic v(xh.xmacro.xsa7.holdb)={vdd*stored} v(xh.xmacro.xsa7.hold)={vdd*(1-stored)} v(q7)={vdd*(1-stored)}

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {first} 100p 100p 9.9n 20n)

xh clock_source clk pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vdd 0 gibkeysram_harness

* the sampled RDY lets the first access start at the second rise, at 60 ns
* case 1 writes the inverse of the stored word to address 0 at 60 ns, reads it back at 80 ns and
* writes it again at 100 ns. Both cases read address 4 at edge, which holds the stored word in
* the same columns as address 0, so the write leaves low the bitline that this read needs high
vpwr spwr 0 {vdd}
vce sce 0 pwl(0 0 {first+5n} 0 {first+5.1n} {vdd*case} {first+65n} {vdd*case} {first+65.1n} 0
+ {edge-lead} 0 {edge-lead+100p} {vdd} {edge+5n} {vdd} {edge+5.1n} 0)
vwe swe 0 pwl(0 0 {first+5n} 0 {first+5.1n} {vdd*case} {first+25n} {vdd*case} {first+25.1n} 0
+ {first+45n} 0 {first+45.1n} {vdd*case} {first+65n} {vdd*case} {first+65.1n} 0)
vaddr saddr 0 pwl(0 0 {first+65n} 0 {first+65.1n} {vdd})
vdata sdata 0 {vdd*(1-stored)}
vlow slow 0 0
xdrive spwr sce swe slow slow saddr slow slow sdata sdata sdata sdata sdata sdata sdata sdata
+ pwr_en ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 gibkeysram_drivers

* at the default reltol the split near the shortest lead read 16 mV above a run with 10 ps
* steps (slow, 0.48 ns), and 2 mV above it at 1e-4
.option method=gear reltol=1e-4

.control
save v(clk) v(ce) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xh.xmacro.sae)
save v(xh.xmacro.dl0) v(xh.xmacro.dlb0) v(xh.xmacro.dl1) v(xh.xmacro.dlb1) v(xh.xmacro.dl2) v(xh.xmacro.dlb2) v(xh.xmacro.dl3) v(xh.xmacro.dlb3)
save v(xh.xmacro.dl4) v(xh.xmacro.dlb4) v(xh.xmacro.dl5) v(xh.xmacro.dlb5) v(xh.xmacro.dl6) v(xh.xmacro.dlb6) v(xh.xmacro.dl7) v(xh.xmacro.dlb7)
tran 500p 142n uic
let case_column = 0 * time + case_set
let stored_column = 0 * time + stored_set
wrdata ce_lead_waves.txt v(clk) v(ce) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xh.xmacro.sae)
+ v(xh.xmacro.dl0) v(xh.xmacro.dlb0) v(xh.xmacro.dl1) v(xh.xmacro.dlb1) v(xh.xmacro.dl2) v(xh.xmacro.dlb2) v(xh.xmacro.dl3) v(xh.xmacro.dlb3)
+ v(xh.xmacro.dl4) v(xh.xmacro.dlb4) v(xh.xmacro.dl5) v(xh.xmacro.dlb5) v(xh.xmacro.dl6) v(xh.xmacro.dlb6) v(xh.xmacro.dl7) v(xh.xmacro.dlb7)
+ case_column stored_column
.endc
.end
