.subckt gibkeysram_header PWR_EN VDD VDDA CLR RDY VSS

* enable and clear
XENBN EN_B PWR_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENBP EN_B PWR_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XENN EN EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XENP EN EN_B VDD VDD sg13_lv_pmos w=1u l=0.13u
* clr drives 16 wordline drivers and the control block, some tens of ff
XCLRN CLR EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XCLRP CLR EN VDD VDD sg13_lv_pmos w=2u l=0.13u

* power switch
* 200 um: about 10 ohm on at 1.2 v, a few mv at a few hundred ua of read current
XSW VDDA GATE VDD VDD sg13_lv_pmos w=200u l=0.13u ng=20
* miller capacitor: sets the ramp rate with the plateau current, not the switch overlap
XCM GATE VDDA cap_cmim w=15u l=15u
* off: gate to vdd within a few ns
XGUP GATE EN VDD VDD sg13_lv_pmos w=2u l=0.13u
* discharge: vdda and its cells to vss within the minimum pwr_en low time
* also held on through the step, so the miller cap can not pull vdda below vss
XDIS VDDA DISCHARGE VSS VSS sg13_lv_nmos w=2u l=0.13u
XDISBN1 DISCHARGE_B EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDISBN2 DISCHARGE_B STEP_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDISBP1 DISCHARGE_BM EN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDISBP2 DISCHARGE_B STEP_EN DISCHARGE_BM VDD sg13_lv_pmos w=0.6u l=0.13u
XDISN DISCHARGE DISCHARGE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDISP DISCHARGE DISCHARGE_B VDD VDD sg13_lv_pmos w=1u l=0.13u

* bias reference, on from pwr_en rise until rdy
XBEN RTOP BIAS_EN_B VDD VDD sg13_lv_pmos w=1u l=0.13u
* 60 um: about 5 ua at typ and 2.6 ua at slow, for a 300 ns plateau at slow
XRREF RTOP BIAS VSS rhigh w=0.5u l=60u
* unit of the mirror: 1u/1u, about 2.5 ua at typ
XBD1 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=1u
XBD2 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=1u
XBOFF BIAS BIAS_EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* plateau sink, starved
XPLAT GATE BIAS VSS VSS sg13_lv_nmos w=1u l=1u
* step sink, ten plateau units until the replica sees the switch conduct
* about 20 ns to vdd - |vtp| at slow
XSTI STEP_TAIL BIAS VSS VSS sg13_lv_nmos w=10u l=1u
XSTE GATE STEP_EN STEP_TAIL VSS sg13_lv_nmos w=1u l=0.13u

* step detector: replica of the switch at 1/10, off once the step is done
XREPEN REPLICA_SOURCE STEP_DONE VDD VDD sg13_lv_pmos w=4u l=0.13u
XREP DET GATE REPLICA_SOURCE VDD sg13_lv_pmos w=20u l=0.13u ng=2
XDETS DET BIAS VSS VSS sg13_lv_nmos w=0.3u l=1u
XDETR DET EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDTBN DET_B DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDTBP DET_B DET VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* keeper: det snaps high once det_b starts to fall and stays there until pwr_en falls, so
* the step latch sees one edge however slowly the replica current grows
* 0.3u: far stronger than the 0.3/1 sink, so the sink can never pull det back
XDTK1 DET_M EN_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDTK2 DET DET_B DET_M VDD sg13_lv_pmos w=0.3u l=0.13u
XDTN STEP_SEEN DET_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XDTP STEP_SEEN DET_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* step latch, cleared while pwr_en is low
XSDN1 STEP_DONE EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSDN2 STEP_DONE STEP_DONE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSDP1 STEP_DONE_M EN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSDP2 STEP_DONE STEP_DONE_B STEP_DONE_M VDD sg13_lv_pmos w=0.6u l=0.13u
XSBN1 STEP_DONE_B STEP_SEEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSBN2 STEP_DONE_B STEP_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSBP1 STEP_DONE_BM STEP_SEEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSBP2 STEP_DONE_B STEP_DONE STEP_DONE_BM VDD sg13_lv_pmos w=0.6u l=0.13u
XSEN1 STEP_EN STEP_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSEN2 STEP_EN EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSEP1 STEP_EN_M STEP_DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSEP2 STEP_EN EN_B STEP_EN_M VDD sg13_lv_pmos w=0.6u l=0.13u

