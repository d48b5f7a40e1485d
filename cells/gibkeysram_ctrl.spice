.subckt gibkeysram_ctrl_latch D Q QB CK CKB VDD VSS
* transparent while CK is low, holds while CK is high
XTN D CKB X VSS sg13_lv_nmos w=0.30u l=0.13u
XTP D CK X VDD sg13_lv_pmos w=0.30u l=0.13u
XIP QB X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XIN QB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* weak keeper, clocked off while transparent
XKP1 K1 QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKP2 X CKB K1 VDD sg13_lv_pmos w=0.15u l=0.13u
XKN2 X CK K2 VSS sg13_lv_nmos w=0.15u l=0.13u
XKN1 K2 QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output, a few gate loads
XOP Q QB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XON Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends gibkeysram_ctrl_latch

.subckt gibkeysram_ctrl_latch_clear D Q QB CK CKB CLRB VDD VSS
* the latch above with Q forced low while CLRB is low, whatever the clock does
XTN D CKB X VSS sg13_lv_nmos w=0.30u l=0.13u
XTP D CK X VDD sg13_lv_pmos w=0.30u l=0.13u
XIPX QB X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XIPC QB CLRB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XINX QB X NC VSS sg13_lv_nmos w=0.60u l=0.13u
XINC NC CLRB VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* weak keeper, clocked off while transparent; holds X low after a clear
XKP1 K1 QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XKP2 X CKB K1 VDD sg13_lv_pmos w=0.15u l=0.13u
XKN2 X CK K2 VSS sg13_lv_nmos w=0.15u l=0.13u
XKN1 K2 QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

XOP Q QB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XON Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends gibkeysram_ctrl_latch_clear

.subckt gibkeysram_ctrl_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends gibkeysram_ctrl_inv

.subckt gibkeysram_ctrl_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XNA Y A N1 VSS sg13_lv_nmos w=0.40u l=0.13u
XNB N1 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends gibkeysram_ctrl_nand2

.subckt gibkeysram_ctrl_nor2 A B Y VDD VSS
XPA N1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XPB Y B N1 VDD sg13_lv_pmos w=0.80u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends gibkeysram_ctrl_nor2

.subckt gibkeysram_ctrl_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XNA Y A N1 VSS sg13_lv_nmos w=0.60u l=0.13u
XNB N1 B N2 VSS sg13_lv_nmos w=0.60u l=0.13u
XNC N2 C VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends gibkeysram_ctrl_nand3

.subckt gibkeysram_ctrl_nor3 A B C Y VDD VSS
XPA N1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPB N2 B N1 VDD sg13_lv_pmos w=1.20u l=0.13u
XPC Y C N2 VDD sg13_lv_pmos w=1.20u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNC Y C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends gibkeysram_ctrl_nor3

.subckt gibkeysram_ctrl CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 RDY CLR
+ RA0 RA1 RA2 RA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 SEL0 SEL1 PRE_B WLEN SAE WEN HOLD VDD VSS

* clock buffers; CK drives 18 latches and the enables, about 60 fF
* ck is held high while HOLD, so the latches keep their state and the clock stays still with
* the array off; the gate takes the loaded HOLD, two stages behind HOLDB, so that the sampled
* RDY is cleared before a CK rise forced by HOLD can reach the wordline enable
XCK1NA CKN CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK1NB CKN HOLD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XCK1PA CKH HOLD VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XCK1PB CKN CLK CKH VDD sg13_lv_pmos w=1.60u l=0.13u
XCK2N CK CKN VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XCK2P CK CKN VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XCK3N CKB CK VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XCK3P CKB CK VDD VDD sg13_lv_pmos w=2.40u l=0.13u

* input latches, closed while CLK is high
XLCE CE CEL CELB CK CKB VDD VSS gibkeysram_ctrl_latch
XLWE WE WEL WELB CK CKB VDD VSS gibkeysram_ctrl_latch
XLA0 A0 SEL1 SEL0 CK CKB VDD VSS gibkeysram_ctrl_latch
XLA1 A1 RA0 RAB0 CK CKB VDD VSS gibkeysram_ctrl_latch
XLA2 A2 RA1 RAB1 CK CKB VDD VSS gibkeysram_ctrl_latch
XLA3 A3 RA2 RAB2 CK CKB VDD VSS gibkeysram_ctrl_latch
XLA4 A4 RA3 RAB3 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD0 D0 WD0 WDB0 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD1 D1 WD1 WDB1 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD2 D2 WD2 WDB2 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD3 D3 WD3 WDB3 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD4 D4 WD4 WDB4 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD5 D5 WD5 WDB5 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD6 D6 WD6 WDB6 CK CKB VDD VSS gibkeysram_ctrl_latch
XLD7 D7 WD7 WDB7 CK CKB VDD VSS gibkeysram_ctrl_latch

