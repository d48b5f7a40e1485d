.subckt gibkeysram_prewr_column BL BLB PRE_B HOLD WE WD WDB VDD VSS
* precharge: restores a written 30 fF bitline from 0 V in under 1 ns
XPP BL PRE_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPN BLB PRE_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPE BL PRE_B BLB VDD sg13_lv_pmos w=0.30u l=0.13u

* hold at VSS until RDY; slow is fine, the lines only have to stay low
XHP BL HOLD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XHN BLB HOLD VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* write stacks: 2x the series strength of a cell access device so the 0.15 um pull-up loses
XWP BL WE NP VSS sg13_lv_nmos w=0.80u l=0.13u
XDP NP WDB VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XWN BLB WE NN VSS sg13_lv_nmos w=0.80u l=0.13u
XDN NN WD VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ends gibkeysram_prewr_column

.subckt gibkeysram_prewr_inv A Y VDD VSS
* data complement, 2 write stacks
XP Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends gibkeysram_prewr_inv

.subckt gibkeysram_prewr_enable WEN SEL WES VDD VSS
* write select, 8 columns x 2 stack gates, about 20 fF
XPA N1 WEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPB N1 SEL VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XNA N1 WEN N2 VSS sg13_lv_nmos w=0.40u l=0.13u
XNB N2 SEL VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPO WES N1 VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XNO WES N1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
.ends gibkeysram_prewr_enable

.subckt gibkeysram_prewr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PRE_B WEN SEL0 SEL1 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 HOLD VDD VSS

* column write selects
XE0 WEN SEL0 WES0 VDD VSS gibkeysram_prewr_enable
XE1 WEN SEL1 WES1 VDD VSS gibkeysram_prewr_enable

* data complements
XI0 WD0 WDB0 VDD VSS gibkeysram_prewr_inv
XI1 WD1 WDB1 VDD VSS gibkeysram_prewr_inv
XI2 WD2 WDB2 VDD VSS gibkeysram_prewr_inv
XI3 WD3 WDB3 VDD VSS gibkeysram_prewr_inv
XI4 WD4 WDB4 VDD VSS gibkeysram_prewr_inv
XI5 WD5 WDB5 VDD VSS gibkeysram_prewr_inv
XI6 WD6 WDB6 VDD VSS gibkeysram_prewr_inv
XI7 WD7 WDB7 VDD VSS gibkeysram_prewr_inv

* columns
XC0 BL0 BLB0 PRE_B HOLD WES0 WD0 WDB0 VDD VSS gibkeysram_prewr_column
XC1 BL1 BLB1 PRE_B HOLD WES1 WD0 WDB0 VDD VSS gibkeysram_prewr_column
XC2 BL2 BLB2 PRE_B HOLD WES0 WD1 WDB1 VDD VSS gibkeysram_prewr_column
XC3 BL3 BLB3 PRE_B HOLD WES1 WD1 WDB1 VDD VSS gibkeysram_prewr_column
XC4 BL4 BLB4 PRE_B HOLD WES0 WD2 WDB2 VDD VSS gibkeysram_prewr_column
XC5 BL5 BLB5 PRE_B HOLD WES1 WD2 WDB2 VDD VSS gibkeysram_prewr_column
XC6 BL6 BLB6 PRE_B HOLD WES0 WD3 WDB3 VDD VSS gibkeysram_prewr_column
XC7 BL7 BLB7 PRE_B HOLD WES1 WD3 WDB3 VDD VSS gibkeysram_prewr_column
XC8 BL8 BLB8 PRE_B HOLD WES0 WD4 WDB4 VDD VSS gibkeysram_prewr_column
XC9 BL9 BLB9 PRE_B HOLD WES1 WD4 WDB4 VDD VSS gibkeysram_prewr_column
XC10 BL10 BLB10 PRE_B HOLD WES0 WD5 WDB5 VDD VSS gibkeysram_prewr_column
XC11 BL11 BLB11 PRE_B HOLD WES1 WD5 WDB5 VDD VSS gibkeysram_prewr_column
XC12 BL12 BLB12 PRE_B HOLD WES0 WD6 WDB6 VDD VSS gibkeysram_prewr_column
XC13 BL13 BLB13 PRE_B HOLD WES1 WD6 WDB6 VDD VSS gibkeysram_prewr_column
XC14 BL14 BLB14 PRE_B HOLD WES0 WD7 WDB7 VDD VSS gibkeysram_prewr_column
XC15 BL15 BLB15 PRE_B HOLD WES1 WD7 WDB7 VDD VSS gibkeysram_prewr_column
.ends gibkeysram_prewr