* vdda detector: vdda within about 30 to 70 mv of vdd
* sense copies the diode with its source on vdda, tripping at half the diode current
* 4u: low overdrive, so the trip stays close to vdd at the full bias current
XVXD VX VX VDD VDD sg13_lv_pmos w=4u l=0.5u
XVXS1 VX BIAS VSS VSS sg13_lv_nmos w=1u l=1u
XVXS2 VX BIAS VSS VSS sg13_lv_nmos w=1u l=1u
XVXS3 VX BIAS VSS VSS sg13_lv_nmos w=1u l=1u
XVXS4 VX BIAS VSS VSS sg13_lv_nmos w=1u l=1u
XVXU VX BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSNS SENSE VX VDDA VDDA sg13_lv_pmos w=4u l=0.5u
* two units, half the diode current
XSNSS SENSE BIAS VSS VSS sg13_lv_nmos w=2u l=1u
XSNSR SENSE BIAS_EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* vok latch, set by sense, reset while pwr_en is low
* sense creeps up with vdda, so the latch's own feedback gives the one edge, and vok stays up
* when sense drops at ready. sense is not held high, because its off sinks would then leak.
XVOKBN1 VOK_B SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XVOKBN2 VOK_B VOK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* 1.2u: the stack of two pulls up about like the single 0.6u of a plain inverter, so sense trips
* it within 35 mv of where a plain inverter would switch
XVOKBP1 VOK_BM VOK VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XVOKBP2 VOK_B SENSE VOK_BM VDD sg13_lv_pmos w=1.2u l=0.13u
XVOKN1 VOK VOK_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XVOKN2 VOK EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XVOKP1 VOK_M EN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XVOKP2 VOK VOK_B VOK_M VDD sg13_lv_pmos w=0.6u l=0.13u

* gate clamp on vok or ready
* weak enough that the switch recharges vdda while the gate falls through the miller cap
XCLBN1 CLAMP_B VOK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLBN2 CLAMP_B READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLBP1 CLAMP_BM VOK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCLBP2 CLAMP_B READY CLAMP_BM VDD sg13_lv_pmos w=0.6u l=0.13u
XCLN CLAMP CLAMP_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLP CLAMP CLAMP_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCLAMP GATE CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* gate low detector, trips near vtn
* weak long pmos: little crowbar current while the gate sits on the plateau
XGDN GATE_DOWN GATE VSS VSS sg13_lv_nmos w=1u l=0.13u
XGDP GATE_DOWN GATE VDD VDD sg13_lv_pmos w=0.15u l=2u
XGDBN GATE_DOWN_B GATE_DOWN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGDBP GATE_DOWN_B GATE_DOWN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* keeper: gate_down snaps high once gate_down_b starts to fall, so the slow gate gives one
* edge, and the gate must climb back about 0.2 v above the trip to undo it
* 0.3u: far stronger than the 0.15/2 pull-up, well below the 1u pull-down at full drive
XGDK1 GATE_DOWN_M EN_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XGDK2 GATE_DOWN GATE_DOWN_B GATE_DOWN_M VDD sg13_lv_pmos w=0.3u l=0.13u
XGLN GATE_LOW GATE_DOWN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGLP GATE_LOW GATE_DOWN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* ready latch, set by vok and gate_low, reset while pwr_en is low
XSTBN1 SET_B VOK SET_BM VSS sg13_lv_nmos w=0.6u l=0.13u
XSTBN2 SET_BM GATE_LOW VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XSTBP1 SET_B VOK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSTBP2 SET_B GATE_LOW VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSETN SET SET_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSETP SET SET_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRDN1 READY EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRDN2 READY READY_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRDP1 READY_M EN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRDP2 READY READY_B READY_M VDD sg13_lv_pmos w=0.6u l=0.13u
XRBN1 READY_B SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRBN2 READY_B READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRBP1 READY_BM SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRBP2 READY_B READY READY_BM VDD sg13_lv_pmos w=0.6u l=0.13u

* bias enable: pwr_en and not ready
XBEN1 BIAS_EN EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBEN2 BIAS_EN READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBEP1 BIAS_EN_M EN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBEP2 BIAS_EN READY BIAS_EN_M VDD sg13_lv_pmos w=0.6u l=0.13u
XBEBN BIAS_EN_B BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBEBP BIAS_EN_B BIAS_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* rdy output
XRDYBN RDY_B READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRDYBP RDY_B READY VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRDYN RDY RDY_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRDYP RDY RDY_B VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends gibkeysram_header