* rdy sampled at CLK rise, then passed on at CLK fall, so an access starts at the second rise
* that sees RDY and no wordline can start or end with RDY itself
* all three stages are cleared at once while HOLD, not at the next edge, because a copy left
* high by a clock stopped across a sleep would open a wordline in the power-up race
XRM RDY RDYM RDYMB CK CKB HOLDB VDD VSS gibkeysram_ctrl_latch_clear
XRS RDYM RDY1 RDY1B CKB CK HOLDB VDD VSS gibkeysram_ctrl_latch_clear
XRO RDY1 RDYS RDYSB CK CKB HOLDB VDD VSS gibkeysram_ctrl_latch_clear

* hold every bitline low from CLR until RDY
XHC CLR CLRB VDD VSS gibkeysram_ctrl_inv
XHN CLRB RDY HOLDI VDD VSS gibkeysram_ctrl_nand2
XHBP HOLDB HOLDI VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XHBN HOLDB HOLDI VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XHP HOLD HOLDB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XHM HOLD HOLDB VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* precharge only ahead of an access (CLK low, CE high through the open CE latch, no HOLD), so
* an idle macro leaves the bitlines floating and its access devices leak far less; taken from
* the first clock stage so it ends two stages before the wordline rises
XPN CKN HOLDB CEL PREN VDD VSS gibkeysram_ctrl_nand3
XPI PREN PREI VDD VSS gibkeysram_ctrl_inv
XPBP PRE_B PREI VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XPBN PRE_B PREI VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* wordline, write and read enables
XEP1 WLENB CK VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XEP2 WLENB CEL VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XEP3 WLENB RDYS VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XEN1 WLENB CK EN1 VSS sg13_lv_nmos w=0.60u l=0.13u
XEN2 EN1 CEL EN2 VSS sg13_lv_nmos w=0.60u l=0.13u
XEN3 EN2 RDYS VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XWLP WLEN WLENB VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XWLN WLEN WLENB VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* write drivers off while HOLD, whatever the latches hold
XWE WLENB WELB HOLDI WEN VDD VSS gibkeysram_ctrl_nor3
XRE WLENB WEL RDEN VDD VSS gibkeysram_ctrl_nor2

* replica wordline, a copy of a wordline driver
XRW1 WLEN RWLB VDD VSS gibkeysram_ctrl_inv
XRWP RWL RWLB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XRWN RWL RWLB VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* replica bitline: three copies of the cell's read path (access device and pull-down) discharge
* a bitline-sized node, so it tracks the cell over the corners
* precharged whenever the replica wordline is low, so the detector input never floats when idle
XRP RBL RWL VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRA0 RBL RWL RN0 VSS sg13_lv_nmos w=0.15u l=0.13u
XRD0 RN0 VDD VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XRA1 RBL RWL RN1 VSS sg13_lv_nmos w=0.15u l=0.13u
XRD1 RN1 VDD VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XRA2 RBL RWL RN2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRD2 RN2 VDD VSS VSS sg13_lv_nmos w=0.22u l=0.13u

* replica bitline load: the other 13 access drains and the wire
XRL0 RBL VSS RL0 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL1 RBL VSS RL1 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL2 RBL VSS RL2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL3 RBL VSS RL3 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL4 RBL VSS RL4 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL5 RBL VSS RL5 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL6 RBL VSS RL6 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL7 RBL VSS RL7 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL8 RBL VSS RL8 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL9 RBL VSS RL9 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL10 RBL VSS RL10 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL11 RBL VSS RL11 VSS sg13_lv_nmos w=0.15u l=0.13u
XRL12 RBL VSS RL12 VSS sg13_lv_nmos w=0.15u l=0.13u
crbl RBL VSS 10f

* sense enable, reads only; falls with the wordline
XSD RBL RDET VDD VSS gibkeysram_ctrl_inv
XSN RDET RDEN SAEN VDD VSS gibkeysram_ctrl_nand2
XSAP SAE SAEN VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XSAN SAE SAEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u
.ends gibkeysram_ctrl
